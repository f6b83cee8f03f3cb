// Self-test logic testbench
`timescale 1ns / 1ps

// The model steps its state many times a clock, so the pattern checks run without it
// (MODEL_PART = 0) and the model checks in a second run (MODEL_PART = 1).
module self_test_tb #(
    parameter bit MODEL_PART = 1'b1
);

    localparam real HALF_PERIOD = 1.953;
    localparam real BIT_DELAY   = 1.6;
    localparam int  WAIT_CLOCKS = 2048;
    localparam int  COUNT_CLOCKS = 4096;
    localparam int  SYNC_CLOCKS = 2;
    // Rising edge after TEST rose at which DONE is set, two clocks after the last sample
    // because the logic registers each sample on both edges before it counts it
    localparam int  DONE_SLOT = SYNC_CLOCKS + WAIT_CLOCKS + COUNT_CLOCKS + 2;
    localparam int  IDLE_CLOCKS = MODEL_PART ? 200 : 7000;

    int failures = 0;
    int checks = 0;

    // Run the clock, which a check can stop
    logic clock = 1'b0;
    logic clock_running = 1'b0;

    initial forever begin
        #(HALF_PERIOD);
        if (clock_running) clock = ~clock;
    end

    // Declare the stimulus
    logic test;
    logic use_model = 1'b0;
    logic disturb = 1'b0;
    int   target_ones = 0;
    int   slot = 0;
    logic pattern_bit;
    logic model_bit;
    logic model_pass;
    logic bit_in;

    // Drive BIT from the pattern source
    // Outside the window BIT is 1, and the first and last window slots are 0, so a window
    // moved or stretched by one clock changes the count.
    function automatic logic pattern_value(int index, int count);
        int position;
        position = index - SYNC_CLOCKS - WAIT_CLOCKS;
        if (position < 0 || position >= COUNT_CLOCKS) return 1'b1;
        if (position == 0 || position == COUNT_CLOCKS - 1) return 1'b0;
        return ((position * count) / (COUNT_CLOCKS - 2)) != (((position - 1) * count) / (COUNT_CLOCKS - 2));
    endfunction

    always @(posedge clock or negedge test)
        if (!test) slot <= 0;
        else       slot <= slot + 1;

    always @(posedge clock or negedge test)
        if (!test) pattern_bit <= 1'bx;
        else       pattern_bit <= #(BIT_DELAY) pattern_value(slot + 1, target_ones);

    assign bit_in = use_model ? model_bit : (pattern_bit ^ disturb);

    // Place the logic under test
    logic        done;
    logic        pass;
    logic [12:0] ones;

    self_test dut (
        .CLK(clock), .TEST(test), .BIT(bit_in),
        .DONE(done), .PASS(pass), .ONES(ones)
    );

    // Place the model in test mode
    real input_level = 0.35;
    logic [12:0] model_ones;

    if (MODEL_PART) begin : model_run
        modulator_model model (
            .INP(input_level), .INN(input_level),
            .VREFP(0.65), .VREFN(0.05), .VCM(0.35),
            .CLK(clock), .TEST(test), .TRIM(3'd3),
            .BIT(model_bit), .PASS(model_pass)
        );
        assign model_ones = model.self_test_logic.ONES;
    end else begin : pattern_run
        assign model_bit = 1'bx;
        assign model_pass = 1'bx;
        assign model_ones = 'x;
    end

    // Count results that come early
    int early_results = 0;

    always @(negedge clock)
        if (test && slot < DONE_SLOT && (done !== 1'b0 || pass !== 1'b0)) early_results++;

    // Check, and fail on any unknown output
    task automatic check(input string name, input logic condition);
        logic known;
        known = ^{done, pass, ones} !== 1'bx;
        checks++;
        if (condition === 1'b1 && known) begin
            $display("check %0d %s: ok (DONE=%b PASS=%b ONES=%0d)", checks, name, done, pass, ones);
        end else if (known) begin
            failures++;
            $display("check %0d %s: FAILED (DONE=%b PASS=%b ONES=%0d)", checks, name, done, pass, ones);
        end else begin
            failures++;
            $display("check %0d %s: FAILED (DONE=%b PASS=%b ONES=%b, unknown output)", checks, name, done, pass, ones);
        end
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clock);
    endtask

    // Wait for a slot and read at the next falling edge
    task automatic wait_slot(input int target);
        do @(negedge clock); while (slot < target);
    endtask

    // Start a count from a low TEST
    task automatic start_count(input int count);
        target_ones = count;
        early_results = 0;
        @(negedge clock);
        #0.5 test = 1'b1;
    endtask

    // Check a finished count and its hold
    task automatic finish_count(input string name, input int count, input logic expected);
        logic [12:0] held;
        wait_slot(DONE_SLOT - 1);
        check({name, ": DONE and PASS low until the count is complete"},
              early_results == 0 && done === 1'b0 && pass === 1'b0);
        wait_slot(DONE_SLOT);
        check({name, ": DONE on time"}, done === 1'b1);
        check({name, ": ONES is the pattern's count"}, ones == count);
        if (expected) check({name, ": PASS high"}, pass === 1'b1);
        else          check({name, ": PASS low"}, pass === 1'b0);
        held = ones;
        wait_clocks(6200);
        @(negedge clock);
        check({name, ": results hold until TEST falls"},
              done === 1'b1 && pass === expected && ones == held);
    endtask

    // Lower TEST and check the clear
    task automatic clear(input string name);
        @(negedge clock);
        #0.5 test = 1'b0;
        #0.5 check({name, ": TEST low clears at once"}, done === 1'b0 && pass === 1'b0 && ones == 0);
        wait_clocks(4);
    endtask

    // Run one exact count
    task automatic window_case(input int count, input logic expected);
        string name;
        name = $sformatf("count %0d", count);
        start_count(count);
        finish_count(name, count, expected);
        clear(name);
    endtask

    // Stop the clock at one level and toggle BIT meanwhile
    task automatic stop_clock(input string name, input logic level, input int length);
        logic [12:0] held_ones;
        logic done_before;
        if (level) @(posedge clock);
        else       @(negedge clock);
        #0.2 clock_running = 1'b0;
        held_ones = ones;
        done_before = done;
        repeat (length) #1 disturb = ~disturb;
        disturb = 1'b0;
        check({name, ": outputs hold with the clock stopped"},
              clock === level && ones == held_ones && done === done_before && pass === 1'b0);
        #(HALF_PERIOD - 0.2) clock_running = 1'b1;
    endtask

    initial begin
        if ($test$plusargs("dump")) begin
            $dumpfile("self_test_tb.vcd");
            $dumpvars(0, self_test_tb);
        end

        // Power-up with TEST low
        $display("power-up with TEST low");
        #1 test = 1'b0;
        #1 check("power-up: outputs low before the clock starts", done === 1'b0 && pass === 1'b0 && ones == 0);
        clock_running = 1'b1;
        wait_clocks(IDLE_CLOCKS);
        @(negedge clock);
        check("power-up: outputs stay low with the clock running", done === 1'b0 && pass === 1'b0 && ones == 0);

        if (!MODEL_PART) begin
            // Short high pulses on a low TEST
            $display("short high pulses while TEST is low");
            target_ones = 2048;
            @(negedge clock);
            #0.3 test = 1'b1;
            #1.0 test = 1'b0;
            wait_clocks(7000);
            @(negedge clock);
            check("pulse between edges: nothing starts", done === 1'b0 && pass === 1'b0 && ones == 0);
            @(negedge clock);
            #1.0 test = 1'b1;
            #3.0 test = 1'b0;
            wait_clocks(7000);
            @(negedge clock);
            check("pulse over one rising edge: nothing starts", done === 1'b0 && pass === 1'b0 && ones == 0);

            // Window edges from the pattern source
            $display("counts at the window edges");
            window_case(2048, 1'b1);
            window_case(1920, 1'b1);
            window_case(2176, 1'b1);
            window_case(1919, 1'b0);
            window_case(2177, 1'b0);
            window_case(0, 1'b0);
            window_case(4094, 1'b0);

            // Short low pulse during the count
            $display("short low pulse during a count");
            start_count(1500);
            wait_slot(4000);
            #0.5 test = 1'b0;
            #0.5 check("low pulse: the count clears", done === 1'b0 && pass === 1'b0 && ones == 0);
            target_ones = 2100;
            early_results = 0;
            #0.5 test = 1'b1;
            finish_count("after low pulse", 2100, 1'b1);

            // Re-entry after a finished count
            $display("re-entry");
            clear("re-entry");
            window_case(1990, 1'b1);

            // Stopped clock
            $display("stopped clock");
            start_count(2000);
            wait_slot(1000);
            stop_clock("stop low while waiting", 1'b0, 500);
            wait_slot(4000);
            stop_clock("stop high while counting", 1'b1, 500);
            wait_slot(5000);
            stop_clock("stop low while counting", 1'b0, 500);
            finish_count("after stops", 2000, 1'b1);
            clear("after stops");
        end else begin
            // End to end on the model
            $display("model in test mode, inputs at VCM");
            use_model = 1'b1;
            early_results = 0;
            @(negedge clock);
            #0.5 test = 1'b1;
            wait_slot(DONE_SLOT - 1);
            check("model: DONE and PASS low until the count is complete",
                  early_results == 0 && done === 1'b0 && model_pass === 1'b0);
            wait_slot(DONE_SLOT + 2);
            $display("model: %0d ones from the logic, %0d from the model's own logic", ones, model_ones);
            check("model: bitstream known through the count", ^model_ones !== 1'bx);
            check("model: DONE high", done === 1'b1);
            check("model: the two logic copies agree", ones == model_ones);
            check("model: count near half with zero offsets", ones >= 2048 - 32 && ones <= 2048 + 32);
            check("model: PASS high on the logic", pass === 1'b1);
            check("model: PASS high on the model's pin", model_pass === 1'b1);
            clear("model");
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

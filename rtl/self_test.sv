// Self-test counter

module self_test (
    input  logic        CLK,
    input  logic        TEST,
    input  logic        BIT,
    output logic        DONE,
    output logic        PASS,
    output logic [12:0] ONES
);

    localparam logic [12:0] LOW_LIMIT  = 13'd1920;
    localparam logic [12:0] HIGH_LIMIT = 13'd2176;

    logic [1:0]  release_sync;
    logic        run;
    logic        sample;
    logic        held;
    logic [12:0] cycle;
    logic        window;
    logic        counting;
    logic        finished;

    // Synchronise the release of TEST
    always_ff @(posedge CLK or negedge TEST)
        if (!TEST) release_sync <= 2'b00;
        else       release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // Sample BIT at the falling edge
    // BIT settles 1.6 ns after the rising edge and holds until the next one, so the
    // falling edge lies inside its valid window at every corner.
    always_ff @(negedge CLK or negedge run)
        if (!run) sample <= 1'b0;
        else      sample <= BIT;

    // Cycles 0 to 2047 wait, 2048 to 6143 count, 6144 holds
    assign window   = cycle[12] ^ cycle[11];
    assign finished = cycle[12] & cycle[11];

    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            cycle    <= '0;
            held     <= 1'b0;
            counting <= 1'b0;
            ONES     <= '0;
            DONE     <= 1'b0;
            PASS     <= 1'b0;
        end else begin
            if (!finished) cycle <= cycle + 13'd1;

            // Count one clock later, so that no half-clock path reaches the adder
            held     <= sample;
            counting <= window;
            if (counting && held) ONES <= ONES + 13'd1;

            // Judge the finished count
            if (finished && !counting) begin
                DONE <= 1'b1;
                PASS <= (ONES >= LOW_LIMIT) && (ONES <= HIGH_LIMIT);
            end
        end

endmodule

// Testbench of the modulator model
`timescale 1ns / 1fs

module model_tb;

  import model_random::*;

  localparam real PERIOD = 3.90625;
  localparam real FS_HZ = 256e6;
  localparam real PI = 3.141592653589793;
  localparam integer INPUT_STEPS = 16;
  localparam integer TEST_DELAY = 4;
  localparam integer SINE = 0;
  localparam integer DC = 1;
  localparam integer SHORTED = 2;

  real inp, inn;
  real vrefp = 0.65;
  real vrefn = 0.05;
  real vcm = 0.35;
  logic clk = 1'b0;
  logic test = 1'b0;
  logic [2:0] trim;
  logic bit_out, pass;

  string mode, bits_path;
  real amplitude, frequency, jitter_ps;
  integer clocks, settle, trim_code, jitter_seed, fd;
  integer waveform;
  integer falling = 0;
  integer written = 0;
  bit configured = 0;

  modulator_model dut (
      .INP  (inp),
      .INN  (inn),
      .VREFP(vrefp),
      .VREFN(vrefn),
      .VCM  (vcm),
      .CLK  (clk),
      .TEST (test),
      .TRIM (trim),
      .BIT  (bit_out),
      .PASS (pass)
  );

  // read the run settings
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode= (sine, dc, alias or test)");
    if (!$value$plusargs("clocks=%d", clocks) || clocks <= 0) $fatal(1, "model_tb: no +clocks=N");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("amplitude=%g", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%g", frequency)) frequency = 0.0;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 3;
    if (!$value$plusargs("jitter_ps=%g", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("jitter_seed=%d", jitter_seed)) jitter_seed = 1;

    if (mode != "sine" && mode != "dc" && mode != "alias" && mode != "test")
      $fatal(1, "model_tb: unknown mode %s", mode);
    if (mode == "sine" && (frequency <= 0.0 || frequency >= FS_HZ / 2))
      $fatal(1, "model_tb: sine needs +frequency= between 0 and fs/2");
    if (mode == "alias" && (frequency <= 0.0 || frequency >= 2 * FS_HZ))
      $fatal(1, "model_tb: alias needs +frequency= between 0 and 2 fs");
    if (trim_code < 0 || trim_code > 7) $fatal(1, "model_tb: +trim= must be 0 to 7");
    if (settle < 0 || jitter_ps < 0.0) $fatal(1, "model_tb: negative +settle= or +jitter_ps=");

    waveform = (mode == "dc") ? DC : (mode == "test") ? SHORTED : SINE;
    trim = trim_code[2:0];
    inp = vcm;
    inn = vcm;
    fd = $fopen(bits_path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", bits_path);
    configured = 1;
  end

  // drive the differential input
  // Update half a step off the model's sample grid, so that no sample races an update.
  initial begin
    real time_ns, level, now_ns;
    wait (configured);
    for (longint step = 0;; step++) begin
      time_ns = (step + 0.5) * PERIOD / INPUT_STEPS;
      now_ns = $realtime;
      #(time_ns - now_ns);
      case (waveform)
        SINE: level = amplitude * $sin(2.0 * PI * frequency * time_ns * 1e-9);
        DC: level = amplitude;
        default: level = 0.0;
      endcase
      inp = vcm + 0.5 * level;
      inn = vcm - 0.5 * level;
    end
  end

  // clock with edge jitter
  // Edges are placed on whole femtoseconds, so that every simulator rounds them alike. The time
  // is copied to a real first here and above, because Verilator reads $realtime as whole units
  // inside a longer expression.
  initial begin
    real sigma_fs, rise_draw, fall_draw, now_ns;
    longint rise_fs, fall_fs, now_fs;
    longint unsigned jitter_state;
    wait (configured);
    sigma_fs = jitter_ps * 1e3;
    jitter_state = seeded(jitter_seed + 64'h4A17_0000_0000);
    for (longint period = 1;; period++) begin
      gaussian(jitter_state, rise_draw);
      gaussian(jitter_state, fall_draw);
      rise_fs = longint'(period * PERIOD * 1e6 + sigma_fs * rise_draw);
      fall_fs = longint'((period + 0.5) * PERIOD * 1e6 + sigma_fs * fall_draw);
      now_ns = $realtime;
      now_fs = longint'(now_ns * 1e6);
      #((rise_fs - now_fs) * 1e-6) clk = 1'b1;
      now_ns = $realtime;
      now_fs = longint'(now_ns * 1e6);
      #((fall_fs - now_fs) * 1e-6) clk = 1'b0;
    end
  end

  // raise TEST after power-up
  initial begin
    wait (configured);
    if (waveform == SHORTED) begin
      repeat (TEST_DELAY) @(negedge clk);
      test = 1'b1;
    end
  end

  // write BIT at each falling clock edge
  always @(negedge clk) begin
    if (falling >= settle) begin
      $fwrite(fd, "%0d\n", bit_out);
      written++;
      if (written == clocks) begin
        $fclose(fd);
        $display("model_tb: %0d bits written, pass = %0d, done = %0d, ones = %0d", written, pass,
                 dut.self_test_logic.DONE, dut.self_test_logic.ONES);
        $finish;
      end
    end
    falling++;
  end

endmodule

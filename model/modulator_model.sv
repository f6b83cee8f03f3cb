// Real-number model of the modulator
`timescale 1ns / 1fs

module modulator_model #(
    parameter real SOURCE_RESISTANCE = 50.0,
    parameter real SAMPLE_STEP = 3.90625 / 16,
    parameter real CLOCK_PERIOD = 3.90625
) (
    input  real        INP,
    input  real        INN,
    input  real        VREFP,
    input  real        VREFN,
    input  real        VCM,
    input  logic       CLK,
    input  logic       TEST,
    input  logic [2:0] TRIM,
    output logic       BIT,
    output logic       PASS
);

  import model_random::*;

  // integrator tables
  localparam integer EPS_POINTS = 41;
  localparam integer OUT_POINTS = 49;

  // event kinds
  localparam integer CLKQ_EVENT = 0;
  localparam integer BIT_EVENT = 1;
  localparam integer PHI1_RISE = 2;
  localparam integer PHI2_RISE = 3;
  localparam integer PHI2_FALL = 4;
  localparam integer QUEUE_SIZE = 32;

  // parameter file
  string names[$];
  real settings[$];
  integer lines[$];
  string words[$];

  real r_in, r_tap, r_short, r_phi2, r_e, c_out, eps_span, out_span;
  real v_os_int, v_os_q, noise_density;
  real t_clkq, t_decision, t_phi1_rise, t_phi1_fall, t_phi2_rise, t_phi2_fall;
  real c_p_code [0:7];
  real c1_code [0:7];
  real c_t_code [0:7];
  real c_i_code [0:7];
  real i_eps [0:EPS_POINTS-1];
  real i_out [0:OUT_POINTS-1];
  bit loaded = 0;

  // capacitances and time constants of the code in use
  real c_p, c1, c_t, c_i, c_plate;
  real tau_input, tau_test, tau_share, tau_emitter;
  real half_decay_input, half_decay_test, decay_share, decay_emitter;
  logic [2:0] trim_built;

  // differential state
  // The halves are mirror images, so only their difference is kept. VCM sets the common mode
  // alone, which the loop ignores, and the test switches hold eps at VCM, a difference of zero.
  real eps, plate, output_node, integrated;
  real t_state, step_s;
  longint grid_index;
  bit on_grid;
  bit phi2_on, test_on;
  bit decision;

  // event queue, ordered by time
  real queue_time [0:QUEUE_SIZE-1];
  integer queue_kind [0:QUEUE_SIZE-1];
  integer queue_count = 0;

  // input and noise on the sample grid
  real signal_before, signal_after;
  longint unsigned random_state;
  real noise_sigma, noise_before, noise_after, tick_before, tick_after;

  // list the parameter names
  task automatic name_parameters();
    names.delete();
    names.push_back("r_in");
    names.push_back("r_tap");
    names.push_back("r_short");
    names.push_back("r_phi2");
    for (int k = 0; k < 8; k++) names.push_back($sformatf("c_p_%0d", k));
    for (int k = 0; k < 8; k++) names.push_back($sformatf("c1_%0d", k));
    for (int k = 0; k < 8; k++) names.push_back($sformatf("c_t_%0d", k));
    names.push_back("r_e");
    for (int k = 0; k < 8; k++) names.push_back($sformatf("c_i_%0d", k));
    names.push_back("c_out");
    names.push_back("eps_span");
    for (int k = 0; k < EPS_POINTS; k++) names.push_back($sformatf("i_eps_%0d", k));
    names.push_back("out_span");
    for (int k = 0; k < OUT_POINTS; k++) names.push_back($sformatf("i_out_%0d", k));
    names.push_back("v_os_int");
    names.push_back("v_os_q");
    names.push_back("noise_density");
    names.push_back("t_clkq");
    names.push_back("t_decision");
    names.push_back("t_phi1_rise");
    names.push_back("t_phi1_fall");
    names.push_back("t_phi2_rise");
    names.push_back("t_phi2_fall");
    settings.delete();
    lines.delete();
    foreach (names[i]) begin
      settings.push_back(0.0);
      lines.push_back(0);
    end
  endtask

  function automatic real value_of(input string name);
    foreach (names[i]) if (names[i] == name) return settings[i];
    $fatal(1, "modulator_model: no parameter %s", name);
    return 0.0;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // check a decimal number, such as -1.5e-3
  function automatic bit is_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // read the parameter file
  // Words are split by hand because $sscanf counts unfilled conversions differently in Icarus
  // and Verilator.
  task automatic load_parameters();
    string path, line;
    integer fd, status, index, number, start;
    real value;
    byte character;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "modulator_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "modulator_model: cannot open %s", path);
    name_parameters();

    number = 0;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0) break;
      number++;

      // split the words before any comment
      words.delete();
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        character = (i < line.len()) ? line[i] : " ";
        if (character == "#") character = " ";
        if (character == " " || character == "\t" || character == "\n" || character == 8'd13) begin
          if (start >= 0) words.push_back(line.substr(start, i - 1));
          start = -1;
          if (i < line.len() && line[i] == "#") break;
        end else if (start < 0) begin
          start = i;
        end
      end
      if (words.size() == 0) continue;
      if (words.size() != 2) $fatal(1, "modulator_model: %s:%0d: expected 'name value': %s", path, number, line);

      if (!is_number(words[1])) $fatal(1, "modulator_model: %s:%0d: not a number: %s", path, number, words[1]);
      value = words[1].atoreal();
      if (value != value || value - value != 0.0)
        $fatal(1, "modulator_model: %s:%0d: not a finite number: %s", path, number, words[1]);

      index = -1;
      foreach (names[i]) if (names[i] == words[0]) index = i;
      if (index < 0) $fatal(1, "modulator_model: %s:%0d: unknown name %s", path, number, words[0]);
      if (lines[index] != 0) $fatal(1, "modulator_model: %s:%0d: %s given twice", path, number, words[0]);
      lines[index] = number;
      settings[index] = value;
    end
    $fclose(fd);

    foreach (names[i]) if (lines[i] == 0) $fatal(1, "modulator_model: %s: %s is missing", path, names[i]);

    r_in = value_of("r_in");
    r_tap = value_of("r_tap");
    r_short = value_of("r_short");
    r_phi2 = value_of("r_phi2");
    for (int k = 0; k < 8; k++) begin
      c_p_code[k] = value_of($sformatf("c_p_%0d", k));
      c1_code[k] = value_of($sformatf("c1_%0d", k));
      c_t_code[k] = value_of($sformatf("c_t_%0d", k));
      c_i_code[k] = value_of($sformatf("c_i_%0d", k));
    end
    r_e = value_of("r_e");
    c_out = value_of("c_out");
    eps_span = value_of("eps_span");
    for (int k = 0; k < EPS_POINTS; k++) i_eps[k] = value_of($sformatf("i_eps_%0d", k));
    out_span = value_of("out_span");
    for (int k = 0; k < OUT_POINTS; k++) i_out[k] = value_of($sformatf("i_out_%0d", k));
    v_os_int = value_of("v_os_int");
    v_os_q = value_of("v_os_q");
    noise_density = value_of("noise_density");
    t_clkq = value_of("t_clkq");
    t_decision = value_of("t_decision");
    t_phi1_rise = value_of("t_phi1_rise");
    t_phi1_fall = value_of("t_phi1_fall");
    t_phi2_rise = value_of("t_phi2_rise");
    t_phi2_fall = value_of("t_phi2_fall");

    // check ranges and phase order
    if (r_in <= 0 || r_tap <= 0 || r_tap >= r_in || r_short < 0 || r_phi2 <= 0)
      $fatal(1, "modulator_model: %s: front-end values out of range", path);
    if (r_e < 0 || c_out <= 0 || eps_span <= 0 || out_span <= 0 || noise_density < 0)
      $fatal(1, "modulator_model: %s: integrator values out of range", path);
    for (int k = 0; k < 8; k++)
      if (c_p_code[k] <= 0 || c1_code[k] <= 0 || c_t_code[k] < 0 || c_i_code[k] <= 0)
        $fatal(1, "modulator_model: %s: capacitance of code %0d out of range", path, k);
    for (int k = 1; k < EPS_POINTS; k++)
      if (i_eps[k] <= i_eps[k - 1]) $fatal(1, "modulator_model: %s: i_eps does not rise with eps", path);
    for (int k = 1; k < OUT_POINTS; k++)
      if (i_out[k] >= i_out[k - 1]) $fatal(1, "modulator_model: %s: i_out does not fall with the output", path);
    if (t_decision <= 0 || !(t_phi1_rise < t_phi1_fall && t_phi1_fall < t_phi2_rise
                             && t_phi2_rise < t_phi2_fall))
      $fatal(1, "modulator_model: %s: clock phases out of order", path);

    // Every event must lie beyond one sample step of its clock edge, because the
    // stepping loop only looks at the queue when it wakes.
    if (t_clkq <= SAMPLE_STEP * 1e-9 || t_phi1_rise <= SAMPLE_STEP * 1e-9)
      $fatal(1, "modulator_model: %s: CLKQ and phi1 must follow CLK by more than %g ns",
             path, SAMPLE_STEP);
  endtask

  // decay of a time constant over a span, zero for a time constant of zero
  function automatic real decay(input real span, input real tau);
    return (tau > 0.0) ? $exp(-span / tau) : 0.0;
  endfunction

  // select the trim code
  task automatic apply_trim();
    if ($isunknown(TRIM)) $fatal(1, "modulator_model: TRIM is unknown at %t", $realtime);
    c_p = c_p_code[TRIM];
    c1 = c1_code[TRIM];
    c_t = c_t_code[TRIM];
    c_i = c_i_code[TRIM];
    c_plate = c1 + c_t;
    tau_input = (r_in + SOURCE_RESISTANCE) * c_p;
    tau_test = (r_tap + r_short) * c_p;
    tau_share = r_phi2 * c_p * c_plate / (c_p + c_plate);
    tau_emitter = r_e * c_out * c_i / (c_out + c_i);
    half_decay_input = decay(0.5 * step_s, tau_input);
    half_decay_test = decay(0.5 * step_s, tau_test);
    decay_share = decay(step_s, tau_share);
    decay_emitter = decay(step_s, tau_emitter);
    trim_built = TRIM;
  endtask

  // piecewise-linear table on an even grid from -span to +span, extended by its end segments
  function automatic real table_value(input real x, input real span, input integer count, input bit output_table);
    real position, fraction, low, high;
    integer index;
    position = (x + span) / (2.0 * span) * (count - 1);
    index = $rtoi($floor(position));
    if (index < 0) index = 0;
    if (index > count - 2) index = count - 2;
    fraction = position - index;
    low = output_table ? i_out[index] : i_eps[index];
    high = output_table ? i_out[index + 1] : i_eps[index + 1];
    return low + (high - low) * fraction;
  endfunction

  // differential input at the front end
  // The pins are read on the sample grid only and the line between two readings is used one
  // step later. Reading them at the clock's own events would sample the input in step with the
  // clock and alias a tone near fs into the band.
  // Test mode cuts the pins off eps, so only the noise reaches it through the tap.
  function automatic real input_at(input real time_s);
    real fraction;
    fraction = (time_s - tick_before) / (tick_after - tick_before);
    if (test_on) return noise_before + (noise_after - noise_before) * fraction;
    return signal_before + noise_before + (signal_after - signal_before + noise_after - noise_before) * fraction;
  endfunction

  // integrator state after a step whose current runs as a ramp from start to finish
  // C_out dv/dt + C_I dw/dt = i, and C_out d(v - w)/dt = i - (v - w) C_out / τ across R_E.
  task automatic settle_integrator(input real span, input real fall_emitter, input real start, input real mean,
                                   input real finish, output real node, output real held);
    real total, lag, across;
    total = c_out * output_node + c_i * integrated + mean * span;
    lag = tau_emitter * (1.0 - fall_emitter);
    across = (output_node - integrated) * fall_emitter
           + (start * lag + (finish - start) * (tau_emitter - tau_emitter * lag / span)) / c_out;
    node = (total + c_i * across) / (c_out + c_i);
    held = (total - c_out * across) / (c_out + c_i);
  endtask

  // one integration step of the state equations
  // The linear parts settle exactly over the step. Rin's charging is split in two halves around
  // the phi2 share, and the integrator's output current is taken again at the step's predicted
  // end, so that both stay second order in the step.
  task automatic integrate(input real span, input bit full);
    real drive, eps_before, eps_middle, eps_mean, gap, share, removed, removed_mean, fall_half;
    real load_start, load_finish, gm_start, gm_mean, gm_finish, node, held;
    real fall_share, fall_emitter;

    if (full) begin
      fall_half = test_on ? half_decay_test : half_decay_input;
      fall_share = decay_share;
      fall_emitter = decay_emitter;
    end else begin
      fall_half = decay(0.5 * span, test_on ? tau_test : tau_input);
      fall_share = phi2_on ? decay(span, tau_share) : 1.0;
      fall_emitter = decay(span, tau_emitter);
    end
    eps_before = eps;

    // C_P dε/dt = (v_in - ε) / R_in over the first half
    drive = input_at(t_state + 0.25 * span);
    eps = drive + (eps - drive) * fall_half;
    eps_middle = eps;

    // phi2 shares charge between eps and the top plate of C1 as 1 - e^(-t/τ)
    // The step's mean of eps follows the exponential, because τ is close to one step.
    removed = 0.0;
    removed_mean = 0.0;
    if (phi2_on) begin
      gap = eps - plate;
      share = gap * (1.0 - fall_share);
      removed = share * c_plate / (c_p + c_plate);
      removed_mean = (gap - gap * tau_share * (1.0 - fall_share) / span) * c_plate / (c_p + c_plate);
      eps = eps - removed;
      plate = plate + share * c_p / (c_p + c_plate);
    end

    // and over the second half
    drive = input_at(t_state + 0.75 * span);
    eps = drive + (eps - drive) * fall_half;
    eps_mean = 0.25 * (eps_before + 2.0 * eps_middle + eps + removed * fall_half) - removed_mean;

    // integrator current from eps, and from its own output at the start and the predicted end
    gm_start = table_value(eps_before - v_os_int, eps_span, EPS_POINTS, 0);
    gm_mean = table_value(eps_mean - v_os_int, eps_span, EPS_POINTS, 0);
    gm_finish = table_value(eps - v_os_int, eps_span, EPS_POINTS, 0);
    load_start = table_value(output_node, out_span, OUT_POINTS, 1);
    settle_integrator(span, fall_emitter, gm_start + load_start, gm_mean + load_start, gm_finish + load_start,
                      node, held);
    load_finish = table_value(node, out_span, OUT_POINTS, 1);
    settle_integrator(span, fall_emitter, gm_start + load_start, gm_mean + 0.5 * (load_start + load_finish),
                      gm_finish + load_finish, node, held);
    output_node = node;
    integrated = held;
  endtask

  // step on the fixed grid up to a time, landing on it exactly
  task automatic advance(input real time_s);
    real next_s;
    while (t_state < time_s) begin
      next_s = (grid_index + 1) * step_s;
      if (next_s <= time_s) begin
        integrate(next_s - t_state, on_grid);
        t_state = next_s;
        grid_index++;
        on_grid = 1;
      end else begin
        integrate(time_s - t_state, 0);
        t_state = time_s;
        on_grid = 0;
      end
    end
  endtask

  // schedule a phase event after a clock edge
  task automatic schedule(input real time_s, input integer kind);
    integer slot;
    if (queue_count >= QUEUE_SIZE) $fatal(1, "modulator_model: event queue full at %t", $realtime);
    slot = queue_count;
    while (slot > 0 && queue_time[slot - 1] > time_s) begin
      queue_time[slot] = queue_time[slot - 1];
      queue_kind[slot] = queue_kind[slot - 1];
      slot--;
    end
    queue_time[slot] = time_s;
    queue_kind[slot] = kind;
    queue_count++;
  endtask

  // apply the earliest event
  task automatic handle_event();
    integer kind;
    real bottom;
    kind = queue_kind[0];
    for (int k = 1; k < queue_count; k++) begin
      queue_time[k - 1] = queue_time[k];
      queue_kind[k - 1] = queue_kind[k];
    end
    queue_count--;

    case (kind)
      CLKQ_EVENT: decision = output_node > v_os_q;
      BIT_EVENT: BIT = decision;
      // The top plate is off eps for all of phi1, so its reset can be taken at once.
      PHI1_RISE: plate = 0.0;
      PHI2_RISE: begin
        // BIT = 1 takes the positive bottom plate to VREFN and the negative one to VREFP.
        bottom = (BIT === 1'b1) ? VREFN - VREFP : VREFP - VREFN;
        plate = plate + bottom * c1 / c_plate;
        phi2_on = 1;
      end
      PHI2_FALL: phi2_on = 0;
      default: $fatal(1, "modulator_model: unknown event %0d", kind);
    endcase
  endtask

  // phase events of each clock edge seen
  // The time is copied to a real first, because Verilator reads $realtime as whole units
  // inside a longer expression.
  always @(posedge CLK) begin
    real edge_s, now_ns;
    if (!loaded) $fatal(1, "modulator_model: CLK rose before the parameters were read");
    now_ns = $realtime;
    edge_s = now_ns * 1e-9;
    schedule(edge_s + t_clkq, CLKQ_EVENT);
    schedule(edge_s + t_clkq + t_decision, BIT_EVENT);
    schedule(edge_s + t_phi1_rise, PHI1_RISE);
    schedule(edge_s + t_phi2_rise, PHI2_RISE);
    schedule(edge_s + t_phi2_fall, PHI2_FALL);
  end

  // start from rest and step between samples and events
  initial begin
    integer seed, steps;
    real wake_s, draw, now_ns;
    bit on_tick;

    BIT = 1'b0;
    load_parameters();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("steps=%d", steps)) steps = 64;
    if (steps < 16) $fatal(1, "modulator_model: +steps= must be 16 or more a clock period");
    random_state = seeded(seed);
    step_s = CLOCK_PERIOD * 1e-9 / steps;
    eps = 0.0;
    plate = 0.0;
    output_node = 0.0;
    integrated = 0.0;
    phi2_on = 0;
    test_on = 0;
    decision = 0;
    t_state = 0.0;
    grid_index = 0;
    on_grid = 1;

    noise_sigma = noise_density / $sqrt(2.0 * SAMPLE_STEP * 1e-9);
    tick_before = 0.0;
    tick_after = SAMPLE_STEP * 1e-9;
    gaussian(random_state, draw);
    noise_before = noise_sigma * draw;
    gaussian(random_state, draw);
    noise_after = noise_sigma * draw;
    signal_before = 0.0;
    signal_after = 0.0;
    loaded = 1;

    // Take TRIM and TEST at the first sample step, after the bench has set them.
    #(SAMPLE_STEP);
    test_on = (TEST === 1'b1);
    apply_trim();
    signal_after = INP - INN;

    forever begin
      wake_s = tick_after;
      on_tick = 1;
      if (queue_count > 0 && queue_time[0] < wake_s) begin
        wake_s = queue_time[0];
        on_tick = 0;
      end
      now_ns = $realtime;
      if (wake_s * 1e9 > now_ns) #(wake_s * 1e9 - now_ns);

      advance(wake_s);
      while (queue_count > 0 && queue_time[0] <= wake_s) handle_event();

      if (on_tick) begin
        tick_before = tick_after;
        tick_after = tick_before + SAMPLE_STEP * 1e-9;
        noise_before = noise_after;
        gaussian(random_state, draw);
        noise_after = noise_sigma * draw;
        signal_before = signal_after;
        signal_after = INP - INN;
      end

      if (TRIM !== trim_built) apply_trim();
      test_on = (TEST === 1'b1);
    end
  end

  // self-test counter
  self_test self_test_logic (
      .CLK (CLK),
      .TEST(TEST),
      .BIT (BIT),
      .DONE(),
      .PASS(PASS),
      .ONES()
  );

endmodule

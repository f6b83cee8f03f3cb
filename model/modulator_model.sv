// Real-number model of the modulator
`timescale 1ns / 1fs

module modulator_model #(
    parameter real SOURCE_RESISTANCE = 50.0,
    parameter real SAMPLE_STEP = 3.90625 / 16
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

  // parameter file names
  localparam integer NAMES = 43;
  string name_list [0:NAMES-1] = '{
      "r_in", "r_tap", "r_short", "c_p",
      "c1_0", "c1_1", "c1_2", "c1_3", "c1_4", "c1_5", "c1_6", "c1_7",
      "c_t_0", "c_t_1", "c_t_2", "c_t_3", "c_t_4", "c_t_5", "c_t_6", "c_t_7",
      "r_phi2", "gm", "r_o", "r_e",
      "c_i_0", "c_i_1", "c_i_2", "c_i_3", "c_i_4", "c_i_5", "c_i_6", "c_i_7",
      "c_out", "v_out_max", "v_os_int", "v_os_q", "noise_density",
      "t_clkq", "t_decision", "t_phi1_rise", "t_phi1_fall", "t_phi2_rise", "t_phi2_fall"};

  // event kinds
  localparam integer CLKQ_EVENT = 0;
  localparam integer BIT_EVENT = 1;
  localparam integer PHI1_RISE = 2;
  localparam integer PHI2_RISE = 3;
  localparam integer PHI2_FALL = 4;
  localparam integer QUEUE_SIZE = 32;

  real setting [0:NAMES-1];
  integer seen [0:NAMES-1];

  real r_in, r_tap, r_short, c_p, r_phi2, gm, r_o, r_e, c_out, v_out_max;
  real v_os_int, v_os_q, noise_density;
  real t_clkq, t_decision, t_phi1_rise, t_phi1_fall, t_phi2_rise, t_phi2_fall;
  real c1_code [0:7];
  real c_t_code [0:7];
  real c_i_code [0:7];
  real c1, c_t, c_i;
  bit loaded = 0;

  // differential state
  // The halves are mirror images, so only their difference is kept. VCM sets the common mode
  // alone, which the loop ignores, and the test switches hold eps at VCM, a difference of zero.
  real eps, plate, output_node, integrated;
  real t_state, u_state;
  bit phi2_on, test_on;
  logic [2:0] trim_built;
  bit decision;

  // modes of the four configurations (phi2 on or off, test on or off)
  real sample_step_s;
  real lambda [0:15];
  real modes [0:63];
  real inverse [0:63];
  real beta [0:15];
  real gamma [0:15];
  real step_decay [0:15];
  real step_first [0:15];
  real step_second [0:15];

  // modes of the configuration in use, held apart for speed
  real m00, m01, m02, m03, m10, m11, m12, m13, m20, m21, m22, m23, m30, m31, m32, m33;
  real w00, w01, w02, w03, w10, w11, w12, w13, w20, w21, w22, w23, w30, w31, w32, w33;
  real l0, l1, l2, l3, b0, b1, b2, b3, g0, g1, g2, g3;
  real d0, d1, d2, d3, f0, f1, f2, f3, s0, s1, s2, s3;

  // event queue, ordered by time
  real queue_time [0:QUEUE_SIZE-1];
  integer queue_kind [0:QUEUE_SIZE-1];
  integer queue_count = 0;

  // input and noise, linear between samples on a fixed grid
  real signal_before, signal_after;
  longint unsigned random_state;
  real spare;
  bit spare_ready = 0;
  real noise_sigma, noise_before, noise_after, tick_before, tick_after;

  function automatic real value_of(input string name);
    for (int i = 0; i < NAMES; i++) if (name_list[i] == name) return setting[i];
    $fatal(1, "modulator_model: no parameter %s", name);
  endfunction

  // read the parameter file
  task automatic load_parameters();
    string path, line, name, text, extra;
    integer fd, status, fields, index, number;
    real value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "modulator_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "modulator_model: cannot open %s", path);
    for (int i = 0; i < NAMES; i++) seen[i] = 0;

    number = 0;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0) break;
      number++;

      // drop the comment
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      end

      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "modulator_model: %s:%0d: expected 'name value': %s", path, number, line);

      extra = "";
      if ($sscanf(text, "%g%s", value, extra) != 1 || extra != "")
        $fatal(1, "modulator_model: %s:%0d: not a number: %s", path, number, text);
      if (value != value || value - value != 0.0)
        $fatal(1, "modulator_model: %s:%0d: not a finite number: %s", path, number, text);

      index = -1;
      for (int i = 0; i < NAMES; i++) if (name_list[i] == name) index = i;
      if (index < 0) $fatal(1, "modulator_model: %s:%0d: unknown name %s", path, number, name);
      if (seen[index] != 0) $fatal(1, "modulator_model: %s:%0d: %s given twice", path, number, name);
      seen[index] = number;
      setting[index] = value;
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (seen[i] == 0) $fatal(1, "modulator_model: %s: %s is missing", path, name_list[i]);

    r_in = value_of("r_in");
    r_tap = value_of("r_tap");
    r_short = value_of("r_short");
    c_p = value_of("c_p");
    for (int k = 0; k < 8; k++) begin
      c1_code[k] = value_of($sformatf("c1_%0d", k));
      c_t_code[k] = value_of($sformatf("c_t_%0d", k));
      c_i_code[k] = value_of($sformatf("c_i_%0d", k));
    end
    r_phi2 = value_of("r_phi2");
    gm = value_of("gm");
    r_o = value_of("r_o");
    r_e = value_of("r_e");
    c_out = value_of("c_out");
    v_out_max = value_of("v_out_max");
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
    if (r_in <= 0 || r_tap <= 0 || r_tap >= r_in || r_short < 0 || c_p <= 0 || r_phi2 <= 0)
      $fatal(1, "modulator_model: %s: front-end values out of range", path);
    if (gm <= 0 || r_o <= 0 || r_e < 0 || c_out <= 0 || v_out_max <= 0 || noise_density < 0)
      $fatal(1, "modulator_model: %s: integrator values out of range", path);
    for (int k = 0; k < 8; k++)
      if (c1_code[k] <= 0 || c_t_code[k] < 0 || c_i_code[k] <= 0)
        $fatal(1, "modulator_model: %s: capacitance of code %0d out of range", path, k);
    if (t_decision <= 0 || !(t_phi1_rise < t_phi1_fall && t_phi1_fall < t_phi2_rise
                             && t_phi2_rise < t_phi2_fall))
      $fatal(1, "modulator_model: %s: clock phases out of order", path);

    // Every event must lie beyond one sample step of its clock edge, because the
    // stepping loop only looks at the queue when it wakes.
    if (t_clkq <= SAMPLE_STEP * 1e-9 || t_phi1_rise <= SAMPLE_STEP * 1e-9)
      $fatal(1, "modulator_model: %s: CLKQ and phi1 must follow CLK by more than %g ns",
             path, SAMPLE_STEP);
  endtask

  function real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // eigenvalues and eigenvectors of a 2x2 block
  task automatic eigen_pair(input real a, input real b, input real c, input real d,
                            output real lambda0, output real v00, output real v01,
                            output real lambda1, output real v10, output real v11);
    real mean, root;
    if (b == 0.0 && c == 0.0) begin
      lambda0 = a;
      v00 = 1.0;
      v01 = 0.0;
      lambda1 = d;
      v10 = 0.0;
      v11 = 1.0;
    end else begin
      // Take the small eigenvalue from the determinant to avoid cancellation.
      mean = 0.5 * (a + d);
      root = $sqrt(0.25 * (a - d) * (a - d) + b * c);
      lambda1 = mean < 0 ? mean - root : mean + root;
      lambda0 = (a * d - b * c) / lambda1;
      if (b != 0.0) begin
        v00 = b;
        v01 = lambda0 - a;
        v10 = b;
        v11 = lambda1 - a;
      end else begin
        v00 = lambda0 - d;
        v01 = c;
        v10 = lambda1 - d;
        v11 = c;
      end
    end
  endtask

  // diagonalize one configuration
  task automatic build_configuration(input integer index);
    real resistance, plate, a11, a12, a21, a22, a31, a33, a34, a43, a44, drive;
    real lf0, lf1, lm0, lm1, p00, p01, p10, p11, r00, r01, r10, r11;
    real rhs, det, scale, pivot, factor, swap, decay, first, second;
    real m [0:15];
    real w [0:15];
    real bu [0:3];
    real bc [0:3];
    integer base, best;
    bit phi2, test;

    phi2 = index[0];
    test = index[1];
    base = 16 * index;

    // front end
    resistance = test ? r_tap + r_short : r_in + SOURCE_RESISTANCE;
    plate = c1 + c_t;
    a11 = -1.0 / (resistance * c_p);
    a12 = 0.0;
    a21 = 0.0;
    a22 = 0.0;
    if (phi2) begin
      a11 = a11 - 1.0 / (r_phi2 * c_p);
      a12 = 1.0 / (r_phi2 * c_p);
      a21 = 1.0 / (r_phi2 * plate);
      a22 = -1.0 / (r_phi2 * plate);
    end

    // integrator, with C_I folded into the output node when R_E is zero
    if (r_e > 0) begin
      a31 = gm / c_out;
      a33 = -(1.0 / r_o + 1.0 / r_e) / c_out;
      a34 = 1.0 / (r_e * c_out);
      a43 = 1.0 / (r_e * c_i);
      a44 = -1.0 / (r_e * c_i);
    end else begin
      a31 = gm / (c_i + c_out);
      a33 = -1.0 / (r_o * (c_i + c_out));
      a34 = 0.0;
      a43 = 0.0;
      a44 = 0.0;
    end

    bu = '{1.0 / (resistance * c_p), 0.0, 0.0, 0.0};
    bc = '{0.0, 0.0, -a31 * v_os_int, 0.0};

    // modes of each block
    eigen_pair(a11, a12, a21, a22, lf0, p00, p01, lf1, p10, p11);
    eigen_pair(a33, a34, a43, a44, lm0, r00, r01, lm1, r10, r11);
    lambda[4 * index + 0] = lf0;
    lambda[4 * index + 1] = lf1;
    lambda[4 * index + 2] = lm0;
    lambda[4 * index + 3] = lm1;

    // extend the front-end modes into the integrator, which eps drives
    for (int k = 0; k < 16; k++) m[k] = 0.0;
    m[0] = p00;
    m[4] = p01;
    m[1] = p10;
    m[5] = p11;
    m[10] = r00;
    m[14] = r01;
    m[11] = r10;
    m[15] = r11;
    for (int j = 0; j < 2; j++) begin
      rhs = a31 * (j == 0 ? p00 : p10);
      if (rhs != 0.0) begin
        scale = (j == 0 ? lf0 : lf1);
        det = (scale - a33) * (scale - a44) - a34 * a43;
        if (magnitude(det) < 1e-12 * (scale * scale + a33 * a33 + a44 * a44))
          $fatal(1, "modulator_model: a front-end pole coincides with an integrator pole");
        m[8 + j] = (scale - a44) * rhs / det;
        m[12 + j] = a43 * rhs / det;
      end
    end

    for (int k = 0; k < 16; k++) modes[base + k] = m[k];

    // invert the mode matrix
    for (int k = 0; k < 16; k++) w[k] = (k % 5 == 0) ? 1.0 : 0.0;
    for (int column = 0; column < 4; column++) begin
      best = column;
      for (int row = column + 1; row < 4; row++)
        if (magnitude(m[4 * row + column]) > magnitude(m[4 * best + column])) best = row;
      if (magnitude(m[4 * best + column]) == 0.0) $fatal(1, "modulator_model: singular mode matrix");
      for (int k = 0; k < 4; k++) begin
        swap = m[4 * column + k];
        m[4 * column + k] = m[4 * best + k];
        m[4 * best + k] = swap;
        swap = w[4 * column + k];
        w[4 * column + k] = w[4 * best + k];
        w[4 * best + k] = swap;
      end
      pivot = m[4 * column + column];
      for (int k = 0; k < 4; k++) begin
        m[4 * column + k] = m[4 * column + k] / pivot;
        w[4 * column + k] = w[4 * column + k] / pivot;
      end
      for (int row = 0; row < 4; row++) begin
        if (row != column) begin
          factor = m[4 * row + column];
          for (int k = 0; k < 4; k++) begin
            m[4 * row + k] = m[4 * row + k] - factor * m[4 * column + k];
            w[4 * row + k] = w[4 * row + k] - factor * w[4 * column + k];
          end
        end
      end
    end

    // store the inverse and the projected inputs
    for (int k = 0; k < 16; k++) inverse[base + k] = w[k];
    for (int i = 0; i < 4; i++) begin
      step_factors(lambda[4 * index + i], sample_step_s, decay, first, second);
      step_decay[4 * index + i] = decay;
      step_first[4 * index + i] = first;
      step_second[4 * index + i] = second;
    end
    for (int i = 0; i < 4; i++) begin
      beta[4 * index + i] = 0.0;
      gamma[4 * index + i] = 0.0;
      for (int k = 0; k < 4; k++) begin
        beta[4 * index + i] = beta[4 * index + i] + w[4 * i + k] * bu[k];
        gamma[4 * index + i] = gamma[4 * index + i] + w[4 * i + k] * bc[k];
      end
    end
  endtask

  // select the trim code
  task automatic apply_trim();
    if ($isunknown(TRIM)) $fatal(1, "modulator_model: TRIM is unknown at %t", $realtime);
    c1 = c1_code[TRIM];
    c_t = c_t_code[TRIM];
    c_i = c_i_code[TRIM];
    for (int index = 0; index < 4; index++) build_configuration(index);
    trim_built = TRIM;
    select_configuration();
  endtask

  // Gaussian samples from a seeded xorshift generator
  function real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller gives two samples a draw; keep the second for the next call.
  function real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // differential input at the front end
  // The pins are read on the sample grid only and the line between two readings is used one
  // step later. Reading them at the clock's own events would sample the input in step with the
  // clock and alias a tone near fs into the band.
  // Test mode cuts the pins off eps, so only the noise reaches it through the tap.
  function real input_at(input real time_s);
    real fraction;
    fraction = (time_s - tick_before) / (tick_after - tick_before);
    if (test_on) return noise_before + (noise_after - noise_before) * fraction;
    return signal_before + noise_before + (signal_after - signal_before + noise_after - noise_before) * fraction;
  endfunction

  // decay and input weights of one mode over a step
  // The weights carry the step: the input's mean and its slope over the step.
  task automatic step_factors(input real rate, input real step, output real decay,
                              output real first, output real second);
    real lh;
    lh = rate * step;
    if (magnitude(lh) < 1e-4) begin
      first = 1.0 + lh / 2.0 + lh * lh / 6.0;
      second = 0.5 + lh / 6.0 + lh * lh / 24.0;
      decay = 1.0 + lh * first;
    end else begin
      decay = $exp(lh);
      first = (decay - 1.0) / lh;
      second = (decay - 1.0 - lh) / (lh * lh);
    end
    first = first * step;
    second = second * step;
  endtask

  // copy out the configuration in use
  task select_configuration();
    integer base;
    base = 2 * test_on + phi2_on;
    m00 = modes[16 * base + 0]; m01 = modes[16 * base + 1]; m02 = modes[16 * base + 2]; m03 = modes[16 * base + 3];
    m10 = modes[16 * base + 4]; m11 = modes[16 * base + 5]; m12 = modes[16 * base + 6]; m13 = modes[16 * base + 7];
    m20 = modes[16 * base + 8]; m21 = modes[16 * base + 9]; m22 = modes[16 * base + 10]; m23 = modes[16 * base + 11];
    m30 = modes[16 * base + 12]; m31 = modes[16 * base + 13]; m32 = modes[16 * base + 14]; m33 = modes[16 * base + 15];
    w00 = inverse[16 * base + 0]; w01 = inverse[16 * base + 1]; w02 = inverse[16 * base + 2]; w03 = inverse[16 * base + 3];
    w10 = inverse[16 * base + 4]; w11 = inverse[16 * base + 5]; w12 = inverse[16 * base + 6]; w13 = inverse[16 * base + 7];
    w20 = inverse[16 * base + 8]; w21 = inverse[16 * base + 9]; w22 = inverse[16 * base + 10]; w23 = inverse[16 * base + 11];
    w30 = inverse[16 * base + 12]; w31 = inverse[16 * base + 13]; w32 = inverse[16 * base + 14]; w33 = inverse[16 * base + 15];
    l0 = lambda[4 * base + 0]; l1 = lambda[4 * base + 1]; l2 = lambda[4 * base + 2]; l3 = lambda[4 * base + 3];
    b0 = beta[4 * base + 0]; b1 = beta[4 * base + 1]; b2 = beta[4 * base + 2]; b3 = beta[4 * base + 3];
    g0 = gamma[4 * base + 0]; g1 = gamma[4 * base + 1]; g2 = gamma[4 * base + 2]; g3 = gamma[4 * base + 3];
    d0 = step_decay[4 * base + 0]; d1 = step_decay[4 * base + 1]; d2 = step_decay[4 * base + 2]; d3 = step_decay[4 * base + 3];
    f0 = step_first[4 * base + 0]; f1 = step_first[4 * base + 1]; f2 = step_first[4 * base + 2]; f3 = step_first[4 * base + 3];
    s0 = step_second[4 * base + 0]; s1 = step_second[4 * base + 1]; s2 = step_second[4 * base + 2]; s3 = step_second[4 * base + 3];
  endtask

  // integrate exactly to a time, with the input linear over the step
  task advance(input real time_s);
    real step, u1, slope, z0, z1, z2, z3;
    real e0, e1, e2, e3, p0, p1, p2, p3, q0, q1, q2, q3;

    step = time_s - t_state;
    if (step <= 0.0) return;
    u1 = input_at(time_s);
    slope = u1 - u_state;

    if (step - sample_step_s < 1e-21 && sample_step_s - step < 1e-21) begin
      e0 = d0; e1 = d1; e2 = d2; e3 = d3;
      p0 = f0; p1 = f1; p2 = f2; p3 = f3;
      q0 = s0; q1 = s1; q2 = s2; q3 = s3;
    end else begin
      step_factors(l0, step, e0, p0, q0);
      step_factors(l1, step, e1, p1, q1);
      step_factors(l2, step, e2, p2, q2);
      step_factors(l3, step, e3, p3, q3);
    end

    z0 = w00 * eps + w01 * plate + w02 * output_node + w03 * integrated;
    z1 = w10 * eps + w11 * plate + w12 * output_node + w13 * integrated;
    z2 = w20 * eps + w21 * plate + w22 * output_node + w23 * integrated;
    z3 = w30 * eps + w31 * plate + w32 * output_node + w33 * integrated;
    z0 = e0 * z0 + (b0 * u_state + g0) * p0 + b0 * slope * q0;
    z1 = e1 * z1 + (b1 * u_state + g1) * p1 + b1 * slope * q1;
    z2 = e2 * z2 + (b2 * u_state + g2) * p2 + b2 * slope * q2;
    z3 = e3 * z3 + (b3 * u_state + g3) * p3 + b3 * slope * q3;
    eps = m00 * z0 + m01 * z1 + m02 * z2 + m03 * z3;
    plate = m10 * z0 + m11 * z1 + m12 * z2 + m13 * z3;
    output_node = m20 * z0 + m21 * z1 + m22 * z2 + m23 * z3;
    integrated = m30 * z0 + m31 * z1 + m32 * z2 + m33 * z3;

    // limit the integrator output
    if (output_node > v_out_max) output_node = v_out_max;
    if (output_node < -v_out_max) output_node = -v_out_max;
    if (integrated > v_out_max) integrated = v_out_max;
    if (integrated < -v_out_max) integrated = -v_out_max;
    if (r_e == 0.0) integrated = output_node;

    t_state = time_s;
    u_state = u1;
  endtask

  // schedule a phase event after a clock edge
  task schedule(input real time_s, input integer kind);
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
  task handle_event();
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
        plate = plate + bottom * c1 / (c1 + c_t);
        phi2_on = 1;
        select_configuration();
      end
      PHI2_FALL: begin
        phi2_on = 0;
        select_configuration();
      end
      default: $fatal(1, "modulator_model: unknown event %0d", kind);
    endcase
  endtask

  // phase events of each clock edge seen
  always @(posedge CLK) begin
    real edge_s;
    if (!loaded) $fatal(1, "modulator_model: CLK rose before the parameters were read");
    edge_s = $realtime * 1e-9;
    schedule(edge_s + t_clkq, CLKQ_EVENT);
    schedule(edge_s + t_clkq + t_decision, BIT_EVENT);
    schedule(edge_s + t_phi1_rise, PHI1_RISE);
    schedule(edge_s + t_phi2_rise, PHI2_RISE);
    schedule(edge_s + t_phi2_fall, PHI2_FALL);
  end

  // start from rest and step between samples and events
  initial begin
    integer seed;
    real wake_s;
    bit on_tick;

    BIT = 1'b0;
    load_parameters();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    if (random_state == 0) random_state = 64'h9E3779B97F4A7C15;
    eps = 0.0;
    plate = 0.0;
    output_node = 0.0;
    integrated = 0.0;
    phi2_on = 0;
    test_on = 0;
    decision = 0;
    t_state = 0.0;

    sample_step_s = SAMPLE_STEP * 1e-9;
    noise_sigma = noise_density / $sqrt(2.0 * sample_step_s);
    tick_before = 0.0;
    tick_after = sample_step_s;
    noise_before = noise_sigma * gaussian();
    noise_after = noise_sigma * gaussian();
    signal_before = 0.0;
    signal_after = 0.0;
    loaded = 1;

    // Take TRIM and TEST at the first sample step, after the bench has set them.
    #(SAMPLE_STEP);
    test_on = (TEST === 1'b1);
    apply_trim();
    signal_after = INP - INN;
    u_state = input_at(0.0);

    forever begin
      wake_s = tick_after;
      on_tick = 1;
      if (queue_count > 0 && queue_time[0] < wake_s) begin
        wake_s = queue_time[0];
        on_tick = 0;
      end
      if (wake_s * 1e9 > $realtime) #(wake_s * 1e9 - $realtime);

      advance(wake_s);
      while (queue_count > 0 && queue_time[0] <= wake_s) handle_event();

      if (on_tick) begin
        tick_before = tick_after;
        tick_after = tick_after + sample_step_s;
        noise_before = noise_after;
        noise_after = noise_sigma * gaussian();
        signal_before = signal_after;
        signal_after = INP - INN;
      end

      if (TRIM !== trim_built) apply_trim();
      if ((TEST === 1'b1) != test_on) begin
        test_on = (TEST === 1'b1);
        select_configuration();
        u_state = input_at(wake_s);
      end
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

`timescale 1ns/1ps

// Real-number model of the second-order single-bit modulator, in units of full scale (FS). The
// comparator decides on u + k1 x1 + k2 x2 at each falling CLK edge, DOUT holds the decision across
// the next rising edge, and both integrators take their charge in the phase after the decision.
// Each integrator has its OTA's finite gain, slewing, settling and swing, and the first adds the
// input-referred offset and noise, with every figure read from the file named by +params.
module dsm_model (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic dout,
    output real  x1,
    output real  x2
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam real FLICKER_LOW_HZ = 200.0;
  localparam real FLICKER_HIGH_HZ = 10.0e3;
  localparam int FLICKER_POLES = 9;

  string names[$];
  real values[$];
  logic loaded = 1'b0;

  real full_scale_v, clock_ns, settle_ns, temperature_c;
  real b1, c2, k1, k2;
  real ota1_gain, ota1_beta, ota1_loop_mhz, ota1_slew_v_us, ota1_swing_v, ota1_offset_mv;
  real ota2_gain, ota2_beta, ota2_loop_mhz, ota2_slew_v_us, ota2_swing_v;
  real comparator_offset_fs;
  real cs1_pf, cs2_pf, ota1_white_v2_hz, ota1_flicker_v2;
  real seed;

  // loop coefficients in FS
  real p1, g1, tau1_ns, slew1, swing1, input_offset;
  real p2, g2, tau2_ns, slew2, swing2;
  real sigma1, sigma2, flicker_sigma;
  real flicker_pole[FLICKER_POLES];
  real flicker_drive[FLICKER_POLES];
  real flicker_state[FLICKER_POLES];

  logic decision;
  int clipped1 = 0, clipped2 = 0;
  integer random_state;
  real spare;
  logic spare_ready = 1'b0;

  // parameter file: lines of 'name = number', # starts a comment
  function automatic logic is_number(string text);
    int i, digits, exponent_digits;
    byte c;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 1'b0;
    c = text[0];
    if (c == "+" || c == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  task automatic read_file(string path);
    int file, count, line_number;
    string line, key, equals, value, rest;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dsm_model: parameter file %s can't be opened", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      count = $sscanf(line, "%s %s %s %s", key, equals, value, rest);
      if (count <= 0 || key[0] == "#") continue;
      if (count < 3 || equals != "=" || (count == 4 && rest[0] != "#"))
        $fatal(1, "dsm_model: %s line %0d is not 'name = number': %s", path, line_number, line);
      if (!is_number(value))
        $fatal(1, "dsm_model: %s line %0d: %s = %s is not a number", path, line_number, key, value);
      foreach (names[i])
        if (names[i] == key) $fatal(1, "dsm_model: %s line %0d: %s given twice", path, line_number, key);
      names.push_back(key);
      values.push_back(value.atoreal());
    end
    $fclose(file);
  endtask

  function automatic real setting(string key, real low, real high);
    foreach (names[i])
      if (names[i] == key) begin
        if (values[i] < low || values[i] > high)
          $fatal(1, "dsm_model: %s = %g is outside %g to %g", key, values[i], low, high);
        return values[i];
      end
    $fatal(1, "dsm_model: parameter %s is missing", key);
    return 0.0;
  endfunction

  // Box-Muller on the simulator's own seeded generator; each pair of uniforms gives two draws
  function automatic real uniform();
    return (real'($unsigned($random(random_state))) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic real clip(real x, real limit);
    if (x > limit) return limit;
    if (x < -limit) return -limit;
    return x;
  endfunction

  // one charge transfer: slewing at the OTA's limit, then exponential settling
  function automatic real settle(real start, real target, real tau_ns, real slew, real time_ns);
    real step, direction, linear, slewing_ns;
    step = target - start;
    direction = step < 0.0 ? -1.0 : 1.0;
    linear = slew * tau_ns;
    if (step * direction <= linear) return target - step * $exp(-time_ns / tau_ns);
    slewing_ns = step * direction / slew - tau_ns;
    if (slewing_ns >= time_ns) return start + direction * slew * time_ns;
    return target - direction * linear * $exp(-(time_ns - slewing_ns) / tau_ns);
  endfunction

  // A bank of one-pole processes, two poles a decade from 10 Hz to 100 kHz, gives a 1/f
  // spectrum over the band. Each has the same variance, scaled so that the bank holds the
  // flicker power of .noise between 200 Hz and 10 kHz.
  task automatic flicker_setup();
    real clock_hz, corner_hz, in_band;
    clock_hz = 1.0e9 / clock_ns;
    in_band = 0.0;
    for (int i = 0; i < FLICKER_POLES; i++) begin
      corner_hz = 10.0 ** (1.0 + 0.5 * i);
      flicker_pole[i] = $exp(-2.0 * PI * corner_hz / clock_hz);
      in_band += 2.0 / PI * ($atan(FLICKER_HIGH_HZ / corner_hz) - $atan(FLICKER_LOW_HZ / corner_hz));
    end
    flicker_sigma = $sqrt(ota1_flicker_v2 / in_band) / full_scale_v;
    for (int i = 0; i < FLICKER_POLES; i++) begin
      flicker_drive[i] = $sqrt(1.0 - flicker_pole[i] ** 2) * flicker_sigma;
      flicker_state[i] = flicker_sigma * gaussian();
    end
  endtask

  function automatic real flicker();
    real sum;
    sum = 0.0;
    for (int i = 0; i < FLICKER_POLES; i++) begin
      flicker_state[i] = flicker_pole[i] * flicker_state[i] + flicker_drive[i] * gaussian();
      sum += flicker_state[i];
    end
    return sum;
  endfunction

  initial begin
    string path;
    real kelvin;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "dsm_model: no +params=FILE given");
    read_file(path);

    full_scale_v = setting("full_scale_v", 0.1, 2.0);
    clock_ns = setting("clock_ns", 10.0, 1.0e5);
    settle_ns = setting("settle_ns", 1.0, clock_ns / 2);
    temperature_c = setting("temperature_c", -60.0, 150.0);
    b1 = setting("b1", 0.01, 4.0);
    c2 = setting("c2", 0.01, 4.0);
    k1 = setting("k1", 0.1, 64.0);
    k2 = setting("k2", 0.1, 64.0);
    ota1_gain = setting("ota1_gain", 1.0, 1.0e9);
    ota1_beta = setting("ota1_beta", 0.01, 1.0);
    ota1_loop_mhz = setting("ota1_loop_mhz", 0.01, 1.0e4);
    ota1_slew_v_us = setting("ota1_slew_v_us", 0.01, 1.0e5);
    ota1_swing_v = setting("ota1_swing_v", 0.01, 4.0);
    ota1_offset_mv = setting("ota1_offset_mv", -500.0, 500.0);
    ota2_gain = setting("ota2_gain", 1.0, 1.0e9);
    ota2_beta = setting("ota2_beta", 0.01, 1.0);
    ota2_loop_mhz = setting("ota2_loop_mhz", 0.01, 1.0e4);
    ota2_slew_v_us = setting("ota2_slew_v_us", 0.01, 1.0e5);
    ota2_swing_v = setting("ota2_swing_v", 0.01, 4.0);
    comparator_offset_fs = setting("comparator_offset_fs", -10.0, 10.0);
    cs1_pf = setting("cs1_pf", 0.001, 1.0e3);
    cs2_pf = setting("cs2_pf", 0.001, 1.0e3);
    ota1_white_v2_hz = setting("ota1_white_v2_hz", 0.0, 1.0e-6);
    ota1_flicker_v2 = setting("ota1_flicker_v2", 0.0, 1.0e-3);
    seed = setting("seed", 1.0, 2.0e9);

    // finite gain of a parasitic-insensitive integrator: pole inside the unit circle and gain error
    p1 = (1.0 + (1.0 / ota1_beta - b1) / ota1_gain) / (1.0 + 1.0 / (ota1_gain * ota1_beta));
    g1 = b1 / (1.0 + 1.0 / (ota1_gain * ota1_beta));
    p2 = (1.0 + (1.0 / ota2_beta - c2) / ota2_gain) / (1.0 + 1.0 / (ota2_gain * ota2_beta));
    g2 = c2 / (1.0 + 1.0 / (ota2_gain * ota2_beta));

    // settling, in FS and ns
    tau1_ns = 1.0e3 / (2.0 * PI * ota1_loop_mhz);
    tau2_ns = 1.0e3 / (2.0 * PI * ota2_loop_mhz);
    slew1 = ota1_slew_v_us * 1.0e-3 / full_scale_v;
    slew2 = ota2_slew_v_us * 1.0e-3 / full_scale_v;
    swing1 = ota1_swing_v / full_scale_v;
    swing2 = ota2_swing_v / full_scale_v;
    input_offset = ota1_offset_mv * 1.0e-3 / full_scale_v;

    // Noise per sample, input-referred and differential. kT/C counts both phases on both
    // sides (4 kT/Cs), and the OTA's white noise is sampled through the bandwidth of its
    // closed loop in phase 2 (pi/2 times the loop crossing).
    kelvin = temperature_c + 273.15;
    sigma1 = $sqrt(4.0 * BOLTZMANN * kelvin / (cs1_pf * 1.0e-12)
                   + ota1_white_v2_hz * PI / 2.0 * ota1_loop_mhz * 1.0e6) / full_scale_v;
    sigma2 = $sqrt(4.0 * BOLTZMANN * kelvin / (cs2_pf * 1.0e-12)) / full_scale_v;
    random_state = integer'(seed);
    flicker_setup();

    x1 = 0.0;
    x2 = 0.0;
    dout = 1'b0;
    loaded = 1'b1;
  end

  // decision at the end of phase 1, then the charge transfer of phase 2
  always @(negedge clk) begin
    real v, e1, e2, x1_settled, x2_settled, x1_next, x2_next;
    decision = u + k1 * x1 + k2 * x2 + comparator_offset_fs >= 0.0;
    v = decision ? 1.0 : -1.0;

    // The SR latch holds the decision from a few ns after the falling edge, so DOUT is valid
    // across the next rising edge.
    dout <= decision;

    e1 = u + input_offset - v;
    e2 = x1;
    if (sigma1 > 0.0) e1 += sigma1 * gaussian();
    if (flicker_sigma > 0.0) e1 += flicker();
    if (sigma2 > 0.0) e2 += sigma2 * gaussian();
    if (rst) begin
      x1_next = 0.0;
      x2_next = 0.0;
    end else begin
      x1_settled = settle(x1, p1 * x1 + g1 * e1, tau1_ns, slew1, settle_ns);
      x2_settled = settle(x2, p2 * x2 + g2 * e2, tau2_ns, slew2, settle_ns);
      x1_next = clip(x1_settled, swing1);
      x2_next = clip(x2_settled, swing2);
      if (x1_next != x1_settled) clipped1++;
      if (x2_next != x2_settled) clipped2++;
    end
    x1 <= x1_next;
    x2 <= x2_next;
  end

endmodule

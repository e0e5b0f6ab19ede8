`timescale 1ns / 1ps

module julvane_channel #(
  parameter string PARAMS_ARG = "params",
  parameter real STEP_S = 1e-6
) (
  input real inp,
  input real inn,
  input real vdd,
  output real outp,
  output real outn,
  output logic rst
);

  localparam real STEP_NS = STEP_S * 1e9;
  localparam real PI = 3.14159265358979323846;

  // flicker bank, two first-order sections a decade from 10 mHz up
  localparam integer SECTIONS = 14;
  localparam real LOWEST_POLE_HZ = 0.01;
  localparam real POLES_PER_DECADE = 2.0;
  localparam real NOISE_HOLD_S = 16e-6;

  // parameters

  localparam integer COUNT = 35;

  real vdd_v, vocm_v;
  real cin_f, cf_f, cp_f, cgd_f;
  real a0, gm_s, cout_f, cload_f;
  real r_gate_ohm, r_electrode_ohm, c_electrode_f;
  real vout_min_v, vout_max_v;
  real vn_white_v, vn_flicker_v;
  real supply_low_v, trip_own_low_v, supply_high_v, trip_own_high_v, well_min_v, well_max_v;
  real v_poweron_v, t_poweron_s, t_hold_s;
  real v_window_high_v, v_window_low_v, t_cm_filter_s, t_arm_s;
  real v_restore_v, t_restore_s, v_rail_high_v, v_rail_low_v;
  integer seed;

  function automatic string param_name(input integer index);
    case (index)
      0: return "vdd_v";
      1: return "vocm_v";
      2: return "cin_f";
      3: return "cf_f";
      4: return "cp_f";
      5: return "cgd_f";
      6: return "a0";
      7: return "gm_s";
      8: return "cout_f";
      9: return "cload_f";
      10: return "r_gate_ohm";
      11: return "r_electrode_ohm";
      12: return "c_electrode_f";
      13: return "vout_min_v";
      14: return "vout_max_v";
      15: return "vn_white_v";
      16: return "vn_flicker_v";
      17: return "supply_low_v";
      18: return "trip_own_low_v";
      19: return "supply_high_v";
      20: return "trip_own_high_v";
      21: return "well_min_v";
      22: return "well_max_v";
      23: return "v_poweron_v";
      24: return "t_poweron_s";
      25: return "t_hold_s";
      26: return "v_window_high_v";
      27: return "v_window_low_v";
      28: return "t_cm_filter_s";
      29: return "t_arm_s";
      30: return "v_restore_v";
      31: return "t_restore_s";
      32: return "v_rail_high_v";
      33: return "v_rail_low_v";
      34: return "seed";
      default: return "";
    endcase
  endfunction

  real values [0:COUNT-1];
  bit seen [0:COUNT-1];

  task automatic read_params;
    string path, line, first, left, right, name, extra;
    integer file, position, index, number;
    real value;

    if (!$value$plusargs({PARAMS_ARG, "=%s"}, path))
      $fatal(1, "julvane_channel: no +%s=FILE given", PARAMS_ARG);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "julvane_channel: cannot open parameter file %s", path);

    for (index = 0; index < COUNT; index++) seen[index] = 0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if ($sscanf(line, "%s", first) < 1) continue;
      if (first[0] == "#") continue;

      position = -1;
      for (index = 0; index < line.len(); index++)
        if (position < 0 && line[index] == "=") position = index;
      if (position < 1)
        $fatal(1, "julvane_channel: %s line %0d is not name = value: %s", path, number, line);
      left = line.substr(0, position - 1);
      right = line.substr(position + 1, line.len() - 1);
      if ($sscanf(left, "%s %s", name, extra) != 1 || $sscanf(right, "%f %s", value, extra) != 1)
        $fatal(1, "julvane_channel: %s line %0d is not name = value: %s", path, number, line);
      if (value != value || value - value != 0.0)
        $fatal(1, "julvane_channel: %s line %0d has no finite value: %s", path, number, line);

      for (index = 0; index < COUNT && param_name(index) != name; index++);
      if (index == COUNT)
        $fatal(1, "julvane_channel: %s line %0d names no parameter: %s", path, number, name);
      if (seen[index])
        $fatal(1, "julvane_channel: %s line %0d repeats %s", path, number, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!seen[index])
        $fatal(1, "julvane_channel: %s has no %s", path, param_name(index));

    vdd_v = values[0];
    vocm_v = values[1];
    cin_f = values[2];
    cf_f = values[3];
    cp_f = values[4];
    cgd_f = values[5];
    a0 = values[6];
    gm_s = values[7];
    cout_f = values[8];
    cload_f = values[9];
    r_gate_ohm = values[10];
    r_electrode_ohm = values[11];
    c_electrode_f = values[12];
    vout_min_v = values[13];
    vout_max_v = values[14];
    vn_white_v = values[15];
    vn_flicker_v = values[16];
    supply_low_v = values[17];
    trip_own_low_v = values[18];
    supply_high_v = values[19];
    trip_own_high_v = values[20];
    well_min_v = values[21];
    well_max_v = values[22];
    v_poweron_v = values[23];
    t_poweron_s = values[24];
    t_hold_s = values[25];
    v_window_high_v = values[26];
    v_window_low_v = values[27];
    t_cm_filter_s = values[28];
    t_arm_s = values[29];
    v_restore_v = values[30];
    t_restore_s = values[31];
    v_rail_high_v = values[32];
    v_rail_low_v = values[33];
    if (values[34] != $rtoi(values[34]) || values[34] < 0 || values[34] > 2147483647.0)
      $fatal(1, "julvane_channel: %s: seed %g is not a non-negative 32-bit integer", path, values[34]);
    seed = $rtoi(values[34]);

    // ranges
    if (!(vdd_v > 0 && vout_min_v > 0 && vout_min_v < vocm_v && vocm_v < vout_max_v && vout_max_v < vdd_v))
      $fatal(1, "julvane_channel: %s: need 0 < vout_min_v < vocm_v < vout_max_v < vdd_v", path);
    if (!(cin_f > 0 && cf_f > 0 && cp_f >= 0 && cgd_f >= 0 && cout_f >= 0 && cload_f >= 0 && c_electrode_f >= 0))
      $fatal(1, "julvane_channel: %s: a capacitance is out of range", path);
    if (!(a0 > 1 && gm_s > 0 && r_gate_ohm > 0 && r_electrode_ohm > 0))
      $fatal(1, "julvane_channel: %s: a0, gm_s or a resistance is out of range", path);
    if (!(vn_white_v >= 0 && vn_flicker_v >= 0))
      $fatal(1, "julvane_channel: %s: a noise density is negative", path);
    if (!(supply_low_v > 0 && supply_high_v > supply_low_v && trip_own_low_v > 0 && trip_own_high_v > 0
          && well_min_v < well_max_v))
      $fatal(1, "julvane_channel: %s: need 0 < supply_low_v < supply_high_v, trip points above 0 and well_min_v < well_max_v", path);
    if (!(v_poweron_v > 0 && v_poweron_v < vdd_v))
      $fatal(1, "julvane_channel: %s: need 0 < v_poweron_v < vdd_v", path);
    if (!(t_poweron_s >= STEP_S && t_hold_s >= STEP_S && t_cm_filter_s >= STEP_S && t_arm_s >= STEP_S
          && t_restore_s >= STEP_S))
      $fatal(1, "julvane_channel: %s: a reset time is below one step", path);
    if (!(v_window_high_v > 0 && v_window_low_v > 0 && v_restore_v > 0 && v_rail_high_v > 0 && v_rail_low_v > 0
          && v_rail_high_v + v_rail_low_v < vdd_v))
      $fatal(1, "julvane_channel: %s: a reset threshold is out of range", path);
  endtask

  // derived

  real cfe, co, beta, well_rate, trip_slope;
  real half_step, g_electrode, g_gate, g_out;
  real a11, a22, a23, a33, m2;
  integer poweron_steps, hold_steps, cm_filter_steps, arm_steps, restore_steps;

  task derive;
    real load;

    cfe = cf_f + cgd_f;
    co = cout_f + cload_f;
    beta = cfe / (cin_f + cfe + cp_f);
    load = co + cfe * (1.0 - beta);

    // the well loop crosses over at a third of the closed-loop bandwidth gm (beta + 1/a0) / load
    well_rate = gm_s * (beta + 1.0 / a0) * (beta + 1.0 / a0) / (3.0 * load);

    // The well update is explicit and the output moves by 1/beta for each volt of trip point,
    // so a fast corner (ff_hot, gm near 270 uS) would overshoot within one step. The rate is
    // held to a fifth of a step's worth, which only slows the stand-in loop.
    if (well_rate * STEP_S / beta > 0.2)
      well_rate = 0.2 * beta / STEP_S;

    // fixed part of the step matrix, first row already eliminated
    half_step = 0.5 * STEP_S;
    g_electrode = 1.0 / r_electrode_ohm;
    g_gate = 1.0 / r_gate_ohm;
    g_out = gm_s / a0;
    a11 = c_electrode_f + cin_f + half_step * g_electrode;
    m2 = -cin_f / a11;
    a22 = cin_f + cfe + cp_f + half_step * g_gate - cin_f * cin_f / a11;
    a23 = -cfe - half_step * g_gate;
    a33 = co + cfe + half_step * (g_gate + g_out);

    // inverter's own trip point, wells on their rails, straight between the two supplies
    trip_slope = (trip_own_high_v - trip_own_low_v) / (supply_high_v - supply_low_v);

    poweron_steps = $rtoi(t_poweron_s / STEP_S + 0.5);
    hold_steps = $rtoi(t_hold_s / STEP_S + 0.5);
    cm_filter_steps = $rtoi(t_cm_filter_s / STEP_S + 0.5);
    arm_steps = $rtoi(t_arm_s / STEP_S + 0.5);
    restore_steps = $rtoi(t_restore_s / STEP_S + 0.5);
  endtask

  // supply

  real vocm_now, vmin_now, vmax_now, vdd_now, trip_own;
  logic supply_up;

  // the divider and the transfer curve's ends scale with the supply
  task follow_supply;
    real scale;

    vdd_now = vdd;
    scale = vdd / vdd_v;
    vocm_now = vocm_v * scale;
    vmin_now = vout_min_v * scale;
    vmax_now = vout_max_v * scale;
    trip_own = trip_own_low_v + trip_slope * (vdd - supply_low_v);
    supply_up = vdd >= v_poweron_v;
  endtask

  // inverter: F(gate) with slope -a0 at the trip point, where the output equals the gate, and tanh
  // towards each end of its range. The trip point is the inverter's own, moved by the wells.

  real well, trip, drive, drive_slope;

  task inverter(input real gate);
    real x, span, e, t;

    x = -a0 * (gate - trip);
    span = x >= 0 ? vmax_now - trip : trip - vmin_now;
    e = $exp(-2.0 * (x >= 0 ? x : -x) / span);
    t = (1.0 - e) / (1.0 + e);
    drive = trip + (x >= 0 ? span * t : -span * t);
    drive_slope = -a0 * (1.0 - t * t);
  endtask

  // one half is source, Re || Ce, pad, noise, Cin and gate, with Cfe and Rg from the gate to
  // the output, Cp and Co to ground, and the inverter's current (gm/a0) (F(gate) - out) into
  // the output. The trapezoidal rule with F linearised at the start of each step leaves a
  // tridiagonal system in (pad, gate, out).
  task advance_half(
    inout real pad, inout real gate, inout real out,
    input real source_old, input real source_new,
    input real noise_old, input real noise_new,
    input logic hold, input real held
  );
    real r1, r2, r3, a32, m3, d1, d2, d3;

    r1 = half_step * g_electrode * (source_old + source_new - 2.0 * pad)
       + c_electrode_f * (source_new - source_old) - cin_f * (noise_new - noise_old);

    // reset switch closed: gate and output held at the trip point
    if (hold) begin
      pad = pad + (r1 + cin_f * (held - gate)) / a11;
      gate = held;
      out = held;
    end else begin
      inverter(gate);
      a32 = -cfe - half_step * (g_gate + g_out * drive_slope);
      r2 = STEP_S * g_gate * (out - gate) + cin_f * (noise_new - noise_old) - m2 * r1;
      r3 = STEP_S * (g_out * (drive - out) - g_gate * (out - gate));
      m3 = a32 / a22;
      d3 = (r3 - m3 * r2) / (a33 - m3 * a23);
      d2 = (r2 - a23 * d3) / a22;
      d1 = (r1 + cin_f * d2) / a11;
      pad = pad + d1;
      gate = gate + d2;
      out = out + d3;

      // Cfe can push the output past the curve's range, where the device that is on
      // takes the charge, so the output stops at either end
      if (out > vmax_now) out = vmax_now;
      if (out < vmin_now) out = vmin_now;
    end
  endtask

  // noise

  real noise, white_sigma, section_sigma;
  real section_pole [0:SECTIONS-1];
  real section_gain [0:SECTIONS-1];
  real section_state [0:SECTIONS-1];
  integer noise_steps, noise_left;
  logic noisy;

  // unit variance from uniform draws; the filters behind them make the sums near Gaussian
  function real draw;
    return 1.7320508075688772 * $random(seed) / 2147483648.0;
  endfunction

  // the noise is drawn every 16 us or so and held, because a draw costs more than the rest of
  // a step, and the hold changes the density by less than 1e-4 up to 200 Hz. White draws of
  // variance vn^2/(2 hold) give density vn^2. Each flicker section carries variance
  // vf^2 ln(10)/per_decade, and the sum of the sections has density vf^2/f within 0.3% from
  // 1 to 200 Hz. The sections start in their stationary state.
  task start_noise;
    real interval;
    integer k;

    noisy = vn_white_v > 0 || vn_flicker_v > 0;
    noise_steps = $rtoi(NOISE_HOLD_S / STEP_S + 0.5);
    if (noise_steps < 1) noise_steps = 1;
    noise_left = 0;
    interval = noise_steps * STEP_S;
    white_sigma = vn_white_v / $sqrt(2.0 * interval);
    section_sigma = vn_flicker_v * $sqrt($ln(10.0) / POLES_PER_DECADE);
    for (k = 0; k < SECTIONS; k++) begin
      section_pole[k] = $exp(-2.0 * PI * LOWEST_POLE_HZ * $pow(10.0, k / POLES_PER_DECADE) * interval);
      section_gain[k] = section_sigma * $sqrt(1.0 - section_pole[k] * section_pole[k]);
      section_state[k] = noisy ? section_sigma * draw() : 0.0;
    end
    noise = 0.0;
  endtask

  task update_noise;
    integer k;

    if (noisy) begin
      if (noise_left == 0) begin
        noise_left = noise_steps;
        noise = white_sigma * draw();
        for (k = 0; k < SECTIONS; k++) begin
          section_state[k] = section_pole[k] * section_state[k] + section_gain[k] * draw();
          noise = noise + section_state[k];
        end
      end
      noise_left = noise_left - 1;
    end
  endtask

  // reset timer

  integer hold_left, restore_count, cm_count, inside_count;
  logic armed;

  task start_hold(input integer steps);
    hold_left = steps;
    restore_count = 0;
    cm_count = 0;
    inside_count = 0;
    armed = 0;
    rst = 1;
  endtask

  task run_timer;
    logic differential, near_rail, outside;
    real cm;

    if (!supply_up) begin
      start_hold(poweron_steps);
    end else if (hold_left > 0) begin
      hold_left = hold_left - 1;
      rst = hold_left > 0;
    end else begin
      cm = 0.5 * (outp + outn);
      differential = outp - outn > v_restore_v || outn - outp > v_restore_v;
      near_rail = outp < v_rail_low_v || outn < v_rail_low_v || outp > vdd_now - v_rail_high_v || outn > vdd_now - v_rail_high_v;
      outside = cm - vocm_now > v_window_high_v || vocm_now - cm > v_window_low_v;

      // fast restore, never locked out
      restore_count = differential || near_rail ? restore_count + 1 : 0;

      // the common-mode trigger arms once the common mode has been inside for t_arm_s since the release
      inside_count = outside ? 0 : inside_count + 1;
      if (inside_count >= arm_steps) armed = 1;
      cm_count = outside && armed ? cm_count + 1 : 0;

      if (restore_count >= restore_steps || cm_count >= cm_filter_steps)
        start_hold(hold_steps);
    end
  endtask

  // state

  real pad_a, gate_a, out_a;
  real pad_b, gate_b, out_b;
  real source_a, source_b, noise_a, noise_b;

  task step;
    real next_a, next_b, cm;

    follow_supply;
    update_noise;
    next_a = inp;
    next_b = inn;

    // During a hold each gate sits at its output, and the wells bring both to vocm as far as
    // they reach. Out of a hold they integrate the common mode's error at well_rate.
    if (rst) begin
      well = vocm_now - trip_own;
    end else begin
      cm = 0.5 * (outp + outn);
      well = well - STEP_S * well_rate * (cm - vocm_now);
    end
    if (well > well_max_v) well = well_max_v;
    if (well < well_min_v) well = well_min_v;
    trip = trip_own + well;
    if (trip > vmax_now) trip = vmax_now;
    if (trip < vmin_now) trip = vmin_now;

    // half a is driven from inp and gives outn; the noise is split over both pins
    advance_half(pad_a, gate_a, out_a, source_a, next_a, noise_a, 0.5 * noise, rst, trip);
    advance_half(pad_b, gate_b, out_b, source_b, next_b, noise_b, -0.5 * noise, rst, trip);
    source_a = next_a;
    source_b = next_b;
    noise_a = 0.5 * noise;
    noise_b = -0.5 * noise;

    outn = out_a;
    outp = out_b;

    run_timer;

    if (outp != outp || outn != outn || outp - outp != 0.0 || outn - outn != 0.0 || $isunknown(rst))
      $fatal(1, "julvane_channel: output is not a number or unknown at %0t (outp %g, outn %g, rst %b)",
        $time, outp, outn, rst);
  endtask

  initial begin
    rst = 1;
    read_params;
    derive;
    start_noise;
    follow_supply;

    well = 0.0;
    trip = trip_own;
    start_hold(poweron_steps);
    source_a = inp;
    source_b = inn;
    pad_a = inp;
    pad_b = inn;
    gate_a = vocm_now;
    gate_b = vocm_now;
    out_a = vocm_now;
    out_b = vocm_now;
    noise_a = 0.0;
    noise_b = 0.0;
    outn = out_a;
    outp = out_b;

    forever begin
      #(STEP_NS);
      step;
    end
  end

endmodule

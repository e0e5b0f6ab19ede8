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

  localparam integer COUNT = 23;

  real vdd_v, vocm_v;
  real cin_f, cf_f, cp_f, cgd_f;
  real a0, gm_s, cout_f, cload_f;
  real r_gate_ohm, r_electrode_ohm, c_electrode_f;
  real vout_min_v, vout_max_v;
  real vn_white_v, vn_flicker_v;
  real t_hold_s, t_restore_s, v_restore_v, v_rail_v, v_refire_v;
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
      17: return "t_hold_s";
      18: return "t_restore_s";
      19: return "v_restore_v";
      20: return "v_rail_v";
      21: return "v_refire_v";
      22: return "seed";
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
    t_hold_s = values[17];
    t_restore_s = values[18];
    v_restore_v = values[19];
    v_rail_v = values[20];
    v_refire_v = values[21];
    if (values[22] != $rtoi(values[22]) || values[22] < 0 || values[22] > 2147483647.0)
      $fatal(1, "julvane_channel: %s: seed %g is not a non-negative 32-bit integer", path, values[22]);
    seed = $rtoi(values[22]);

    // ranges
    if (!(vdd_v > 0 && vout_min_v > 0 && vout_min_v < vocm_v && vocm_v < vout_max_v && vout_max_v < vdd_v))
      $fatal(1, "julvane_channel: %s: need 0 < vout_min_v < vocm_v < vout_max_v < vdd_v", path);
    if (!(cin_f > 0 && cf_f > 0 && cp_f >= 0 && cgd_f >= 0 && cout_f >= 0 && cload_f >= 0 && c_electrode_f >= 0))
      $fatal(1, "julvane_channel: %s: a capacitance is out of range", path);
    if (!(a0 > 1 && gm_s > 0 && r_gate_ohm > 0 && r_electrode_ohm > 0))
      $fatal(1, "julvane_channel: %s: a0, gm_s or a resistance is out of range", path);
    if (!(vn_white_v >= 0 && vn_flicker_v >= 0))
      $fatal(1, "julvane_channel: %s: a noise density is negative", path);
    if (!(t_hold_s >= STEP_S && t_restore_s >= STEP_S && v_restore_v > 0 && v_rail_v > 0 && v_refire_v > 0))
      $fatal(1, "julvane_channel: %s: a reset time or threshold is out of range", path);
  endtask

  // derived

  real cfe, co, beta, well_rate;
  real half_step, g_electrode, g_gate, g_out;
  real a11, a22, a23, a33, m2;
  integer hold_steps, restore_steps;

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

    hold_steps = $rtoi(t_hold_s / STEP_S + 0.5);
    restore_steps = $rtoi(t_restore_s / STEP_S + 0.5);
  endtask

  // supply

  real vocm_now, vmin_now, vmax_now, vdd_now;
  logic supply_up;

  // the divider and the transfer curve scale with the supply; the timer starts at 90% of vdd_v
  task follow_supply;
    real scale;

    vdd_now = vdd;
    scale = vdd / vdd_v;
    vocm_now = vocm_v * scale;
    vmin_now = vout_min_v * scale;
    vmax_now = vout_max_v * scale;
    supply_up = vdd >= 0.9 * vdd_v;
  endtask

  // inverter: F(gate) with slope -a0 at the trip point, tanh towards each end of its range

  real well_shift, drive, drive_slope;

  task inverter(input real gate);
    real x, span, e, t;

    x = -a0 * (gate - (vocm_now - well_shift));
    span = x >= 0 ? vmax_now - vocm_now : vocm_now - vmin_now;
    e = $exp(-2.0 * (x >= 0 ? x : -x) / span);
    t = (1.0 - e) / (1.0 + e);
    drive = vocm_now + (x >= 0 ? span * t : -span * t);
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

    // reset switch closed: gate and output held at the common mode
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

  integer hold_left, overload_count, refire_count;
  logic lockout;

  task run_timer;
    logic overload, outside, fire_overload, fire_refire;
    real cm;

    if (!supply_up) begin
      hold_left = hold_steps;
      overload_count = 0;
      refire_count = 0;
      lockout = 0;
      rst = 1;
    end else if (hold_left > 0) begin
      hold_left = hold_left - 1;
      rst = hold_left > 0;
    end else begin
      cm = 0.5 * (outp + outn);
      overload = outp - outn > v_restore_v || outn - outp > v_restore_v
        || outp < v_rail_v || outn < v_rail_v
        || outp > vdd_now - v_rail_v || outn > vdd_now - v_rail_v;
      outside = cm - vocm_now > v_refire_v || vocm_now - cm > v_refire_v;
      if (!outside) lockout = 0;

      overload_count = overload ? overload_count + 1 : 0;
      refire_count = outside && !lockout ? refire_count + 1 : 0;
      fire_overload = overload_count >= restore_steps;
      fire_refire = refire_count >= restore_steps;

      if (fire_overload || fire_refire) begin
        if (fire_refire) lockout = 1;
        hold_left = hold_steps;
        overload_count = 0;
        refire_count = 0;
        rst = 1;
      end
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

    // half a is driven from inp and gives outn; the noise is split over both pins
    advance_half(pad_a, gate_a, out_a, source_a, next_a, noise_a, 0.5 * noise, rst, vocm_now);
    advance_half(pad_b, gate_b, out_b, source_b, next_b, noise_b, -0.5 * noise, rst, vocm_now);
    source_a = next_a;
    source_b = next_b;
    noise_a = 0.5 * noise;
    noise_b = -0.5 * noise;

    outn = out_a;
    outp = out_b;

    // wells: trip point kept within the supply
    if (rst) begin
      well_shift = 0.0;
    end else begin
      cm = 0.5 * (outp + outn);
      well_shift = well_shift + STEP_S * well_rate * (cm - vocm_now);
      if (well_shift > vocm_now) well_shift = vocm_now;
      if (well_shift < vocm_now - vdd_now) well_shift = vocm_now - vdd_now;
    end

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

    well_shift = 0.0;
    hold_left = hold_steps;
    overload_count = 0;
    refire_count = 0;
    lockout = 0;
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

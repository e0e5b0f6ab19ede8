`timescale 1ns / 1ps

module tb_channel;

  localparam real STEP_S = 1e-6;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real PI = 3.14159265358979323846;
  localparam integer TONES = 5;

  // main and trigger channels on +params, a third channel on +edge_params for the band edges

  real inp, inn, vdd, outp, outn;
  logic rst;
  real edge_inp, edge_inn, edge_vdd, edge_outp, edge_outn;
  logic edge_rst;
  real trigger_inp, trigger_inn, trigger_vdd, trigger_outp, trigger_outn;
  logic trigger_rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  julvane_channel #(.PARAMS_ARG("edge_params"), .STEP_S(STEP_S)) edge_channel (
    .inp(edge_inp), .inn(edge_inn), .vdd(edge_vdd), .outp(edge_outp), .outn(edge_outn), .rst(edge_rst)
  );

  julvane_channel #(.STEP_S(STEP_S)) trigger_channel (
    .inp(trigger_inp), .inn(trigger_inn), .vdd(trigger_vdd), .outp(trigger_outp), .outn(trigger_outn),
    .rst(trigger_rst)
  );

  // results

  integer passed = 0;
  integer failed = 0;

  task report(input logic ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // closed form of the model's equations, differential, (outp - outn)/(inp - inn)

  real cin, cfe, cp, co, a0, gm, r_gate, r_electrode, c_electrode;

  task load_params(input integer which);
    if (which == 0) begin
      cin = channel.cin_f;
      cfe = channel.cf_f + channel.cgd_f;
      cp = channel.cp_f;
      co = channel.cout_f + channel.cload_f;
      a0 = channel.a0;
      gm = channel.gm_s;
      r_gate = channel.r_gate_ohm;
      r_electrode = channel.r_electrode_ohm;
      c_electrode = channel.c_electrode_f;
    end else begin
      cin = edge_channel.cin_f;
      cfe = edge_channel.cf_f + edge_channel.cgd_f;
      cp = edge_channel.cp_f;
      co = edge_channel.cout_f + edge_channel.cload_f;
      a0 = edge_channel.a0;
      gm = edge_channel.gm_s;
      r_gate = edge_channel.r_gate_ohm;
      r_electrode = edge_channel.r_electrode_ohm;
      c_electrode = edge_channel.c_electrode_f;
    end
  endtask

  task cmul(input real ar, input real ai, input real br, input real bi, output real re, output real im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task cdiv(input real ar, input real ai, input real br, input real bi, output real re, output real im);
    real d;

    d = br * br + bi * bi;
    re = (ar * br + ai * bi) / d;
    im = (ai * br - ar * bi) / d;
  endtask

  // per half: out = K gate with K = (Yf - gm)/(Yo + Yf), pad = M gate with
  // M = (Yi + Yf + Yp - Yf K)/Yi, source Ye = ((Ye + Yi) M - Yi) gate;
  // each half inverts its own input, and outp comes from inn
  task closed_form(input real frequency, output real re, output real im);
    real w, ye_re, ye_im, yi_im, yf_re, yf_im, yp_im, yo_re, yo_im;
    real k_re, k_im, m_re, m_im, t_re, t_im, d_re, d_im, n_re, n_im;

    w = 2.0 * PI * frequency;
    ye_re = 1.0 / r_electrode;
    ye_im = w * c_electrode;
    yi_im = w * cin;
    yf_re = 1.0 / r_gate;
    yf_im = w * cfe;
    yp_im = w * cp;
    yo_re = gm / a0;
    yo_im = w * co;

    cdiv(yf_re - gm, yf_im, yo_re + yf_re, yo_im + yf_im, k_re, k_im);
    cmul(yf_re, yf_im, k_re, k_im, t_re, t_im);
    cdiv(yf_re - t_re, yi_im + yf_im + yp_im - t_im, 0.0, yi_im, m_re, m_im);
    cmul(ye_re, ye_im + yi_im, m_re, m_im, d_re, d_im);
    d_im = d_im - yi_im;
    cmul(k_re, k_im, ye_re, ye_im, n_re, n_im);
    cdiv(-n_re, -n_im, d_re, d_im, re, im);
  endtask

  task closed_magnitude(input real frequency, output real gain);
    real re, im;

    closed_form(frequency, re, im);
    gain = magnitude(re, im);
  endtask

  // peak on a log grid, then each -3 dB point by bisection
  real peak_hz, peak_gain;

  task closed_peak;
    real frequency, gain;
    integer index;

    peak_gain = 0.0;
    for (index = 0; index <= 1100; index++) begin
      frequency = $pow(10.0, -4.0 + index / 100.0);
      closed_magnitude(frequency, gain);
      if (gain > peak_gain) begin
        peak_gain = gain;
        peak_hz = frequency;
      end
    end
  endtask

  task closed_edge(input real in_band, input real out_of_band, output real crossing);
    real middle, gain;
    integer index;

    for (index = 0; index < 100; index++) begin
      middle = $sqrt(in_band * out_of_band);
      closed_magnitude(middle, gain);
      if (gain > peak_gain / $sqrt(2.0)) in_band = middle;
      else out_of_band = middle;
    end
    crossing = $sqrt(in_band * out_of_band);
  endtask

  // tones k spacing for k from first on, with spacing 1/(samples step), so that the window
  // holds whole periods of each and the correlations are exact. Sources are set half a step
  // ahead of the channel's step and outputs are read half a step after it.

  real gain_re [0:1][0:TONES-1];
  real gain_im [0:1][0:TONES-1];
  real sine [0:1][0:TONES-1];
  real cosine [0:1][0:TONES-1];
  real low_out [0:1];
  real high_out [0:1];
  logic tone_fired [0:1];

  task automatic set_source(input integer which, input real differential, input real common);
    if (which == 0) begin
      inp = common + 0.5 * differential;
      inn = common - 0.5 * differential;
    end else if (which == 1) begin
      edge_inp = common + 0.5 * differential;
      edge_inn = common - 0.5 * differential;
    end else begin
      trigger_inp = common + 0.5 * differential;
      trigger_inn = common - 0.5 * differential;
    end
  endtask

  task automatic tones(input integer which, input integer samples, input integer first,
                       input integer count, input integer settle, input real amplitude);
    real source, output_difference, phase;
    integer index, tone;

    for (tone = 0; tone < count; tone++) begin
      sine[which][tone] = 0.0;
      cosine[which][tone] = 0.0;
    end
    low_out[which] = 1.0;
    high_out[which] = 0.0;
    tone_fired[which] = 0;

    for (index = 1; index <= settle + samples; index++) begin
      source = 0.0;
      for (tone = 0; tone < count; tone++)
        source = source + amplitude * $sin(2.0 * PI * (first + tone) * index / samples);
      set_source(which, source, 0.0);
      #(STEP_NS);

      if (which == 0) begin
        output_difference = outp - outn;
        if (rst) tone_fired[which] = 1;
      end else begin
        output_difference = edge_outp - edge_outn;
        if (edge_rst) tone_fired[which] = 1;
      end

      if (index > settle) begin
        for (tone = 0; tone < count; tone++) begin
          phase = 2.0 * PI * (first + tone) * index / samples;
          sine[which][tone] = sine[which][tone] + output_difference * $sin(phase);
          cosine[which][tone] = cosine[which][tone] + output_difference * $cos(phase);
        end
        if (which == 0) begin
          if (outp < low_out[0]) low_out[0] = outp;
          if (outn < low_out[0]) low_out[0] = outn;
          if (outp > high_out[0]) high_out[0] = outp;
          if (outn > high_out[0]) high_out[0] = outn;
        end
      end
    end
    set_source(which, 0.0, 0.0);

    // gain as output phasor over input phasor, both against sin
    for (tone = 0; tone < count; tone++) begin
      gain_re[which][tone] = 2.0 * sine[which][tone] / samples / amplitude;
      gain_im[which][tone] = 2.0 * cosine[which][tone] / samples / amplitude;
    end
  endtask

  // -3 dB crossing among the measured tones, by interpolation of dB in log frequency
  task automatic edge_from_tones(input integer which, input real spacing, input integer first,
                                 input real reference, output real crossing, output logic found);
    real here, next, level;
    integer tone;

    level = db(reference / $sqrt(2.0));
    found = 0;
    crossing = 0.0;
    for (tone = 0; tone < TONES - 1; tone++) begin
      here = db(magnitude(gain_re[which][tone], gain_im[which][tone]));
      next = db(magnitude(gain_re[which][tone + 1], gain_im[which][tone + 1]));
      if (!found && (here - level) * (next - level) <= 0.0 && here != next) begin
        crossing = spacing * $exp($ln(first + tone) + (level - here) / (next - here)
          * ($ln(first + tone + 1.0) - $ln(first + tone)));
        found = 1;
      end
    end
  endtask

  // power-up, 100 us ramp; returns the time from the ramp's start at which the supply first
  // reached the power-on level
  task automatic power_up(input integer which, input real supply, input real level, output real crossing_s);
    real value;
    integer index;

    crossing_s = -1.0;
    for (index = 1; index <= 100; index++) begin
      value = supply * index / 100.0;
      if (which == 0) vdd = value;
      else if (which == 1) edge_vdd = value;
      else trigger_vdd = value;
      if (crossing_s < 0 && value >= level) crossing_s = index * STEP_S;
      #(STEP_NS);
    end
  endtask

  function automatic logic reset_of(input integer which);
    return which == 0 ? rst : which == 1 ? edge_rst : trigger_rst;
  endfunction

  task automatic wait_release(input integer which, input real limit_s);
    integer index;

    for (index = 0; reset_of(which) && index * STEP_S < limit_s; index++)
      #(STEP_NS);
  endtask

  // unknown or not a number on any output fails at once
  always @(outp or outn or rst or edge_outp or edge_outn or edge_rst or trigger_outp or trigger_outn or trigger_rst)
    if (outp != outp || outn != outn || edge_outp != edge_outp || edge_outn != edge_outn
        || trigger_outp != trigger_outp || trigger_outn != trigger_outn
        || $isunknown(rst) || $isunknown(edge_rst) || $isunknown(trigger_rst))
      $fatal(1, "tb_channel: output is not a number or unknown at %0t", $time);

  // main channel

  real mid_gain_re, mid_gain_im;
  logic main_done = 0;

  initial begin : main
    real gain, error_db, error_deg, cm;
    real fire_time, release_time, linear_time, reference, crossing, expected;
    logic linear, ok, was_reset;
    integer samples, index, fires;

    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_NS);

    // the runs on the model's deliberate breaks need the trigger channel alone
    if ($test$plusargs("triggers_only")) begin
      main_done = 1;
      disable main;
    end

    load_params(0);
    closed_form(40.0, mid_gain_re, mid_gain_im);

    power_up(0, channel.vdd_v, channel.v_poweron_v, crossing);
    wait_release(0, 2.0 * channel.t_poweron_s + 1e-3);
    expected = crossing + channel.t_poweron_s;
    report(!rst && $realtime * 1e-9 > expected - 2.0 * STEP_S && $realtime * 1e-9 < expected + 2.0 * STEP_S, "release",
      $sformatf("rst low %.3f ms after the 0.1 ms supply ramp began, expected %.3f ms from v_poweron_v %.3f V and t_poweron_s %.3f ms",
      $realtime * 1e-6, expected * 1e3, channel.v_poweron_v, channel.t_poweron_s * 1e3));

    // deliberate not-a-number input, run alone to show that the channel stops the run
    if ($test$plusargs("nan_input")) begin
      set_source(0, 0.0 / 0.0, 0.0);
      for (index = 1; index <= 10; index++) #(STEP_NS);
      $display("FAIL nan_input: the run went on past a not-a-number input");
      failed++;
    end

    // common mode at rest
    #(1000 * STEP_NS);
    cm = 0.5 * (outp + outn) - channel.vocm_v;
    report(cm < 0.5e-3 && cm > -0.5e-3, "common_mode_rest", $sformatf("%.3f mV from vocm_v", cm * 1e3));

    // 40 Hz, 4 mVpp, 4 periods after 2
    samples = $rtoi(4.0 / (40.0 * STEP_S) + 0.5);
    tones(0, samples, 4, 1, samples / 2, 2e-3);
    gain = magnitude(gain_re[0][0], gain_im[0][0]);
    error_db = db(gain) - db(magnitude(mid_gain_re, mid_gain_im));
    error_deg = ($atan2(gain_im[0][0], gain_re[0][0]) - $atan2(mid_gain_im, mid_gain_re)) * 180.0 / PI;
    report(!tone_fired[0] && error_db < 0.02 && error_db > -0.02 && error_deg < 0.2 && error_deg > -0.2,
      "gain_40hz", $sformatf("%.4f dB at %.3f deg, closed form %.4f dB at %.3f deg", db(gain),
      $atan2(gain_im[0][0], gain_re[0][0]) * 180.0 / PI, db(magnitude(mid_gain_re, mid_gain_im)),
      $atan2(mid_gain_im, mid_gain_re) * 180.0 / PI));
    cm = 0.5 * (outp + outn) - channel.vocm_v;
    report(cm < 0.5e-3 && cm > -0.5e-3, "common_mode_tone", $sformatf("%.3f mV from vocm_v after the tone", cm * 1e3));

    // common-mode electrode step of 20 mV, held by the wells
    fires = 0;
    for (index = 1; index <= 2000; index++) begin
      set_source(0, 0.0, index < 10 ? 2e-3 * index : 20e-3);
      #(STEP_NS);
      if (rst) fires++;
    end
    cm = 0.5 * (outp + outn) - channel.vocm_v;
    report(fires == 0 && cm < 1e-3 && cm > -1e-3, "common_mode_step",
      $sformatf("%.3f mV from vocm_v 2 ms after a 20 mV common-mode electrode step, rst high for %0d steps", cm * 1e3, fires));
    for (index = 1; index <= 2000; index++) begin
      set_source(0, 0.0, index < 10 ? 20e-3 - 2e-3 * index : 0.0);
      #(STEP_NS);
    end

    // clipping, 1 Vpp at 400 Hz: each output stays inside the transfer curve's range and reaches it
    samples = $rtoi(10.0 / (400.0 * STEP_S) + 0.5);
    tones(0, samples, 10, 1, samples / 5, 0.5);
    gain = magnitude(gain_re[0][0], gain_im[0][0]);
    reference = magnitude(mid_gain_re, mid_gain_im);
    ok = low_out[0] >= channel.vout_min_v && high_out[0] <= channel.vout_max_v
      && low_out[0] < channel.vout_min_v + 0.01 && high_out[0] > channel.vout_max_v - 0.01;
    report(ok, "clip_range", $sformatf("outputs from %.4f to %.4f V, range %.4f to %.4f V",
      low_out[0], high_out[0], channel.vout_min_v, channel.vout_max_v));
    if (tone_fired[0])
      report(0, "clip_gain", "rst fired during the tone");
    else
      report(gain < 0.25 * reference, "clip_gain", $sformatf("400 Hz gain %.3f against %.3f small-signal", gain, reference));
    for (index = 1; index <= 5000; index++) #(STEP_NS);

    // fast restore after a 300 mV differential electrode step with a 10 us edge
    fire_time = -1.0;
    release_time = -1.0;
    linear_time = -1.0;
    fires = 0;
    was_reset = 0;
    for (index = 1; index <= 20000; index++) begin
      set_source(0, index < 10 ? 0.03 * index : 0.3, 0.0);
      #(STEP_NS);
      if (rst && !was_reset) begin
        fires++;
        if (fires == 1) fire_time = index * STEP_S;
      end
      if (!rst && was_reset) release_time = index * STEP_S;
      was_reset = rst;
      linear = !rst && outp - outn < 0.05 && outn - outp < 0.05
        && outp > 0.1 && outn > 0.1 && outp < vdd - 0.1 && outn < vdd - 0.1;
      if (!linear) linear_time = -1.0;
      else if (linear_time < 0) linear_time = index * STEP_S;
    end
    report(fire_time >= channel.t_restore_s && fire_time < channel.t_restore_s + 0.2e-3, "restore_fire",
      $sformatf("fired %.3f ms after the step, t_restore_s %.3f ms", fire_time * 1e3, channel.t_restore_s * 1e3));
    report(fires == 1 && linear_time >= channel.t_restore_s + channel.t_hold_s
      && linear_time < channel.t_restore_s + channel.t_hold_s + 0.5e-3, "restore_linear",
      $sformatf("linear with rst low %.3f ms after the step (%0d fire, released at %.3f ms), expected %.3f to %.3f ms",
      linear_time * 1e3, fires, release_time * 1e3, (channel.t_restore_s + channel.t_hold_s) * 1e3,
      (channel.t_restore_s + channel.t_hold_s + 0.5e-3) * 1e3));

    main_done = 1;
  end

  // band edges on the second channel, run beside the main one. Its parameters must have no
  // noise and a high-pass corner above 10 Hz, since the typical corner is near 8 mHz, a 130 s period.
  // The tones are small, because the inverter's drive saturates within a few mV at its gate and
  // near the low-pass corner the gate carries a tenth of the output.

  logic edge_done = 0;
  real edge_peak, low_edge_hz, high_edge_hz;

  task automatic band_edge(input string name, input real edge_hz, input integer settle);
    real spacing, crossing;
    integer samples, first;
    logic found;

    samples = $rtoi(10.0 / (edge_hz * STEP_S) + 0.5);
    spacing = 1.0 / (samples * STEP_S);
    first = $rtoi(edge_hz / spacing + 0.5) - 2;
    tones(1, samples, first, TONES, settle, 0.1e-3);
    edge_from_tones(1, spacing, first, edge_peak, crossing, found);
    if (found)
      report(!tone_fired[1] && crossing / edge_hz < 1.03 && crossing / edge_hz > 0.97, name,
        $sformatf("%.4g Hz, closed form %.4g Hz, r_gate_ohm %g", crossing, edge_hz, edge_channel.r_gate_ohm));
    else
      report(0, name, $sformatf("no -3 dB crossing from %.4g to %.4g Hz, closed form %.4g Hz",
        first * spacing, (first + TONES - 1) * spacing, edge_hz));
  endtask

  initial begin : band
    real crossing;

    edge_inp = 0.0;
    edge_inn = 0.0;
    edge_vdd = 0.0;
    #(0.5 * STEP_NS);

    if ($test$plusargs("triggers_only")) begin
      edge_done = 1;
      disable band;
    end

    load_params(1);
    closed_peak;
    edge_peak = peak_gain;
    closed_edge(peak_hz, 1e-4, low_edge_hz);
    closed_edge(peak_hz, 1e7, high_edge_hz);

    // The edge channel runs at supply_low_v, below 90% of its vdd_v, so it also shows that the
    // power-on level is the measured one and not a share of the corner's supply.
    if (edge_channel.vn_white_v != 0 || edge_channel.vn_flicker_v != 0 || low_edge_hz < 10.0) begin
      report(0, "band_edges", $sformatf("edge parameters have noise or a corner of %g Hz", low_edge_hz));
    end else begin
      power_up(1, edge_channel.supply_low_v, edge_channel.v_poweron_v, crossing);
      wait_release(1, 2.0 * edge_channel.t_poweron_s + 1e-3);
      report(!edge_rst && edge_channel.supply_low_v < 0.9 * edge_channel.vdd_v, "release_low_supply",
        $sformatf("rst %0d at %.3f V with vdd_v %.3f V and v_poweron_v %.3f V", edge_rst,
        edge_channel.supply_low_v, edge_channel.vdd_v, edge_channel.v_poweron_v));
      band_edge("low_edge", low_edge_hz, 30000);
      band_edge("high_edge", high_edge_hz, 5000);
    end
    edge_done = 1;
  end

  // reset triggers on a channel of their own, each case from the state the last one left

  logic trigger_done = 0;

  // Moves the electrode sources to a new level with a 10 us edge and runs for duration_s from
  // the step. trigger_fires counts rising edges of rst and first_s is the time of the first. At that
  // fire, differential_s, rail_s and outside_s give how long each trigger's condition had held
  // without a break (-1 if it did not hold). Up to the first fire, or to the end, lowest_v and
  // highest_v hold the outputs' extremes and common_v the common mode's last error.
  real trigger_differential = 0.0;
  real trigger_common = 0.0;
  integer trigger_fires;
  real first_s, differential_s, rail_s, outside_s, lowest_v, highest_v, common_v;

  task automatic trigger_step(input real differential, input real common, input real duration_s);
    real from_differential, from_common, share, difference, error, now;
    real differential_from, rail_from, outside_from;
    logic was_reset, beyond, near, outside;
    integer index;

    from_differential = trigger_differential;
    from_common = trigger_common;
    trigger_differential = differential;
    trigger_common = common;
    trigger_fires = 0;
    first_s = -1.0;
    differential_s = -1.0;
    rail_s = -1.0;
    outside_s = -1.0;
    differential_from = -1.0;
    rail_from = -1.0;
    outside_from = -1.0;
    lowest_v = 1e3;
    highest_v = -1e3;
    was_reset = trigger_rst;
    for (index = 1; index * STEP_S <= duration_s + 0.5 * STEP_S; index++) begin
      share = index < 10 ? index / 10.0 : 1.0;
      set_source(2, from_differential + share * (differential - from_differential),
        from_common + share * (common - from_common));
      #(STEP_NS);
      now = index * STEP_S;
      if (trigger_rst && !was_reset) begin
        trigger_fires++;
        if (trigger_fires == 1) begin
          first_s = now;
          differential_s = differential_from < 0 ? -1.0 : now - differential_from;
          rail_s = rail_from < 0 ? -1.0 : now - rail_from;
          outside_s = outside_from < 0 ? -1.0 : now - outside_from;
        end
      end
      was_reset = trigger_rst;

      if (trigger_fires == 0 && !trigger_rst) begin
        difference = trigger_outp - trigger_outn;
        error = 0.5 * (trigger_outp + trigger_outn) - trigger_channel.vocm_now;
        beyond = difference > trigger_channel.v_restore_v || -difference > trigger_channel.v_restore_v;
        near = trigger_outp < trigger_channel.v_rail_low_v || trigger_outn < trigger_channel.v_rail_low_v
          || trigger_outp > trigger_vdd - trigger_channel.v_rail_high_v
          || trigger_outn > trigger_vdd - trigger_channel.v_rail_high_v;
        outside = error > trigger_channel.v_window_high_v || -error > trigger_channel.v_window_low_v;
        if (!beyond) differential_from = -1.0;
        else if (differential_from < 0) differential_from = now;
        if (!near) rail_from = -1.0;
        else if (rail_from < 0) rail_from = now;
        if (!outside) outside_from = -1.0;
        else if (outside_from < 0) outside_from = now;
        if (trigger_outp < lowest_v) lowest_v = trigger_outp;
        if (trigger_outn < lowest_v) lowest_v = trigger_outn;
        if (trigger_outp > highest_v) highest_v = trigger_outp;
        if (trigger_outn > highest_v) highest_v = trigger_outn;
        common_v = error;
      end
    end
  endtask

  // rst low, then t_arm_s and a margin with the common mode inside
  task automatic trigger_settle;
    wait_release(2, 10.0 * trigger_channel.t_hold_s);
    trigger_step(trigger_differential, trigger_common, trigger_channel.t_arm_s + 1e-3);
  endtask

  // one fire, after its condition had held for its filter time within a step or two
  function automatic logic fired_after(input real held_s, input real filter_s);
    return trigger_fires == 1 && held_s > filter_s - 2.5 * STEP_S && held_s < filter_s + 2.5 * STEP_S;
  endfunction

  initial begin : triggers
    real crossing, restore_s, filter_s, hold_s, rail_low, rail_high, cm_step;

    trigger_inp = 0.0;
    trigger_inn = 0.0;
    trigger_vdd = 0.0;
    #(0.5 * STEP_NS);

    power_up(2, trigger_channel.vdd_v, trigger_channel.v_poweron_v, crossing);
    trigger_settle;
    restore_s = trigger_channel.t_restore_s;
    filter_s = trigger_channel.t_cm_filter_s;
    hold_s = trigger_channel.t_hold_s;
    rail_low = trigger_channel.v_rail_low_v;
    rail_high = trigger_channel.vdd_v - trigger_channel.v_rail_high_v;

    // differential overload of about 200 mV with both outputs clear of the rails and the
    // common mode inside the window
    trigger_step(0.021, 0.0, restore_s + hold_s + 0.5e-3);
    report(fired_after(differential_s, restore_s) && rail_s < 0 && outside_s < 0, "overload_fire",
      $sformatf("%0d fire after %.3f ms beyond v_restore_v, t_restore_s %.3f ms; outputs %.3f to %.3f V, rails at %.3f and %.3f V",
      trigger_fires, differential_s * 1e3, restore_s * 1e3, lowest_v, highest_v, rail_low, rail_high));

    // A common-mode step of 0.2 V, far beyond the wells' reach, puts both outputs on a rail
    // with no differential output. Each must fire the restore after t_restore_s, long before
    // the common-mode filter.
    trigger_step(0.021, 0.2, restore_s + hold_s + 0.5e-3);
    report(fired_after(rail_s, restore_s) && differential_s < 0 && lowest_v < rail_low, "rail_low_fire",
      $sformatf("%0d fire after %.3f ms near a rail, t_restore_s %.3f ms; lowest output %.3f V, rail at %.3f V",
      trigger_fires, rail_s * 1e3, restore_s * 1e3, lowest_v, rail_low));
    trigger_step(0.021, 0.0, restore_s + hold_s + 0.5e-3);
    report(fired_after(rail_s, restore_s) && differential_s < 0 && highest_v > rail_high, "rail_high_fire",
      $sformatf("%0d fire after %.3f ms near a rail, t_restore_s %.3f ms; highest output %.3f V, rail at %.3f V",
      trigger_fires, rail_s * 1e3, restore_s * 1e3, highest_v, rail_high));

    // A common-mode step of 40 mV needs about 35 mV of trip point, a little more than the
    // wells reach, so the common mode stays outside the window with the outputs clear of the
    // rails. The trigger is armed and must fire once after t_cm_filter_s.
    cm_step = 0.04;
    trigger_settle;
    trigger_step(0.021, cm_step, filter_s + hold_s + 0.5e-3);
    report(fired_after(outside_s, filter_s) && rail_s < 0 && differential_s < 0, "cm_fire",
      $sformatf("%0d fire after %.3f ms outside the window, t_cm_filter_s %.3f ms; common mode %.2f mV from vocm before it",
      trigger_fires, outside_s * 1e3, filter_s * 1e3, common_v * 1e3));

    // the same step again straight after the release, before the trigger has re-armed
    trigger_step(0.021, 2.0 * cm_step, filter_s + 5e-3);
    report(trigger_fires == 0 && common_v < -trigger_channel.v_window_low_v, "lockout",
      $sformatf("%0d fires in %.1f ms with the common mode %.2f mV from vocm, window %.2f mV below",
      trigger_fires, (filter_s + 5e-3) * 1e3, common_v * 1e3, trigger_channel.v_window_low_v * 1e3));

    // back inside for t_arm_s, after which the same step trigger_fires again; the way back can
    // reach a rail while the wells return, so any restore it trigger_fires is let run out first
    trigger_step(0.021, cm_step, restore_s + hold_s + 1e-3);
    trigger_settle;
    trigger_step(0.021, 2.0 * cm_step, filter_s + hold_s + 0.5e-3);
    report(fired_after(outside_s, filter_s) && rail_s < 0, "cm_rearmed",
      $sformatf("%0d fire after %.3f ms outside the window, t_cm_filter_s %.3f ms", trigger_fires, outside_s * 1e3, filter_s * 1e3));

    trigger_done = 1;
  end

  initial begin
    wait (main_done && edge_done && trigger_done);
    if (failed > 0)
      $fatal(1, "tb_channel: %0d of %0d checks failed", failed, failed + passed);
    $display("tb_channel: all %0d checks passed", passed);
    $finish(0);
  end

endmodule

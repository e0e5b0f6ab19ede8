`timescale 1ns / 1ps

module tb_channel;

  localparam real STEP_S = 1e-6;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real PI = 3.14159265358979323846;
  localparam integer TONES = 5;

  // main channel on +params, second channel on +edge_params for the band edges

  real inp, inn, vdd, outp, outn;
  logic rst;
  real edge_inp, edge_inn, edge_vdd, edge_outp, edge_outn;
  logic edge_rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  julvane_channel #(.PARAMS_ARG("edge_params"), .STEP_S(STEP_S)) edge_channel (
    .inp(edge_inp), .inn(edge_inn), .vdd(edge_vdd), .outp(edge_outp), .outn(edge_outn), .rst(edge_rst)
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
    end else begin
      edge_inp = common + 0.5 * differential;
      edge_inn = common - 0.5 * differential;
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

  // power-up
  task automatic power_up(input integer which, input real supply);
    integer index;

    for (index = 1; index <= 100; index++) begin
      if (which == 0) vdd = supply * index / 100.0;
      else edge_vdd = supply * index / 100.0;
      #(STEP_NS);
    end
  endtask

  task automatic wait_release(input integer which, input real limit_s);
    integer index;

    for (index = 0; (which == 0 ? rst : edge_rst) && index * STEP_S < limit_s; index++)
      #(STEP_NS);
  endtask

  // unknown or not a number on any output fails at once
  always @(outp or outn or rst or edge_outp or edge_outn or edge_rst)
    if (outp != outp || outn != outn || edge_outp != edge_outp || edge_outn != edge_outn
        || $isunknown(rst) || $isunknown(edge_rst))
      $fatal(1, "tb_channel: output is not a number or unknown at %0t", $time);

  // main channel

  real mid_gain_re, mid_gain_im;
  logic main_done = 0;

  initial begin : main
    real gain, error_db, error_deg, cm;
    real fire_time, release_time, linear_time, reference;
    logic linear, ok, was_reset;
    integer samples, index, fires;

    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_NS);

    load_params(0);
    closed_form(40.0, mid_gain_re, mid_gain_im);

    power_up(0, channel.vdd_v);
    wait_release(0, 10.0 * channel.t_hold_s);
    report(!rst && $realtime * 1e-9 > channel.t_hold_s && $realtime * 1e-9 < channel.t_hold_s + 0.2e-3, "release",
      $sformatf("rst low %.3f ms after the 0.1 ms supply ramp began, t_hold_s %.3f ms",
      $realtime * 1e-6, channel.t_hold_s * 1e3));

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
    edge_inp = 0.0;
    edge_inn = 0.0;
    edge_vdd = 0.0;
    #(0.5 * STEP_NS);

    load_params(1);
    closed_peak;
    edge_peak = peak_gain;
    closed_edge(peak_hz, 1e-4, low_edge_hz);
    closed_edge(peak_hz, 1e7, high_edge_hz);

    if (edge_channel.vn_white_v != 0 || edge_channel.vn_flicker_v != 0 || low_edge_hz < 10.0) begin
      report(0, "band_edges", $sformatf("edge parameters have noise or a corner of %g Hz", low_edge_hz));
    end else begin
      power_up(1, edge_channel.vdd_v);
      wait_release(1, 10.0 * edge_channel.t_hold_s);
      band_edge("low_edge", low_edge_hz, 30000);
      band_edge("high_edge", high_edge_hz, 5000);
    end
    edge_done = 1;
  end

  initial begin
    wait (main_done && edge_done);
    if (failed > 0)
      $fatal(1, "tb_channel: %0d of %0d checks failed", failed, failed + passed);
    $display("tb_channel: all %0d checks passed", passed);
    $finish(0);
  end

endmodule

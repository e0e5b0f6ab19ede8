`timescale 1ns / 1ps

module gain_probe;

  localparam real STEP_S = 1e-6;
  localparam real FREQUENCY_HZ = 40.0;
  localparam real AMPLITUDE_V = 1e-3;
  localparam integer SETTLE_PERIODS = 2;
  localparam integer PERIODS = 4;
  localparam real PI = 3.14159265358979323846;

  real inp, inn, vdd, outp, outn;
  logic rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  real start, phase, sine, cosine, gain;
  integer samples, settle, window, index;

  // Sources are set half a step ahead of the channel's step and outputs read half a
  // step after it, so neither races the channel.
  initial begin
    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_S * 1e9);

    // the gain is read with no noise, so that it has no noise floor
    if (channel.vn_white_v != 0 || channel.vn_flicker_v != 0)
      $fatal(1, "gain_probe: the parameters carry noise (vn_white_v %g, vn_flicker_v %g)",
        channel.vn_white_v, channel.vn_flicker_v);

    // supply ramp of 100 us
    for (index = 1; index <= 100; index++) begin
      vdd = channel.vdd_v * index / 100.0;
      #(STEP_S * 1e9);
    end
    for (index = 0; rst && index * STEP_S < 2.0 * channel.t_poweron_s + 1e-3; index++)
      #(STEP_S * 1e9);
    if (rst)
      $fatal(1, "gain_probe: rst still high %g s after the supply ramp", 2.0 * channel.t_poweron_s + 1e-3);

    samples = $rtoi(1.0 / (FREQUENCY_HZ * STEP_S) + 0.5);
    settle = SETTLE_PERIODS * samples;
    window = PERIODS * samples;
    sine = 0.0;
    cosine = 0.0;
    for (index = 1; index <= settle + window; index++) begin
      phase = 2.0 * PI * index / samples;
      inp = 0.5 * AMPLITUDE_V * $sin(phase);
      inn = -inp;
      #(STEP_S * 1e9);
      if (rst)
        $fatal(1, "gain_probe: reset fired during the tone");
      if (index > settle) begin
        sine = sine + (outp - outn) * $sin(phase);
        cosine = cosine + (outp - outn) * $cos(phase);
      end
    end

    gain = 2.0 * $sqrt(sine * sine + cosine * cosine) / window / AMPLITUDE_V;
    $display("model_gain_db = %.4f", 20.0 * $log10(gain));
    $finish(0);
  end

endmodule

`timescale 1ns / 1ps

module thd_top;

  localparam real STEP_S = 1e-6;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real FREQUENCY_HZ = 40.0;
  localparam integer SETTLE_PERIODS = 2;
  localparam integer PERIODS = 4;
  localparam integer DECIMATION = 10;
  localparam real PI = 3.14159265358979323846;

  real inp, inn, vdd, outp, outn;
  logic rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  real mvpp, source, start;
  string path;
  integer file, samples, index;

  // sources half a step ahead of the channel, outputs read half a step after it
  initial begin
    if (!$value$plusargs("mvpp=%f", mvpp) || !(mvpp > 0))
      $fatal(1, "thd_top: no +mvpp=AMPLITUDE in mV peak to peak");
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "thd_top: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "thd_top: cannot write %s", path);

    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_NS);

    // supply ramp of 100 us, then the hold
    for (index = 1; index <= 100; index++) begin
      vdd = channel.vdd_v * index / 100.0;
      #(STEP_NS);
    end
    for (index = 0; rst && index * STEP_S < 2.0 * channel.t_poweron_s + 1e-3; index++)
      #(STEP_NS);
    if (rst)
      $fatal(1, "thd_top: rst still high after the supply ramp");

    // differential tone from the release on, recorded over whole periods once settled
    samples = $rtoi(1.0 / (FREQUENCY_HZ * STEP_S) + 0.5);
    start = $realtime * 1e-9;
    $fdisplay(file, "time vin vout");
    for (index = 1; index <= (SETTLE_PERIODS + PERIODS) * samples; index++) begin
      source = 0.5e-3 * mvpp * $sin(2.0 * PI * index / samples);
      inp = 0.5 * source;
      inn = -0.5 * source;
      #(STEP_NS);
      if (rst)
        $fatal(1, "thd_top: reset fired during the tone at %g mVpp", mvpp);
      if (index >= SETTLE_PERIODS * samples && index % DECIMATION == 0)
        $fdisplay(file, "%.9e %.9e %.9e", index * STEP_S, source, outp - outn);
    end

    $fclose(file);
    $finish(0);
  end

endmodule

`timescale 1ns / 1ps

module restore_top;

  localparam real STEP_S = 1e-6;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real IDLE_S = 20e-3;
  localparam real AFTER_S = 40e-3;
  localparam real STEP_V = 0.3;
  localparam integer EDGE_STEPS = 10;
  localparam integer DECIMATION = 10;

  real inp, inn, vdd, outp, outn;
  logic rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  real source, step_time;
  string path;
  integer file, index;

  task sample;
    if (index % DECIMATION == 0)
      $fdisplay(file, "%.9e %.9e %.9e %.9e %0d", $realtime * 1e-9 - 0.5 * STEP_S, outp, outn, vdd, rst);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "restore_top: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "restore_top: cannot write %s", path);
    $fdisplay(file, "time outp outn supply rst");

    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_NS);

    // supply ramp of 100 us, the hold, and an idle time
    for (index = 1; index <= 100; index++) begin
      vdd = channel.vdd_v * index / 100.0;
      #(STEP_NS);
      sample;
    end
    for (index = 0; rst && index * STEP_S < 2.0 * channel.t_poweron_s + 1e-3; index++) begin
      #(STEP_NS);
      sample;
    end
    if (rst)
      $fatal(1, "restore_top: rst still high after the supply ramp");
    for (index = 0; index * STEP_S < IDLE_S; index++) begin
      #(STEP_NS);
      sample;
    end

    // electrode step with a 10 us edge, then the restore
    step_time = $realtime * 1e-9 + 0.5 * STEP_S;
    for (index = 1; index * STEP_S <= AFTER_S; index++) begin
      source = index < EDGE_STEPS ? STEP_V * index / EDGE_STEPS : STEP_V;
      inp = 0.5 * source;
      inn = -0.5 * source;
      #(STEP_NS);
      sample;
    end

    $fclose(file);
    $display("step_s = %.9e", step_time);
    $finish(0);
  end

endmodule

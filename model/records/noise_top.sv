`timescale 1ns / 1ps

module noise_top;

  // a 10 us step keeps the 10 s record to about a million steps; it is exact in band
  localparam real STEP_S = 10e-6;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam real SETTLE_S = 0.1;
  localparam real RECORD_S = 10.0;
  localparam integer BLOCK = 25;

  real inp, inn, vdd, outp, outn;
  logic rst;

  julvane_channel #(.STEP_S(STEP_S)) channel (
    .inp(inp), .inn(inn), .vdd(vdd), .outp(outp), .outn(outn), .rst(rst)
  );

  real sum;
  string path;
  integer file, blocks, block, index;

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "noise_top: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "noise_top: cannot write %s", path);

    inp = 0.0;
    inn = 0.0;
    vdd = 0.0;
    #(0.5 * STEP_NS);

    // supply ramp of 100 us, then the hold and a settling time
    for (index = 1; index <= 10; index++) begin
      vdd = channel.vdd_v * index / 10.0;
      #(STEP_NS);
    end
    for (index = 0; rst && index * STEP_S < 2.0 * channel.t_poweron_s + 1e-3; index++)
      #(STEP_NS);
    if (rst)
      $fatal(1, "noise_top: rst still high after the supply ramp");
    for (index = 0; index * STEP_S < SETTLE_S; index++)
      #(STEP_NS);

    // block averages of the differential output, 4 kHz; the average rejects the images
    // of the draw rate and of the sample rate by the channel's low-pass and its own nulls
    blocks = $rtoi(RECORD_S / (BLOCK * STEP_S) + 0.5);
    $fdisplay(file, "time vout");
    for (block = 0; block < blocks; block++) begin
      sum = 0.0;
      for (index = 0; index < BLOCK; index++) begin
        #(STEP_NS);
        if (rst)
          $fatal(1, "noise_top: reset fired during the record");
        sum = sum + outp - outn;
      end
      $fdisplay(file, "%.9e %.9e", (block + 0.5) * BLOCK * STEP_S, sum / BLOCK);
    end

    $fclose(file);
    $finish(0);
  end

endmodule

// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector because vlnggen reorders separate ports.
module sequencer_cosim (
  input  wire [5:0]  inputs,
  output wire [31:0] outputs
);

  sequencer core (
    .clk    (inputs[0]),
    .pd     (inputs[1]),
    .start  (inputs[2]),
    .a      (inputs[3]),
    .b      (inputs[4]),
    .ready  (inputs[5]),
    .sin    (outputs[0]),
    .sinx   (outputs[1]),
    .stop1  (outputs[2]),
    .tr1    (outputs[3]),
    .sref1  (outputs[4]),
    .srefx1 (outputs[5]),
    .rst1   (outputs[6]),
    .smp2   (outputs[7]),
    .stop2  (outputs[8]),
    .tr2    (outputs[9]),
    .sref2  (outputs[10]),
    .srefx2 (outputs[11]),
    .rst2   (outputs[12]),
    .keep   (outputs[13]),
    .swap   (outputs[14]),
    .cms    (outputs[15]),
    .cmt    (outputs[16]),
    .strobe (outputs[17]),
    .code   (outputs[30:18]),
    .done   (outputs[31])
  );

endmodule

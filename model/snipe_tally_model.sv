// snipe-tally analog real-number model
`timescale 1ns / 1ps

module snipe_tally_model #(
  parameter real VR = 0.4,
  parameter real ALPHA1 = 0.5,
  parameter real ALPHA2 = 0.5,
  parameter real GAIN1 = 1e12,
  parameter real GAIN2 = 1e12,
  parameter real OFFSET1 = 0.0,
  parameter real OFFSET2 = 0.0,
  parameter real OFFSET_A = 0.0,
  parameter real OFFSET_B = 0.0,
  parameter real UNITY1 = 1e15,
  parameter real UNITY2 = 1e15,
  parameter real TRANSFER = 117e-9
) (
  input  real  vin,
  input  logic sin,
  input  logic sinx,
  input  logic sref1,
  input  logic srefx1,
  input  logic tr1,
  input  logic rst1,
  input  logic smp2,
  input  logic sref2,
  input  logic srefx2,
  input  logic tr2,
  input  logic rst2,
  input  logic swap,
  input  logic strobe,
  output logic a,
  output logic b
);

  localparam real PI = 3.14159265358979;

  // Share of each step still missing at the end of a transfer, from first-order settling
  localparam real SHORTFALL1 = $exp(-2.0 * PI * UNITY1 * TRANSFER);
  localparam real SHORTFALL2 = $exp(-2.0 * PI * UNITY2 * TRANSFER);

  // Differential voltages: integrator outputs and the charge each Cs holds
  real v1, v2, sample1, sample2;

  // Output after a charge transfer from Cs into Ci
  // Charge at the summing node is conserved, with the summing node at offset - v / gain.
  function automatic real transfer(input real v, input real sample, input real alpha, input real gain,
                                   input real offset, input real shortfall);
    real settled;
    settled = (alpha * (sample + offset) + v * (1.0 + 1.0 / gain)) / (1.0 + (1.0 + alpha) / gain);
    return settled - shortfall * (settled - v);
  endfunction

  // Output after a reset releases, with no differential charge left on Ci
  function automatic real rest(input real gain, input real offset);
    return offset / (1.0 + 1.0 / gain);
  endfunction

  // Output after Ci moves to the other side with its charge
  function automatic real exchange(input real v, input real gain, input real offset);
    return -v + 2.0 * offset / (1.0 + 1.0 / gain);
  endfunction

  // Reject parameters that no block simulation can give
  initial begin
    if (!(VR > 0.0) || !(ALPHA1 > 0.0) || !(ALPHA2 > 0.0))
      $fatal(1, "snipe_tally_model: reference and capacitor ratios must be positive");
    if (!(GAIN1 > 1.0) || !(GAIN2 > 1.0))
      $fatal(1, "snipe_tally_model: OTA gains must exceed 1");
    if (!(UNITY1 > 0.0) || !(UNITY2 > 0.0) || !(TRANSFER > 0.0))
      $fatal(1, "snipe_tally_model: unity-gain frequencies and the transfer time must be positive");
    if (!(OFFSET1 == OFFSET1) || !(OFFSET2 == OFFSET2) || !(OFFSET_A == OFFSET_A) || !(OFFSET_B == OFFSET_B))
      $fatal(1, "snipe_tally_model: an offset is not a number");
    v1 = rest(GAIN1, OFFSET1);
    v2 = rest(GAIN2, OFFSET2);
    sample1 = 0.0;
    sample2 = 0.0;
  end

  // First integrator
  // The phase lines never overlap, so the line that is high names the event.
  always @(posedge rst1, posedge sin, posedge sinx, posedge sref1, posedge srefx1, posedge tr1) begin
    if (rst1) v1 = rest(GAIN1, OFFSET1);
    if (sin) sample1 = vin;
    else if (sinx) sample1 = -vin;
    else if (sref1) sample1 = VR;
    else if (srefx1) sample1 = -VR;
    else if (tr1) v1 = transfer(v1, sample1, ALPHA1, GAIN1, OFFSET1, SHORTFALL1);
  end

  // Second integrator
  // swap stays high through the second half, so it is tested last and acts only on its own edge.
  always @(posedge rst2, posedge smp2, posedge sref2, posedge srefx2, posedge tr2, posedge swap) begin
    if (rst2) v2 = rest(GAIN2, OFFSET2);
    else if (smp2) sample2 = v1;
    else if (sref2) sample2 = VR;
    else if (srefx2) sample2 = -VR;
    else if (tr2) v2 = transfer(v2, sample2, ALPHA2, GAIN2, OFFSET2, SHORTFALL2);
    else if (swap) v2 = exchange(v2, GAIN2, OFFSET2);
  end

  // Comparators
  always @(posedge strobe) begin
    a = v1 > OFFSET_A;
    b = v2 > OFFSET_B;
  end

endmodule

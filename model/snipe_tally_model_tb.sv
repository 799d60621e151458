// snipe-tally chip-level model testbench
`timescale 1ns / 1ps

module snipe_tally_model_tb;

  parameter real VR = 0.4;
  parameter real ALPHA1 = 0.5;
  parameter real ALPHA2 = 0.5;
  parameter real GAIN1 = 1e12;
  parameter real GAIN2 = 1e12;
  parameter real OFFSET1 = 0.0;
  parameter real OFFSET2 = 0.0;
  parameter real OFFSET_A = 0.0;
  parameter real OFFSET_B = 0.0;
  parameter real UNITY1 = 1e15;
  parameter real UNITY2 = 1e15;
  parameter real TRANSFER = 117e-9;

  localparam real CLOCK = 62.5;

  logic clk = 1'b0, pd = 1'b1, ready = 1'b0, start = 1'b0;
  logic a, b;
  logic sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2, sref2, srefx2, rst2;
  logic keep, swap, cms, cmt, strobe, done;
  logic [12:0] code;
  real vin = 0.0;

  always #(CLOCK / 2) clk = ~clk;

  sequencer logic_part (.*);

  // Allow 148 periods, the residue and the scaler's steps
  int conversion_clocks = 2 * 74 * 8 + 8 + logic_part.code_scaler.STEPS;

  snipe_tally_model #(
    .VR(VR), .ALPHA1(ALPHA1), .ALPHA2(ALPHA2), .GAIN1(GAIN1), .GAIN2(GAIN2),
    .OFFSET1(OFFSET1), .OFFSET2(OFFSET2), .OFFSET_A(OFFSET_A), .OFFSET_B(OFFSET_B),
    .UNITY1(UNITY1), .UNITY2(UNITY2), .TRANSFER(TRANSFER)
  ) analog_part (.*);

  // One conversion at an input given as a share of VR
  task automatic convert(input real vin_vr, output int result);
    int clocks;
    vin = vin_vr * VR;
    @(negedge clk) start = 1'b1;
    wait (!done);
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (!done && clocks < conversion_clocks + 16) begin
      @(negedge clk);
      clocks++;
    end
    if (!done) $fatal(1, "snipe_tally_model_tb: done never rose");
    result = int'($signed(code));
  endtask

  string inputs, line;
  int file, count, result;
  real vin_vr;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "snipe_tally_model_tb: give +inputs=FILE");
    file = $fopen(inputs, "r");
    if (file == 0) $fatal(1, "snipe_tally_model_tb: cannot open %s", inputs);

    // Wake up
    repeat (4) @(negedge clk);
    pd = 1'b0;
    ready = 1'b1;
    repeat (200) @(negedge clk);

    // Convert each input in turn
    count = 0;
    while (!$feof(file)) begin
      if ($fscanf(file, "%f\n", vin_vr) != 1) $fatal(1, "snipe_tally_model_tb: unreadable input after %0d", count);
      convert(vin_vr, result);
      $display("code %0d %0d", count, result);
      count++;
    end
    $fclose(file);
    $display("conversions %0d", count);
    $finish;
  end

endmodule

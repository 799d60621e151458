// Sequencer reset and wake-up testbench
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real CLOCK = 62.5;
  localparam int WAKE_CLOCKS = 160;
  localparam int DONE_SLOTS = 2 * 74 * 8 + 2;

  logic clk = 1'b0, pd = 1'b0, ready = 1'b0, start = 1'b0, a = 1'b0, b = 1'b0;
  logic sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2, sref2, srefx2, rst2;
  logic keep, swap, cms, cmt, strobe, done;
  logic [12:0] code;

  int failures = 0;
  int unknown_outputs = 0;

  sequencer dut (.*);

  always #(CLOCK / 2) clk = ~clk;

  // Alternate the comparator decisions on every strobe so that both streams toggle
  always @(negedge strobe) begin
    a <= ~a;
    b <= ~b;
  end

  wire [31:0] outputs = {done, code, sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2,
                         sref2, srefx2, rst2, keep, swap, cms, cmt, strobe};

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  task automatic check_known(input string where);
    for (int index = 0; index < 32; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t ns (%s): output bit %0d", $time, where, index);
      end
  endtask

  task automatic check_idle(input string where);
    check_known(where);
    if (done !== 1'b0) fail({where, ": done is not low"});
    if (rst1 !== 1'b1 || rst2 !== 1'b1 || keep !== 1'b1) fail({where, ": the integrators are not held in reset"});
    if ({sin, sinx, tr1, smp2, tr2, swap, strobe} !== '0) fail({where, ": a switching line is active while idle"});
  endtask

  task automatic pulse_start();
    start = 1'b1;
    repeat (3) @(posedge clk);
    #1 start = 1'b0;
  endtask

  // Clocks from the first slot to done, or -1 when done never comes
  task automatic slots_to_done(input realtime first_slot, output int slots);
    fork
      begin
        @(posedge done);
        slots = $rtoi(($realtime - first_slot) / CLOCK + 0.5);
      end
      begin
        #(CLOCK * (DONE_SLOTS + 200));
        slots = -1;
      end
    join_any
    disable fork;
  endtask

  realtime ready_rise, first_slot;
  int slots, wake;


  initial begin
    $display("logic: reset test of the sequencer");

    // Power up with ready low and every register unknown
    #(CLOCK * 5.3);
    check_idle("ready low from power-up");

    // Release ready at several offsets in a clock period and hold start high across it
    for (int offset = 0; offset < 4; offset++) begin
      ready = 1'b0;
      start = 1'b1;
      #(CLOCK * 3 + offset * CLOCK / 4 + 0.5);
      ready = 1'b1;
      repeat (2) @(posedge clk);
      #1 check_idle($sformatf("after ready rises, offset %0d", offset));
      repeat (WAKE_CLOCKS + 20) @(posedge clk);
      #1 if (rst1 !== 1'b1) fail($sformatf("a start held through the reset was taken, offset %0d", offset));
      start = 1'b0;
    end

    // A start given early in the wake-up wait is held until the wait ends
    ready = 1'b0;
    #(CLOCK * 2.5);
    ready = 1'b1;
    ready_rise = $realtime;
    repeat (10) @(posedge clk);
    pulse_start();
    @(posedge stop1);
    first_slot = $realtime;
    wake = $rtoi((first_slot - ready_rise) / CLOCK);
    $display("logic: conversion began %0d clocks after ready rose", wake);
    if (wake < WAKE_CLOCKS || wake > WAKE_CLOCKS + 8) fail($sformatf("the wake-up wait took %0d clocks", wake));

    // A start during the conversion is ignored, and done comes on time
    repeat (100) @(posedge clk);
    pulse_start();
    slots_to_done(first_slot, slots);
    if (slots != DONE_SLOTS) fail($sformatf("done rose %0d clocks after the first slot, not %0d", slots, DONE_SLOTS));
    #1 check_known("after done");
    repeat (20) @(posedge clk);
    #1 if (done !== 1'b1 || rst1 !== 1'b1) fail("the start given during the conversion was taken");

    // A 1 ns dip of ready during a conversion resets everything
    pulse_start();
    repeat (500) @(posedge clk);
    #7 ready = 1'b0;
    #1 ready = 1'b1;
    #1 check_idle("just after a 1 ns dip of ready");
    repeat (DONE_SLOTS) @(posedge clk);
    #1 if (done !== 1'b0) fail("done rose after a dip of ready");

    // pd resets like ready
    pulse_start();
    repeat (300) @(posedge clk);
    pd = 1'b1;
    #1 check_idle("pd high");
    #(CLOCK * 3) pd = 1'b0;

    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

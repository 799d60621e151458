// Sequencer reset and wake-up testbench
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real CLOCK = 62.5;
  localparam int WAKE_CLOCKS = 160;
  localparam int RESIDUE_SLOTS = 2 * 74 * 8 + 2;
  localparam int FULL_SCALE = 5695;

  logic clk = 1'b0, pd = 1'b0, ready = 1'b0, start = 1'b0, a, b;
  logic sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2, sref2, srefx2, rst2;
  logic keep, swap, cms, cmt, strobe, done;
  logic [12:0] code;

  int failures = 0;
  int unknown_outputs = 0;

  sequencer dut (.*);

  // Done comes after the residue and the scaler's own steps
  int scaling_clocks = dut.code_scaler.STEPS;
  int done_slots = RESIDUE_SLOTS + scaling_clocks;

  always #(CLOCK / 2) clk = ~clk;

  // Alternate the comparator decisions on every strobe so that both streams toggle
  logic toggle = 1'b0;
  always @(negedge strobe) toggle <= ~toggle;

  // Or hold both at one rail in each half, and b at the other rail for the residue, for the
  // largest count of either sign
  logic full_scale = 1'b0, positive = 1'b0;
  assign a = full_scale ? positive ^ swap : toggle;
  assign b = a;

  // Note whether each start edge that the sequencer sees falls inside the scaling
  int starts_seen = 0, starts_scaling = 0;
  always @(posedge clk)
    if (dut.start_edge === 1'b1) begin
      starts_seen++;
      if (dut.scaling === 1'b1) starts_scaling++;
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
        #(CLOCK * (done_slots + 200));
        slots = -1;
      end
    join_any
    disable fork;
  endtask

  // Start a conversion from idle and return the time of its first slot
  task automatic begin_conversion(output realtime first_slot);
    pulse_start();
    @(posedge stop1);
    first_slot = $realtime;
  endtask

  // Run a whole conversion and check when done rose and the code it gave
  task automatic convert_and_check(input int expected, input string where);
    realtime first_slot;
    int slots;
    begin_conversion(first_slot);
    slots_to_done(first_slot, slots);
    if (slots != done_slots) fail($sformatf("%s: done rose %0d clocks after the first slot, not %0d", where, slots, done_slots));
    #1 if ($signed(code) !== expected) fail($sformatf("%s: code %0d, not %0d", where, $signed(code), expected));
    $display("logic: %s gives code %0d", where, $signed(code));
  endtask

  // Reset by pd or a 1 ns dip of ready in the middle of the scaling
  task automatic reset_during_scaling(input bit by_pd);
    string where = by_pd ? "pd during the scaling" : "a dip of ready during the scaling";
    realtime first_slot;
    begin_conversion(first_slot);
    @(posedge dut.scaling);
    repeat (scaling_clocks / 2) @(posedge clk);
    #7;
    if (dut.scaling !== 1'b1) fail({where, ": the scaler is not busy"});
    if (by_pd) pd = 1'b1;
    else ready = 1'b0;
    #1;
    if (!by_pd) ready = 1'b1;
    check_idle({where, ", just after"});
    if (code !== 13'd0 || dut.scaling !== 1'b0) fail({where, ": the scaler is not cleared"});
    if (by_pd) #(CLOCK * 3) pd = 1'b0;
    repeat (scaling_clocks + 4) @(posedge clk);
    #1 check_idle({where, ", after the scaling would have ended"});
    repeat (WAKE_CLOCKS) @(posedge clk);
    #1 check_idle({where, ", after the wake-up wait"});
    if (dut.state !== dut.IDLE) fail({where, ": the sequencer is not idle after the wake-up wait"});
  endtask

  realtime ready_rise, first_slot;
  int slots, wake, done_high;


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
    if (slots != done_slots) fail($sformatf("done rose %0d clocks after the first slot, not %0d", slots, done_slots));
    #1 check_known("after done");
    repeat (20) @(posedge clk);
    #1 if (done !== 1'b1 || rst1 !== 1'b1) fail("the start given during the conversion was taken");

    // A 1 ns dip of ready during a conversion resets everything
    pulse_start();
    repeat (500) @(posedge clk);
    #7 ready = 1'b0;
    #1 ready = 1'b1;
    #1 check_idle("just after a 1 ns dip of ready");
    repeat (done_slots) @(posedge clk);
    #1 if (done !== 1'b0) fail("done rose after a dip of ready");

    // pd resets like ready
    pulse_start();
    repeat (300) @(posedge clk);
    pd = 1'b1;
    #1 check_idle("pd high");
    #(CLOCK * 3) pd = 1'b0;
    repeat (WAKE_CLOCKS + 4) @(posedge clk);

    // pd and a dip of ready in the middle of the scaling reset it too
    reset_during_scaling(1'b1);
    reset_during_scaling(1'b0);

    // Take the largest count of both signs through whole conversions
    full_scale = 1'b1;
    positive = 1'b1;
    convert_and_check(2159, $sformatf("the count %+0d", FULL_SCALE));
    positive = 1'b0;
    convert_and_check(-2159, $sformatf("the count %+0d", -FULL_SCALE));
    full_scale = 1'b0;

    // A start whose edge falls on any clock of the scaling is ignored
    for (int step = 1; step <= scaling_clocks; step++) begin
      starts_seen = 0;
      starts_scaling = 0;
      begin_conversion(first_slot);
      repeat (RESIDUE_SLOTS + step - 3) @(posedge clk);
      @(negedge clk);
      fork
        pulse_start();
        slots_to_done(first_slot, slots);
      join
      if (slots != done_slots) fail($sformatf("done rose %0d clocks after the first slot, not %0d, with a start at step %0d", slots, done_slots, step));
      repeat (20) @(posedge clk);
      #1 if (done !== 1'b1 || rst1 !== 1'b1) fail($sformatf("a start at step %0d of the scaling was taken", step));
      if (starts_seen != 2 || starts_scaling != 1) fail($sformatf("the start meant for step %0d of the scaling fell outside it", step));
    end

    // A start sampled on the edge before done rises begins a new conversion, so done is high for two clocks
    begin_conversion(first_slot);
    repeat (done_slots - 2) @(posedge clk);
    @(negedge clk);
    fork
      pulse_start();
      begin
        @(posedge done);
        done_high = 0;
        do begin
          @(posedge clk);
          #1 done_high++;
        end while (done === 1'b1 && done_high < 20);
      end
    join
    $display("logic: a start sampled on the edge before done rises leaves done high for %0d clocks", done_high);
    if (done_high != 2) fail($sformatf("a start sampled on the edge before done rises left done high for %0d clocks, not 2", done_high));
    slots_to_done(first_slot, slots);
    if (slots < 0) fail("the conversion begun on the edge before done rose never ended");

    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

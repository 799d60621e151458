// Exhaustive scaler testbench
`timescale 1ns / 1ps

module scaler_tb;

  localparam real CLOCK = 62.5;
  localparam int REACHABLE = 5695;

  logic clk = 1'b0, reset_n = 1'b0, load = 1'b0, clear = 1'b0;
  logic signed [13:0] count = '0;
  logic [12:0] code;
  logic busy, done;

  int steps = dut.STEPS;
  int failures = 0;
  int checked = 0;

  scaler dut (.*);

  always #(CLOCK / 2) clk = ~clk;

  // Round 1024 N / 2701 half away from zero
  function automatic int expected_code(input int value);
    int magnitude, rounded;
    magnitude = value < 0 ? -value : value;
    rounded = (2048 * magnitude + 2701) / 5402;
    return value < 0 ? -rounded : rounded;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL: %s", message);
  endtask

  // Load one count, then hold done low and busy high until the last step
  task automatic check(input int value);
    @(negedge clk);
    count = 14'(value);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    count = 14'(~value);
    checked++;
    for (int step = 0; step < steps; step++) begin
      if (done !== 1'b0 || busy !== 1'b1) fail($sformatf("done or busy is wrong at step %0d of N = %0d", step, value));
      @(negedge clk);
    end
    if (done !== 1'b1 || busy !== 1'b0) fail($sformatf("done is not high after %0d steps at N = %0d", steps, value));
    if ($signed(code) !== expected_code(value))
      fail($sformatf("N = %0d gives code %0d, not %0d", value, $signed(code), expected_code(value)));
  endtask

  // Expect the code to hold with done high and the scaler idle
  task automatic check_hold(input int value, input int clocks, input string where);
    repeat (clocks) @(negedge clk);
    if (done !== 1'b1 || busy !== 1'b0 || $signed(code) !== expected_code(value))
      fail($sformatf("the code or done changed %s", where));
  endtask

  initial begin
    $display("logic: exhaustive test of the serial scaler, %0d steps a count", steps);
    if (steps < 1 || steps > 16) fail($sformatf("the scaler takes %0d steps", steps));

    // Leave reset with a zero code, idle and done low
    repeat (2) @(negedge clk);
    if (code !== 13'd0 || busy !== 1'b0 || done !== 1'b0) fail("the scaler is not cleared in reset");
    reset_n = 1'b1;

    // Every count a conversion can give
    for (int value = -REACHABLE; value <= REACHABLE; value++) check(value);
    $display("logic: scaler checked at %0d counts from %0d to %0d, %0d failures", checked, -REACHABLE, REACHABLE, failures);

    // Both ends once more, each after the other sign
    check(-REACHABLE);
    check(REACHABLE);
    check(-REACHABLE);
    $display("logic: scaler gives %0d at N = %0d", $signed(code), -REACHABLE);

    // The code holds while load is low
    check(-4037);
    count = 14'sd4037;
    check_hold(-4037, 5, "without a load");

    // A clear drops done and keeps the code
    clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    if (done !== 1'b0 || $signed(code) !== -1531) fail("a clear did not drop done alone");

    // A reset during the steps clears everything
    check(REACHABLE);
    @(negedge clk);
    count = 14'sd1000;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    repeat (steps / 2) @(negedge clk);
    #5 reset_n = 1'b0;
    #1 if (code !== 13'd0 || busy !== 1'b0 || done !== 1'b0) fail("a reset during the steps did not clear the scaler");
    @(negedge clk) reset_n = 1'b1;
    repeat (steps + 2) @(negedge clk);
    if (code !== 13'd0 || busy !== 1'b0 || done !== 1'b0) fail("the scaler moved after a reset during the steps");
    check(1000);

    $display("scaler_failures = %0d", failures);
    $finish;
  end

endmodule

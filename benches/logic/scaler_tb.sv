// Exhaustive scaler testbench
`timescale 1ns / 1ps

module scaler_tb;

  localparam real CLOCK = 62.5;
  localparam int REACHABLE = 5695;

  logic clk = 1'b0, reset_n = 1'b0, load = 1'b0;
  logic signed [15:0] count = '0;
  logic [12:0] code;
  logic valid;

  int failures = 0;
  int checked = 0;

  scaler dut (.*);

  always #(CLOCK / 2) clk = ~clk;

  // Round 1024 N / 2701 half away from zero and saturate to 13 bits
  function automatic int expected_code(input int value);
    int magnitude, rounded;
    magnitude = value < 0 ? -value : value;
    rounded = (2048 * magnitude + 2701) / 5402;
    if (value < 0) rounded = -rounded;
    if (rounded > 4095) return 4095;
    if (rounded < -4096) return -4096;
    return rounded;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL: %s", message);
  endtask

  // Load one count and compare the code written on that edge
  task automatic check(input int value);
    @(negedge clk);
    count = 16'(value);
    load = 1'b1;
    @(posedge clk);
    #1;
    load = 1'b0;
    checked++;
    if (valid !== 1'b1) fail($sformatf("valid is not high after N = %0d", value));
    if ($signed(code) !== expected_code(value))
      fail($sformatf("N = %0d gives code %0d, not %0d", value, $signed(code), expected_code(value)));
  endtask

  initial begin
    $display("logic: exhaustive test of the scaler");

    // Leave reset with a zero code and valid low
    repeat (2) @(negedge clk);
    if (code !== 13'd0 || valid !== 1'b0) fail("the code or valid is not cleared in reset");
    reset_n = 1'b1;

    // Every count a conversion can give
    for (int value = -REACHABLE; value <= REACHABLE; value++) check(value);
    $display("logic: scaler checked at %0d counts from %0d to %0d, %0d failures", checked, -REACHABLE, REACHABLE, failures);

    // The rest of the 16-bit range, through both saturations
    for (int value = -32768; value < -REACHABLE; value++) check(value);
    for (int value = REACHABLE + 1; value <= 32767; value++) check(value);
    $display("logic: scaler checked at %0d counts over the 16-bit range, %0d failures", checked, failures);

    // The code holds while load is low
    check(-4037);
    @(negedge clk) count = 16'sd4037;
    repeat (3) @(posedge clk);
    #1 if ($signed(code) !== -1531) fail("the code changed without a load");

    $display("scaler_failures = %0d", failures);
    $finish;
  end

endmodule

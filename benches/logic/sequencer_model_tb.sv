// Sequencer around the real-number model
`timescale 1ns / 1ps

module sequencer_model_tb;

  localparam real CLOCK = 62.5;
  localparam real VR = 0.4;
  localparam int LEVELS = 4096;
  localparam real CODE_BOUND = 1.0;
  localparam int WAKE_CLOCKS = 200;
  localparam int STROBES = 2 * 74 + 1;

  // Inputs as shares of VR, at the ends of the range, the test codes and one LSB either side of 0
  localparam int INPUTS = 10;

  function automatic real input_vr(input int index);
    case (index)
      0: return -0.8;
      1: return -0.75;
      2: return -0.5;
      3: return -0.3;
      4: return -1.0 / 2048;
      5: return 0.0;
      6: return 1.0 / 2048;
      7: return 0.123;
      8: return 0.5;
      default: return 0.8;
    endcase
  endfunction

  logic clk = 1'b0, pd = 1'b1, ready = 1'b0, start = 1'b0;
  logic a, b;
  logic sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2, sref2, srefx2, rst2;
  logic keep, swap, cms, cmt, strobe, done;
  logic [12:0] code;
  real vin = 0.0;

  int failures = 0;

  always #(CLOCK / 2) clk = ~clk;

  sequencer logic_part (.*);

  // Count edges from the one that samples start: three to the first slot, then 148 periods,
  // two slots and the scaler's steps
  int done_edges = 1 + 3 + 2 * 74 * 8 + 2 + logic_part.code_scaler.STEPS;

  // A model with a 70 dB first OTA, a 45 dB second OTA and offsets in every block
  snipe_tally_model #(
    .GAIN1(3162.3), .GAIN2(177.8), .OFFSET1(5e-3), .OFFSET2(5e-3), .OFFSET_A(10e-3), .OFFSET_B(-10e-3),
    .UNITY1(28e6), .UNITY2(24e6)
  ) analog_part (.*);

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // Phase lines that must never be high together, checked after every clock edge
  int strobes, a_high[2], a_low[2], b_high[2], b_low[2];

  always @(posedge clk) begin
    #1;
    if (sin + sinx + sref1 + srefx1 + tr1 > 3'd1) fail("two bottom-plate lines of integrator1 are high");
    if (smp2 + sref2 + srefx2 + tr2 > 3'd1) fail("two bottom-plate lines of integrator2 are high");
    if (tr1 && (stop1 || rst1)) fail("tr1 overlaps stop1 or rst1");
    if (tr2 && (stop2 || rst2)) fail("tr2 overlaps stop2 or rst2");
    if (swap === keep) fail("swap and keep are equal");
    if (strobe && (tr1 || tr2)) fail("a strobe falls in a transfer");
  end

  // Decisions of each half, told apart by the exchange of Ci2
  always @(posedge strobe) begin
    #1;
    strobes++;
    if (a) a_high[swap]++; else a_low[swap]++;
    if (b) b_high[swap]++; else b_low[swap]++;
  end

  // One conversion: start, done on its edge, code within the bound
  task automatic convert(input real vin_vr);
    int fell, rose;
    real error;
    vin = vin_vr * VR;
    strobes = 0;
    a_high = '{0, 0};
    a_low = '{0, 0};
    b_high = '{0, 0};
    b_low = '{0, 0};

    // Count clock edges from the one that samples start until done rises again
    @(negedge clk) start = 1'b1;
    fell = 0;
    rose = 0;
    for (int edges = 1; edges <= done_edges + 16 && rose == 0; edges++) begin
      @(posedge clk);
      #1;
      if (edges == 4) start = 1'b0;
      if (done !== 1'b1) fell = edges;
      else if (fell > 0) rose = edges;
    end

    if (rose == 0) fail($sformatf("done never rose at %+.4f VR", vin_vr));
    else if (rose != done_edges) fail($sformatf("done rose %0d edges after the start, not %0d", rose, done_edges));
    if (strobes != STROBES) fail($sformatf("%0d strobes, not %0d", strobes, STROBES));
    for (int half = 0; half < 2; half++)
      if (a_high[half] == 0 || a_low[half] == 0 || b_high[half] == 0 || b_low[half] == 0)
        fail($sformatf("a comparator never toggled in half %0d at %+.4f VR", half, vin_vr));

    error = $signed(code) - vin_vr * LEVELS / 2;
    $display("logic: %+.6f VR gives code %0d, %+.3f LSB from ideal", vin_vr, $signed(code), error);
    if (error > CODE_BOUND || error < -CODE_BOUND)
      fail($sformatf("code %0d at %+.6f VR is %+.3f LSB from ideal", $signed(code), vin_vr, error));

    // The code must hold while done is high
    repeat (20) @(posedge clk);
    #1;
    if (done !== 1'b1 || $signed(code) - vin_vr * LEVELS / 2 != error) fail("the code or done changed after the conversion");
  endtask

  initial begin
    $display("logic: sequencer around the real-number model");
    repeat (4) @(negedge clk);
    pd = 1'b0;
    ready = 1'b1;
    repeat (WAKE_CLOCKS) @(negedge clk);

    for (int index = 0; index < INPUTS; index++) convert(input_vr(index));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Sequencer around the real-number model and stream patterns
`timescale 1ns / 1ps

module sequencer_model_tb;

  localparam real CLOCK = 62.5;
  localparam real VR = 0.4;
  localparam int LEVELS = 4096;
  localparam real CODE_BOUND = 1.0;
  localparam int WAKE_CLOCKS = 200;
  localparam int HALF_PERIODS = 74;
  localparam int LAST_COUNTED_A = 72;
  localparam int STROBES = 2 * HALF_PERIODS + 1;
  localparam int RESIDUE = STROBES - 1;

  // The strobe leaves its driver up to 10 ns after the clock edge and the comparator takes up
  // to 20 ns more, so a stream's decision lands 30 ns after the strobe rises.
  localparam real DECISION = 30.0;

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

  // Stream patterns, and how many random ones run
  typedef enum {FULL_SCALE, FULL_SCALE_RESIDUE_BACK, ALTERNATING, RANDOM} pattern_t;
  localparam int RANDOM_STREAMS = 6;

  logic clk = 1'b0, pd = 1'b1, ready = 1'b0, start = 1'b0;
  logic a, b;
  logic sin, sinx, stop1, tr1, sref1, srefx1, rst1, smp2, stop2, tr2, sref2, srefx2, rst2;
  logic keep, swap, cms, cmt, strobe, done;
  logic [12:0] code;
  real vin = 0.0;

  int failures = 0;

  always #(CLOCK / 2) clk = ~clk;

  sequencer logic_part (.*);

  // Count edges from the one that samples start: three to the first slot, where done falls,
  // then 148 periods, two slots and the scaler's steps
  localparam int DONE_FALLS = 1 + 3;
  int done_edges = DONE_FALLS + 2 * HALF_PERIODS * 8 + 2 + logic_part.code_scaler.STEPS;

  // Decisions come from the model or from a stream pattern
  logic model_a, model_b;
  logic stream_a = 1'b0, stream_b = 1'b0;
  logic streaming = 1'b0;
  logic pattern_a[STROBES], pattern_b[STROBES];
  int driven, stream_index;

  assign a = streaming ? stream_a : model_a;
  assign b = streaming ? stream_b : model_b;

  // A model with a 70 dB first OTA, a 45 dB second OTA and offsets in every block
  snipe_tally_model #(
    .GAIN1(3162.3), .GAIN2(177.8), .OFFSET1(5e-3), .OFFSET2(5e-3), .OFFSET_A(10e-3), .OFFSET_B(-10e-3),
    .UNITY1(28e6), .UNITY2(24e6)
  ) analog_part (
    .vin(vin), .sin(sin), .sinx(sinx), .sref1(sref1), .srefx1(srefx1), .tr1(tr1), .rst1(rst1),
    .smp2(smp2), .sref2(sref2), .srefx2(srefx2), .tr2(tr2), .rst2(rst2), .swap(swap), .strobe(strobe),
    .a(model_a), .b(model_b)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // Phase lines that must never be high together, checked after every clock edge
  always @(posedge clk) begin
    #1;
    if (sin + sinx + sref1 + srefx1 + tr1 > 3'd1) fail("two bottom-plate lines of integrator1 are high");
    if (smp2 + sref2 + srefx2 + tr2 > 3'd1) fail("two bottom-plate lines of integrator2 are high");
    if (tr1 && (stop1 || rst1)) fail("tr1 overlaps stop1 or rst1");
    if (tr2 && (stop2 || rst2)) fail("tr2 overlaps stop2 or rst2");
    if (swap === keep) fail("swap and keep are equal");
    if (strobe && (tr1 || tr2)) fail("a strobe falls in a transfer");
  end

  // Hold the previous stream decision until the new one lands late in the strobe slot
  always @(posedge strobe)
    if (streaming) begin
      stream_index = driven;
      driven++;
      #(DECISION);
      if (stream_index < STROBES) begin
        stream_a = pattern_a[stream_index];
        stream_b = pattern_b[stream_index];
      end
    end

  // Note the decisions that stand in the middle of every strobe slot, as +1 or -1
  int observed;
  int a_seen[STROBES], b_seen[STROBES];

  always @(negedge clk)
    if (strobe === 1'b1) begin
      if (observed < STROBES) begin
        a_seen[observed] = a === 1'b1 ? 1 : -1;
        b_seen[observed] = b === 1'b1 ? 1 : -1;
      end
      observed++;
    end

  // Raw count N of the noted decisions: the triangle of a and twice the sum of b in each half,
  // the second half subtracted, less the residue
  function automatic int raw_count();
    int running, triangle[2], rectangle[2], index;
    for (int half = 0; half < 2; half++) begin
      running = 0;
      triangle[half] = 0;
      rectangle[half] = 0;
      for (int period = 0; period < HALF_PERIODS; period++) begin
        index = half * HALF_PERIODS + period;
        if (period <= LAST_COUNTED_A) begin
          running += a_seen[index];
          triangle[half] += running;
        end
        if (period >= 1) rectangle[half] += b_seen[index];
      end
    end
    return triangle[0] - triangle[1] + 2 * (rectangle[0] - rectangle[1]) - b_seen[RESIDUE];
  endfunction

  // Round 1024 N / 2701 half away from zero
  function automatic int exact_code(input int count);
    int magnitude, rounded;
    magnitude = count < 0 ? -count : count;
    rounded = (2048 * magnitude + 2701) / 5402;
    return count < 0 ? -rounded : rounded;
  endfunction

  // One conversion: done falls at the start and rises on its edge, and the code is exact
  task automatic convert(input string label, output int count);
    logic done_before, low_seen;
    int rose;
    observed = 0;
    driven = 0;

    // Count clock edges from the one that samples start until done rises again
    @(negedge clk) start = 1'b1;
    done_before = done;
    low_seen = 1'b0;
    rose = 0;
    for (int edges = 1; edges <= done_edges + 16 && rose == 0; edges++) begin
      @(posedge clk);
      #1;
      if (edges == 4) start = 1'b0;
      if (edges < DONE_FALLS && done !== done_before) fail($sformatf("done moved before the start of %s was taken", label));
      if (edges == DONE_FALLS && done !== 1'b0) fail($sformatf("done did not fall at the start of %s", label));
      if (edges >= DONE_FALLS && done === 1'b0) low_seen = 1'b1;
      if (low_seen && done === 1'b1) rose = edges;
    end

    if (rose == 0) fail($sformatf("done never rose for %s", label));
    else if (rose != done_edges) fail($sformatf("done rose %0d edges after the start of %s, not %0d", rose, label, done_edges));
    if (observed != STROBES) fail($sformatf("%0d strobes for %s, not %0d", observed, label, STROBES));

    count = raw_count();
    $display("logic: %s gives the count %0d and code %0d", label, count, $signed(code));
    if ($signed(code) !== exact_code(count))
      fail($sformatf("%s gives code %0d, but its decisions make the count %0d and code %0d", label, $signed(code), count, exact_code(count)));
  endtask

  // The code must hold while done is high
  task automatic check_hold(input string label);
    logic [12:0] held;
    held = code;
    repeat (20) @(posedge clk);
    #1;
    if (done !== 1'b1 || code !== held) fail($sformatf("the code or done changed after %s", label));
  endtask

  // A conversion of the model at one input, within the bound of ideal
  task automatic convert_model(input real vin_vr);
    int count;
    real error;
    vin = vin_vr * VR;
    streaming = 1'b0;
    convert($sformatf("%+.6f VR", vin_vr), count);

    // Both comparators must toggle in each half
    for (int half = 0; half < 2; half++) begin
      int a_high = 0, a_low = 0, b_high = 0, b_low = 0;
      for (int period = 0; period < HALF_PERIODS; period++) begin
        if (period <= LAST_COUNTED_A) begin
          if (a_seen[half * HALF_PERIODS + period] > 0) a_high++; else a_low++;
        end
        if (period >= 1) begin
          if (b_seen[half * HALF_PERIODS + period] > 0) b_high++; else b_low++;
        end
      end
      if (a_high == 0 || a_low == 0 || b_high == 0 || b_low == 0)
        fail($sformatf("a comparator never toggled in half %0d at %+.4f VR", half, vin_vr));
    end

    error = $signed(code) - vin_vr * LEVELS / 2;
    $display("logic: %+.6f VR is %+.3f LSB from ideal", vin_vr, error);
    if (error > CODE_BOUND || error < -CODE_BOUND)
      fail($sformatf("code %0d at %+.6f VR is %+.3f LSB from ideal", $signed(code), vin_vr, error));
    check_hold($sformatf("%+.6f VR", vin_vr));
  endtask

  // A conversion of one stream pattern, with its count checked where it is known
  task automatic convert_stream(input pattern_t pattern, input bit negative, input int seed, input bit known,
                                input int expected);
    string label;
    int count, state;
    state = seed;
    for (int index = 0; index < STROBES; index++) begin
      case (pattern)
        FULL_SCALE, FULL_SCALE_RESIDUE_BACK: begin
          pattern_a[index] = index < HALF_PERIODS;
          pattern_b[index] = index < HALF_PERIODS;
        end
        ALTERNATING: begin
          pattern_a[index] = index % 2;
          pattern_b[index] = (index + 1) % 2;
        end
        default: begin
          pattern_a[index] = $random(state) & 1;
          pattern_b[index] = $random(state) & 1;
        end
      endcase
    end
    if (pattern == FULL_SCALE_RESIDUE_BACK) pattern_b[RESIDUE] = 1'b1;

    // Mirror the streams for the negative end
    if (negative)
      for (int index = 0; index < STROBES; index++) begin
        pattern_a[index] = !pattern_a[index];
        pattern_b[index] = !pattern_b[index];
      end

    case (pattern)
      FULL_SCALE: label = "full-scale stream";
      FULL_SCALE_RESIDUE_BACK: label = "full-scale stream with the residue one step back";
      ALTERNATING: label = "alternating stream";
      default: label = $sformatf("random stream %0d", seed);
    endcase
    label = {negative ? "negative " : "", label};
    streaming = 1'b1;
    convert(label, count);
    if (known && count != expected) fail($sformatf("the %s was noted as the count %0d, not %0d", label, count, expected));
    check_hold(label);
  endtask

  initial begin
    $display("logic: sequencer around the real-number model");
    repeat (4) @(negedge clk);
    pd = 1'b0;
    ready = 1'b1;
    repeat (WAKE_CLOCKS) @(negedge clk);

    for (int index = 0; index < INPUTS; index++) convert_model(input_vr(index));

    $display("logic: sequencer around stream patterns, each decision 30 ns after the strobe");
    convert_stream(FULL_SCALE, 1'b0, 0, 1'b1, 5695);
    convert_stream(FULL_SCALE, 1'b1, 0, 1'b1, -5695);
    convert_stream(FULL_SCALE_RESIDUE_BACK, 1'b0, 0, 1'b1, 5693);
    convert_stream(FULL_SCALE_RESIDUE_BACK, 1'b1, 0, 1'b1, -5693);
    convert_stream(ALTERNATING, 1'b0, 0, 1'b1, -1);
    convert_stream(ALTERNATING, 1'b1, 0, 1'b1, 1);
    for (int seed = 1; seed <= RANDOM_STREAMS; seed++) convert_stream(RANDOM, 1'b0, seed, 1'b0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// snipe-tally conversion sequencer
`timescale 1ns / 1ps

module sequencer (
  input  logic        clk,
  input  logic        pd,
  input  logic        ready,
  input  logic        start,
  input  logic        a,
  input  logic        b,

  output logic        sin,
  output logic        sinx,
  output logic        stop1,
  output logic        tr1,
  output logic        sref1,
  output logic        srefx1,
  output logic        rst1,
  output logic        smp2,
  output logic        stop2,
  output logic        tr2,
  output logic        sref2,
  output logic        srefx2,
  output logic        rst2,
  output logic        keep,
  output logic        swap,
  output logic        cms,
  output logic        cmt,
  output logic        strobe,

  output logic [12:0] code,
  output logic        done
);

  localparam int WAKE_CLOCKS = 160;
  localparam int LAST_PERIOD = 73;
  localparam int LAST_COUNTED_A = 72;

  typedef enum logic [1:0] {WAKE, IDLE, CONVERT, RESIDUE} state_t;

  // Reset synchroniser
  // Assert on pd or a low ready at once, and release through two flip-flops so that every
  // register leaves reset on the same edge even when ready rises next to a clock edge.
  logic reset_meta, reset_n;
  wire reset_request = pd | ~ready;

  always_ff @(posedge clk or posedge reset_request) begin
    if (reset_request) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // Start synchroniser and edge detect
  // Leave reset as if start were already high, so that a start raised during the reset is ignored.
  logic [2:0] start_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= 3'b111;
    else start_sync <= {start_sync[1:0], start};
  end

  wire start_edge = start_sync[1] & ~start_sync[2];

  // State
  state_t state, state_next;
  logic [7:0] wake_count, wake_count_next;
  logic [2:0] slot, slot_next;
  logic [6:0] period, period_next;
  logic half, half_next;
  logic pending, pending_next;
  logic signed [7:0] running_sum, running_sum_next;
  logic signed [14:0] triangle, triangle_next;
  logic signed [9:0] rectangle, rectangle_next;

  // Comparator decisions
  // Take a and b once, on the falling edge in the middle of each strobe slot. The strobe leaves
  // its driver at most 10 ns after the rising edge and the comparators decide within 20 ns of it.
  // Counters, reference lines and the residue read only these two bits at the next rising edge,
  // so a late decision is counted and fed back the same way.
  logic a_bit, b_bit;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      a_bit <= 1'b0;
      b_bit <= 1'b0;
    end else if (strobe) begin
      a_bit <= a;
      b_bit <= b;
    end
  end

  wire signed [7:0] sum_after = running_sum + (a_bit ? 8'sd1 : -8'sd1);

  // Scale the raw count to the code
  // The scaler takes the count with the residue on the residue's second slot and raises done
  // when its last step ends. Starts are ignored until then.
  wire signed [13:0] count = 14'(triangle) + 14'(rectangle) + 14'(rectangle) + (b_bit ? -14'sd1 : 14'sd1);
  wire publish = state == RESIDUE && slot == 3'd1;
  wire begin_conversion = state == IDLE && pending;
  logic scaling;

  scaler code_scaler (
    .clk     (clk),
    .reset_n (reset_n),
    .load    (publish),
    .clear   (begin_conversion),
    .count   (count),
    .code    (code),
    .busy    (scaling),
    .done    (done)
  );

  // Next state
  always_comb begin
    state_next = state;
    wake_count_next = wake_count;
    slot_next = slot + 3'd1;
    period_next = period;
    half_next = half;
    pending_next = pending | start_edge;
    running_sum_next = running_sum;
    triangle_next = triangle;
    rectangle_next = rectangle;

    case (state)
      WAKE: begin
        wake_count_next = wake_count + 8'd1;
        if (wake_count == 8'(WAKE_CLOCKS - 1)) state_next = IDLE;
      end

      IDLE: begin
        if (scaling) pending_next = 1'b0;
        if (pending) begin
          state_next = CONVERT;
          pending_next = 1'b0;
          slot_next = 3'd0;
          period_next = 7'd0;
          half_next = 1'b0;
          running_sum_next = '0;
          triangle_next = '0;
          rectangle_next = '0;
        end
      end

      CONVERT: begin
        pending_next = 1'b0;

        // Count the captured decisions at the end of the strobe slot
        if (slot == 3'd4) begin
          if (period <= 7'(LAST_COUNTED_A)) begin
            running_sum_next = sum_after;
            triangle_next = half ? triangle - 15'(sum_after) : triangle + 15'(sum_after);
          end
          if (period >= 7'd1)
            rectangle_next = (half ^ b_bit) ? rectangle + 10'sd1 : rectangle - 10'sd1;
        end

        // Advance periods and halves
        if (slot == 3'd7) begin
          if (period == 7'(LAST_PERIOD)) begin
            period_next = 7'd0;
            running_sum_next = '0;
            if (half) state_next = RESIDUE;
            half_next = 1'b1;
          end else begin
            period_next = period + 7'd1;
          end
        end
      end

      RESIDUE: begin
        pending_next = 1'b0;

        // Take the residue sign on the second slot and start the scaling
        if (slot == 3'd1) state_next = IDLE;
      end

      default: state_next = WAKE;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= WAKE;
      wake_count <= '0;
      slot <= '0;
      period <= '0;
      half <= 1'b0;
      pending <= 1'b0;
      running_sum <= '0;
      triangle <= '0;
      rectangle <= '0;
    end else begin
      state <= state_next;
      wake_count <= wake_count_next;
      slot <= slot_next;
      period <= period_next;
      half <= half_next;
      pending <= pending_next;
      running_sum <= running_sum_next;
      triangle <= triangle_next;
      rectangle <= rectangle_next;
    end
  end

  // Phase lines, decoded from the next state and registered so that they never glitch
  logic converting, residue, first_active, second_active;
  logic phase1, phase2, strobe_slot, phase3, phase4;

  always_comb begin
    converting = state_next == CONVERT;
    residue = state_next == RESIDUE;
    phase1 = slot_next <= 3'd1;
    phase2 = slot_next == 3'd2 || slot_next == 3'd3;
    strobe_slot = slot_next == 3'd4;
    phase3 = slot_next == 3'd5;
    phase4 = slot_next >= 3'd6;
    first_active = converting && period_next <= 7'(LAST_COUNTED_A);
    second_active = converting && period_next >= 7'd1;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    // Rest in the idle state, both integrators reset, while the sequencer is reset
    if (!reset_n) begin
      {sin, sinx, stop1, tr1, sref1, srefx1} <= '0;
      {smp2, stop2, tr2, sref2, srefx2, swap} <= '0;
      {cms, cmt, strobe} <= '0;
      {rst1, rst2, keep} <= '1;
    end else begin
      sin <= first_active && phase1 && !half_next;
      sinx <= first_active && phase1 && half_next;
      stop1 <= first_active && (phase1 || phase3);
      tr1 <= first_active && (phase2 || phase4);
      sref1 <= first_active && phase3 && !a_bit;
      srefx1 <= first_active && phase3 && a_bit;
      rst1 <= !(converting || residue) || (converting && period_next == 7'd0 && phase1);

      smp2 <= second_active && phase1;
      stop2 <= second_active && (phase1 || phase3);
      tr2 <= second_active && (phase2 || phase4);
      sref2 <= second_active && phase3 && !b_bit;
      srefx2 <= second_active && phase3 && b_bit;
      rst2 <= !(converting || residue) || (converting && !half_next && period_next == 7'd0);

      // Exchange Ci2 from slot 2 of the second half's first period to the end
      swap <= residue || (converting && half_next && !(period_next == 7'd0 && phase1));
      keep <= !(residue || (converting && half_next && !(period_next == 7'd0 && phase1)));

      cms <= slot_next == 3'd4 || slot_next == 3'd5;
      cmt <= phase1;
      strobe <= (converting && strobe_slot) || (residue && slot_next == 3'd1);
    end
  end

endmodule

// Serial code scaler
`timescale 1ns / 1ps

module scaler (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               load,
  input  logic               clear,
  input  logic signed [13:0] count,
  output logic        [12:0] code,
  output logic               busy,
  output logic               done
);

  // Divide 1024 |N| + 1350 by 2701, one restoring step a clock. The floor of that quotient is
  // round(1024 |N| / 2701) half away from zero, and twelve steps hold it for |N| up to 5695.
  localparam int STEPS = 12;
  localparam logic [11:0] DIVISOR = 12'd2701;

  logic negative;
  logic [11:0] remainder, quotient;
  logic [3:0] steps;

  // Form |N| + 1 from the one's complement of a negative count
  // The dividend is (|N| + 1) * 1024 + 326, so its top eleven bits start the remainder and
  // the rest start the quotient register, which shifts them out as the quotient shifts in.
  wire sign = count[13];
  wire [12:0] magnitude_plus_one = 13'(count ^ {14{sign}}) + (sign ? 13'd2 : 13'd1);
  wire [11:0] dividend_low = {magnitude_plus_one[1:0], 10'd326};

  // Trial subtraction
  wire [12:0] shifted = {remainder, quotient[11]};
  wire [13:0] difference = {1'b0, shifted} - {2'b0, DIVISOR};
  wire fits = !difference[13];

  assign busy = steps != 4'd0;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      negative <= 1'b0;
      remainder <= '0;
      quotient <= '0;
      steps <= '0;
      done <= 1'b0;
    end else if (load) begin
      negative <= sign;
      remainder <= {1'b0, magnitude_plus_one[12:2]};
      quotient <= dividend_low;
      steps <= 4'(STEPS);
      done <= 1'b0;
    end else begin
      if (busy) begin
        remainder <= fits ? difference[11:0] : shifted[11:0];
        quotient <= {quotient[10:0], fits};
        steps <= steps - 4'd1;
      end
      if (clear) done <= 1'b0;
      else if (steps == 4'd1) done <= 1'b1;
    end
  end

  // Apply the sign
  assign code = negative ? 13'(-{1'b0, quotient}) : {1'b0, quotient};

endmodule

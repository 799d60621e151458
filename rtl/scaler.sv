// Code scaler
`timescale 1ns / 1ps

module scaler (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               load,
  input  logic signed [15:0] count,
  output logic        [12:0] code,
  output logic               valid
);

  // Round 1024 |N| / 2701 half away from zero as (|N| * SCALE + 2^23) >> 24, which is exact
  // up to |N| = 13595, beyond the first saturated magnitude of 10803.
  localparam int SHIFT = 24;
  localparam logic [22:0] SCALE = 23'd6360559;

  wire negative = count[15];
  wire [15:0] magnitude = negative ? 16'(-count) : 16'(count);
  wire [36:0] product = 37'(magnitude[13:0]) * 37'(SCALE) + (37'd1 << (SHIFT - 1));

  // Saturate to 4095 and -4096
  wire saturated = magnitude[15:14] != 2'd0 || product[36:SHIFT] > 13'd4095;
  wire [12:0] rounded = saturated ? (negative ? 13'd4096 : 13'd4095) : product[SHIFT + 12:SHIFT];
  wire [12:0] result = negative ? 13'(-rounded) : rounded;

  // Hold the code until the next load
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code <= '0;
      valid <= 1'b0;
    end else if (load) begin
      code <= result;
      valid <= 1'b1;
    end
  end

endmodule

`timescale 1ns / 1ps
// Unsigned restoring divider, one quotient bit a cycle. The quotient
// saturates at 18 bits.
module kr_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [27:0] numerator,
  input  logic [11:0] denominator,
  output logic        busy,
  output logic [17:0] quotient
);

  logic [27:0] dividend;
  logic [27:0] result;
  logic [11:0] remainder;
  logic [12:0] trial;
  logic [4:0]  bits_left;

  assign trial = {remainder[11:0], dividend[27]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividend  <= '0;
      result    <= '0;
      remainder <= '0;
      bits_left <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      dividend  <= numerator;
      result    <= '0;
      remainder <= '0;
      bits_left <= 5'd28;
      busy      <= 1'b1;
    end else if (busy) begin
      dividend <= dividend << 1;
      if (trial >= {1'b0, denominator}) begin
        remainder <= 12'(trial - {1'b0, denominator});
        result    <= {result[26:0], 1'b1};
      end else begin
        remainder <= trial[11:0];
        result    <= {result[26:0], 1'b0};
      end
      bits_left <= bits_left - 5'd1;
      if (bits_left == 5'd1) busy <= 1'b0;
    end
  end

  assign quotient = result[27:18] != '0 ? '1 : result[17:0];

endmodule

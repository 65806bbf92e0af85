`timescale 1ns / 1ps
// TDC code capture and decode.
// The thermometer code is taken on the falling edge of ref_clk, half a period
// after the ref and div edges, and decoded by counting ones so that a bubble
// moves the error by one step at most. The decoded error feeds the rising-edge
// filter through a half-cycle path.
module kr_tdc_capture (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [31:0]       q,
  output logic signed [5:0] error
);

  logic [31:0] q_held;
  logic [5:0]  ones;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q_held <= 32'h0000_ffff;
    else        q_held <= q;
  end

  always_comb begin
    ones = 6'd0;
    for (int k = 0; k < 32; k++) ones = ones + {5'd0, q_held[k]};
  end

  assign error = $signed(ones) - 6'sd16;

endmodule

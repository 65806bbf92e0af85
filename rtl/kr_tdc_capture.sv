`timescale 1ns / 1ps
// TDC code capture and decode.
// The thermometer code settles soon after the ref and div edges. Its ones are
// counted as it arrives, so that a bubble moves the error by one step at most,
// and the count is taken on the falling edge of ref_clk, half a period after
// those edges. The decoded error then feeds the rising-edge filter through a
// half-cycle path that holds no decoder.
module kr_tdc_capture (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [31:0]       q,
  output logic signed [5:0] error
);

  logic [5:0] ones;

  always_comb begin
    ones = 6'd0;
    for (int k = 0; k < 32; k++) ones = ones + {5'd0, q[k]};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) error <= '0;
    else        error <= $signed(ones) - 6'sd16;
  end

endmodule

`timescale 1ns / 1ps
// Lock detector.
// Lock is asserted after a programmable run of consecutive cycles with the
// phase error within three TDC steps, and dropped after four consecutive
// cycles outside. The count restarts whenever the loop is open.
module kr_lockdet (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [5:0] error,
  input  logic [9:0]        qualify,
  output logic              lock
);

  localparam logic signed [5:0] WINDOW = 6'sd3;
  localparam int DROP   = 4;

  logic       in_range;
  logic [9:0] good;
  logic [2:0] bad;

  assign in_range = error >= -WINDOW && error <= WINDOW;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
    end else if (!run) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
    end else if (in_range) begin
      bad <= '0;
      if (good != qualify) good <= good + 10'd1;
      if (good + 10'd1 >= qualify) lock <= 1'b1;
    end else begin
      good <= '0;
      if (bad != 3'(DROP)) bad <= bad + 3'd1;
      if (bad + 3'd1 >= 3'(DROP)) lock <= 1'b0;
    end
  end

endmodule

`timescale 1ns / 1ps
// Lock detector with hysteresis.
// The flag rises after a programmable run of consecutive cycles with the
// phase error within 3 TDC steps, and only while the sequencer arms it. It
// falls after 4 consecutive cycles beyond 10 steps. Errors between the two
// windows restart both counts and leave the flag alone.
module kr_lockdet (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              arm,
  input  logic signed [5:0] error,
  input  logic [9:0]        qualify,
  output logic              lock,
  output logic              lock_next,
  output logic              settled
);

  localparam logic signed [5:0] WINDOW_IN  = 6'sd3;
  localparam logic signed [5:0] WINDOW_OUT = 6'sd10;
  localparam logic [2:0]        DROP       = 3'd4;
  localparam logic [9:0]        SETTLED    = 10'd16;

  logic       in_window, out_window;
  logic [9:0] good, good_next;
  logic [2:0] bad, bad_next;

  assign in_window  = error >= -WINDOW_IN && error <= WINDOW_IN;
  assign out_window = error < -WINDOW_OUT || error > WINDOW_OUT;
  assign settled = good >= SETTLED;

  always_comb begin
    good_next = '0;
    bad_next  = '0;
    lock_next = lock;
    if (!run) begin
      lock_next = 1'b0;
    end else if (in_window) begin
      // count on to SETTLED too, which the sequencer waits for even with a
      // lock count below it
      good_next = (good >= qualify && good >= SETTLED) ? good : good + 10'd1;
      if (arm && good + 10'd1 >= qualify) lock_next = 1'b1;
    end else if (out_window) begin
      bad_next = bad == DROP ? bad : bad + 3'd1;
      if (bad + 3'd1 >= DROP) lock_next = 1'b0;
    end
    if (!arm) lock_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
    end else begin
      good <= good_next;
      bad  <= bad_next;
      lock <= lock_next;
    end
  end

endmodule

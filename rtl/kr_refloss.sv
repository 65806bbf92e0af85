`timescale 1ns / 1ps
// Reference-loss detector.
// A two-bit Gray count of ref edges is sampled on the falling edge of div,
// away from the div rising edge that lines up with ref in lock. While the
// loop is locked, a div period with no ref edge sets lost. lost holds the
// reference domain in hold at once, which drops the lock flag and freezes
// the filter even with ref stopped. Once ref has run again for four cycles
// the reference domain asks the div domain to clear lost, and hold is
// released two ref edges later.
module kr_refloss (
  input  logic ref_clk,
  input  logic div,
  input  logic rst_n,
  input  logic lock,
  output logic hold
);

  localparam logic [2:0] CLEAR_WAIT = 3'd4;

  logic [1:0] ref_count;
  logic [1:0] hold_sync;
  logic       hold_set_n;
  logic       clear_request;
  logic [2:0] wait_count;

  logic [1:0] seen_meta, seen, seen_last;
  logic [1:0] arm_sync;
  logic [2:0] primed;
  logic [1:0] clear_sync;
  logic       lost;

  // ref domain: Gray count of ref edges
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_count <= 2'b00;
    else        ref_count <= {ref_count[0], ~ref_count[1]};
  end

  // div domain: two-flop synchronisers on the falling edge
  // The compare waits until seen_last holds a real sample (the fourth div
  // fall after reset), so a start with lock already high never reads the
  // reset values as a stopped reference.
  always_ff @(negedge div or negedge rst_n) begin
    if (!rst_n) begin
      seen_meta  <= 2'b00;
      seen       <= 2'b00;
      seen_last  <= 2'b00;
      arm_sync   <= 2'b00;
      primed     <= 3'b000;
      clear_sync <= 2'b00;
      lost       <= 1'b0;
    end else begin
      seen_meta  <= ref_count;
      seen       <= seen_meta;
      seen_last  <= seen;
      arm_sync   <= {arm_sync[0], lock};
      primed     <= {primed[1:0], 1'b1};
      clear_sync <= {clear_sync[0], clear_request};
      if (clear_sync[1])                      lost <= 1'b0;
      else if (arm_sync[1] && primed[2] && seen == seen_last) lost <= 1'b1;
    end
  end

  // Hold is set asynchronously by lost, because ref may have stopped, and
  // released through two ref flip-flops like a reset.
  assign hold_set_n = rst_n && !lost;

  always_ff @(posedge ref_clk or negedge hold_set_n) begin
    if (!hold_set_n) hold_sync <= 2'b11;
    else             hold_sync <= {hold_sync[0], 1'b0};
  end

  assign hold = hold_sync[1];

  // clear request once ref has run for CLEAR_WAIT cycles in hold
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count    <= '0;
      clear_request <= 1'b0;
    end else if (!hold) begin
      wait_count    <= '0;
      clear_request <= 1'b0;
    end else if (wait_count != CLEAR_WAIT) begin
      wait_count <= wait_count + 3'd1;
    end else begin
      clear_request <= 1'b1;
    end
  end

endmodule

`timescale 1ns / 1fs
// Real-number delay-line TDC. Tap k holds ref as it was (k + 0.5) STEP before
// the delayed div edge samples it, and div reaches the flip-flops 16 STEP - OFFSET
// late, so q[k] = ref(t_div + (15.5 - k) STEP - OFFSET). A div edge OFFSET after
// ref reads 16 ones, a later one more, and the code saturates at 0 and 32 ones.
// Within a line's length after a ref fall the taps read the falling edge, as the
// transistor line does. A tap whose ref edge lies within WIDTH / 2 steps of its
// sampling instant keeps its last value, so a code moves only once the phase has
// passed a boundary by half the fitted width in the direction of travel.
module kr_tdc_model #(
  parameter real STEP   = 0.025,  // ns
  parameter real T_REF  = 16.0,   // ns
  parameter real OFFSET = 0.0,    // ns, ref-to-div delay that reads 16 ones
  parameter real WIDTH  = 0.0,    // steps, boundary width from the up and down sweeps
  parameter real CK_TO_Q = 0.05   // ns, sampling flip-flop
) (
  input  logic        ref_clk,
  input  logic        div,
  output logic [31:0] q
);

  localparam int TAPS = 32;
  localparam int HISTORY = 4;

  real  step = STEP;
  real  offset = OFFSET;
  real  width = WIDTH;
  real  value;
  real  edge_time [HISTORY];
  logic edge_level [HISTORY];
  real  sampled_at;
  int   ones;

  initial begin
    q = 32'h0000_ffff;
    if ($value$plusargs("tdc_width_steps=%f", value)) width = value;
    for (int k = 0; k < HISTORY; k++) begin
      edge_time[k] = -1.0e9;
      edge_level[k] = 1'b0;
    end
  end

  // ref history, newest first
  always @(ref_clk) begin
    for (int k = HISTORY - 1; k > 0; k--) begin
      edge_time[k] = edge_time[k - 1];
      edge_level[k] = edge_level[k - 1];
    end
    edge_time[0] = $realtime;
    edge_level[0] = ref_clk === 1'b1;
  end

  function automatic logic ref_at(input real when);
    real at;
    for (int k = 0; k < HISTORY; k++) begin
      at = edge_time[k];
      if (at <= when) return edge_level[k];
    end
    return 1'b0;
  endfunction

  function automatic logic [31:0] taps_at(input real when, input logic [31:0] last);
    logic [31:0] taps;
    real at, half;
    half = 0.5 * width * step;
    for (int k = 0; k < TAPS; k++) begin
      at = when - (k + 0.5) * step;
      if (ref_at(at - half) == ref_at(at + half)) taps[k] = ref_at(at);
      else taps[k] = last[k];
    end
    return taps;
  endfunction

  // The taps are read when the delayed div edge reaches the flip-flops.
  always @(posedge div) begin
    sampled_at = $realtime + 16.0 * step - offset;
    assert (sampled_at >= $realtime)
      else $error("kr_tdc_model: offset %f ns beyond the line", offset);
    if (sampled_at > $realtime) #(sampled_at - $realtime);
    #(CK_TO_Q) q = taps_at(sampled_at, q);
    ones = $countones(q);
  end

  // one step in the line, from a rising or a falling ref edge
  always @(q) begin
    assert ($countones((q ^ (q >> 1)) & 32'h7fff_ffff) <= 1)
      else $error("kr_tdc_model: q=%b is not a thermometer code", q);
  end

endmodule

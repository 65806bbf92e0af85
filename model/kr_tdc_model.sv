`timescale 1ns / 1fs
// Behavioural TDC: the ref-to-div time in steps, saturating at +/-16.
// q[k] is set when the ref edge has passed tap k, so popcount(q) - 16 is the
// rounded phase error and a late div gives a positive code.
module kr_tdc_model #(
  parameter real STEP  = 0.025,  // ns
  parameter real T_REF = 16.0    // ns
) (
  input  logic        ref_clk,
  input  logic        div,
  output logic [31:0] q
);

  real ref_time = 0.0;
  real phase    = 0.0;
  int  ones;

  initial q = 32'h0000_ffff;

  always @(posedge ref_clk) ref_time = $realtime;

  always @(posedge div) begin
    phase = $realtime - ref_time;
    if (phase > T_REF / 2.0) phase = phase - T_REF;
    ones = $rtoi($floor(phase / STEP + 16.5));
    if (ones < 0)  ones = 0;
    if (ones > 32) ones = 32;
    for (int k = 0; k < 32; k++) q[k] <= (k < ones);
  end

endmodule

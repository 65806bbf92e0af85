`timescale 1ns / 1fs
// Behavioural DCO: the period grows linearly with band and fine capacitance.
module kr_dco_model #(
  parameter real T_BASE = 0.700,   // ns, all capacitors off
  parameter real T_BAND = 0.0307,  // ns a band step, 60% of the fine range
  parameter real T_FINE = 0.0004   // ns a fine step, 0.4 MHz at 1 GHz
) (
  input  logic       en,
  input  logic [5:0] band,
  input  logic [6:0] fine,
  output logic       ck
);

  real period;

  always @* period = T_BASE + T_BAND * band + T_FINE * fine;

  initial ck = 1'b0;

  always begin
    wait (en === 1'b1);
    while (en === 1'b1) begin
      #(period / 2.0) ck = ~ck;
    end
    ck = 1'b0;
  end

endmodule

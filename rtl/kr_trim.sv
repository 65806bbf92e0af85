`timescale 1ns / 1ps
// DCO gain trim.
// With the integral frozen and the phase centred, the fine code is held
// STEP codes off the integral for PERIOD cycles one way and PERIOD cycles the
// other, and the TDC ramp is read at the start, the turn and the end. The two
// ramps add to 2*PERIOD*STEP*K TDC steps, and a residual frequency error
// cancels between them. The sum gives the loop gain against its design value
// K = 0.256 steps per code, and its inverse scales the tracking coefficients.
module kr_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              clear,
  input  logic signed [5:0] error,
  output logic signed [4:0] offset,
  output logic              done,
  output logic              fail,
  output logic              trimmed,
  output logic [7:0]        gain,
  output logic [9:0]        inverse
);

  localparam int PERIOD = 5;
  localparam int STEP   = 7;

  // Sum at the design gain, 2*5*7*0.256 = 17.92, kept in hundredths. The sum
  // reads to a step, so the accepted 0.6 to 1.5 are taken as the sums that
  // round to it, 11 to 27 (0.61 to 1.51).
  localparam int SUM_DESIGN = 1792;
  localparam int SUM_LOW    = 11;
  localparam int SUM_HIGH   = 27;

  logic [3:0]        count;
  logic              down;
  logic signed [5:0] start_error, turn_error;
  logic signed [8:0] sum, ramp;
  logic              accept;
  logic [7:0]        gain_new;
  logic [9:0]        inverse_new;

  assign done = run && count == 4'(2 * PERIOD + 1);

  always_comb begin
    if (!run || count >= 4'(2 * PERIOD)) offset = '0;
    else if ((count < 4'(PERIOD)) != down) offset = 5'(STEP);
    else offset = -5'(STEP);
  end

  // ramp sum and trimmed coefficients
  assign ramp = 9'(2 * turn_error) - 9'(start_error) - 9'(error);
  assign sum  = down ? -ramp : ramp;
  assign accept = sum >= 9'(SUM_LOW) && sum <= 9'(SUM_HIGH);
  assign fail = done && !accept;

  // gain in Q2.6 and its inverse in Q2.8
  always_comb begin
    gain_new    = 8'd64;
    inverse_new = 10'd256;
    for (int k = SUM_LOW; k <= SUM_HIGH; k++) begin
      if (sum == 9'(k)) begin
        gain_new    = 8'((6400 * k + SUM_DESIGN / 2) / SUM_DESIGN);
        inverse_new = 10'((256 * SUM_DESIGN + 50 * k) / (100 * k));
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= '0;
      down        <= 1'b0;
      start_error <= '0;
      turn_error  <= '0;
    end else if (!run) begin
      count <= '0;
      down  <= error > 0;
    end else begin
      if (!done) count <= count + 4'd1;
      if (count == 4'd1) start_error <= error;
      if (count == 4'(PERIOD + 1)) turn_error <= error;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trimmed <= 1'b0;
      gain    <= 8'd64;
      inverse <= 10'd256;
    end else if (clear) begin
      trimmed <= 1'b0;
      gain    <= 8'd64;
      inverse <= 10'd256;
    end else if (done && accept) begin
      trimmed <= 1'b1;
      gain    <= gain_new;
      inverse <= inverse_new;
    end
  end

endmodule

`timescale 1ns / 1ps
// DCO gain trim.
// With the integral frozen and the phase centred, the fine code is held 2
// codes off the integral for 15 cycles towards the side the phase leans to,
// 30 cycles the other way and 15 back, so the phase swings by 30 K TDC steps
// each way and returns. The trim takes the least-squares slope of all 61 TDC
// readings against that triangle, with a constant phase and a constant
// frequency error as the other two unknowns. Because the phase moves a
// non-integer number of steps a cycle, the rounding averages out and the
// slope resolves the gain to about 3% at every corner and N. A sequential
// divide then gives the inverse of the gain against its design value
// (K = 0.256 steps a code), which scales the tracking set, 74 cycles after
// the start.
module kr_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              clear,
  input  logic signed [5:0] error,
  output logic signed [4:0] offset,
  output logic              ramp,
  output logic              done,
  output logic              fail,
  output logic              trimmed,
  output logic [7:0]        gain,
  output logic [9:0]        inverse
);

  localparam int STEP   = 2;
  localparam int LEG    = 15;
  localparam int RAMP   = 4 * LEG;
  localparam int LAST   = RAMP + 1;

  // The sample at count j sees the offsets of counts 0 to j - 2, so the
  // samples of counts 1 to LAST hold the whole triangle, and count 0, which
  // still sees the acquisition's last code, is left out. A frequency error
  // adds a ramp in j, which the triangle is not orthogonal to, so the time
  // moment takes it out: slope = sum(shape e) + 23/32 sum((j - 31) e).
  // For e = K shape that is 8336.9 K, 2134.24 at the design gain, and
  // SLOPE_DESIGN_Q9 is 512 times that. The exact weight, 0.7139, would
  // cancel the frequency term whole; 23/32 leaves 91 f of a 2134 slope for
  // a drift of f steps a cycle.
  localparam int SLOPE_DESIGN_Q9 = 1092731;

  // Accepted gains hold the corners' untrimmed 0.64 to 1.40 with about a
  // quarter of margin each way. The swing is 10.8 steps at 1.40 and 13.4 at
  // 1.75, inside the TDC's 16.
  localparam int GAIN_LOW_PERCENT  = 50;
  localparam int GAIN_HIGH_PERCENT = 175;
  localparam int SLOPE_LOW  = (SLOPE_DESIGN_Q9 / 100 * GAIN_LOW_PERCENT + 256) / 512;
  localparam int SLOPE_HIGH = (SLOPE_DESIGN_Q9 / 100 * GAIN_HIGH_PERCENT + 256) / 512;

  // The inverse is SLOPE_DESIGN_Q9 / slope with one bit more, then rounded.
  // SLOPE_DESIGN_Q9 >> QUOTIENT_BITS is below SLOPE_LOW, so 11 quotient bits
  // hold every accepted slope.
  localparam int QUOTIENT_BITS = 11;
  localparam logic [20:0] NUMERATOR = 21'(SLOPE_DESIGN_Q9);
  localparam logic [15:0] NUMERATOR_LOW = 16'(SLOPE_DESIGN_Q9 % (1 << QUOTIENT_BITS));
  localparam int FINISH = LAST + QUOTIENT_BITS + 1;

  logic [6:0]         count;
  logic               down;
  logic signed [9:0]  lean, lean_next;
  logic signed [6:0]  reading;
  logic signed [10:0] error_sum, error_sum_next;
  logic signed [17:0] shape_sum;
  logic signed [17:0] time_sum;
  logic signed [17:0] moment;
  logic signed [22:0] moment_scaled;
  logic signed [17:0] slope;
  logic               falling;
  logic               clipped;
  logic               accept;
  logic [11:0]        divisor;
  logic [11:0]        remainder;
  logic [12:0]        trial;
  logic [10:0]        quotient;
  logic               numerator_bit;
  logic [19:0]        gain_scaled;
  logic [7:0]         gain_new;

  assign ramp = run && count < 7'(RAMP);
  assign done = run && count == 7'(FINISH);

  // Triangle of offsets. The integral is left a little off by acquisition,
  // so once it is frozen the phase drifts the way the errors have leaned
  // over the last 16 cycles or so, and going that way first keeps the far
  // peak, 45 cycles in, clear of the drift.
  assign lean_next = lean - (lean >>> 4) + 10'(error);
  assign falling = count >= 7'(LEG) && count < 7'(3 * LEG);

  always_comb begin
    if (!ramp)                offset = '0;
    else if (falling != down) offset = -5'(STEP);
    else                      offset = 5'(STEP);
  end

  // Moments by parts, with the readings turned so that the first leg rises.
  // With E(j) the running sum of the readings, sum(shape e) is the sum over
  // j of -E(j) times the offset of count j - 1, and sum((j - 31) e) is
  // 30 E(LAST) less the sum of E(j) to LAST - 1, so no product of two
  // variables is needed.
  assign reading        = down ? -7'(error) : 7'(error);
  assign error_sum_next = error_sum + 11'(reading);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      down      <= 1'b0;
      lean      <= '0;
      error_sum <= '0;
      shape_sum <= '0;
      time_sum  <= '0;
      clipped   <= 1'b0;
    end else if (!run) begin
      count     <= '0;
      lean      <= lean_next;
      down      <= lean_next < 0;
      error_sum <= '0;
      shape_sum <= '0;
      time_sum  <= '0;
      clipped   <= 1'b0;
    end else begin
      if (!done) count <= count + 7'd1;
      if (count >= 7'd1 && count <= 7'(LAST)) begin
        error_sum <= error_sum_next;
        if (error == 6'sd16 || error == -6'sd16) clipped <= 1'b1;
      end
      if (count >= 7'd1 && count < 7'(LAST)) begin
        time_sum <= time_sum + 18'(error_sum_next);
        // the offset of count j - 1 is negative for j from LEG + 1 to 3 LEG
        if ((count > 7'(LEG) && count <= 7'(3 * LEG))) shape_sum <= shape_sum + 18'(error_sum_next) * 18'sd2;
        else                                            shape_sum <= shape_sum - 18'(error_sum_next) * 18'sd2;
      end
    end
  end

  // slope and range
  // 30 E(LAST) and 23 times the moment as shifts and adds
  assign moment        = (18'(error_sum) <<< 5) - (18'(error_sum) <<< 1) - time_sum;
  assign moment_scaled = (23'(moment) <<< 4) + (23'(moment) <<< 3) - 23'(moment) + 23'sd16;
  assign slope         = shape_sum + 18'(moment_scaled >>> 5);
  assign accept        = !clipped && slope >= 18'(SLOPE_LOW) && slope <= 18'(SLOPE_HIGH);
  assign fail          = done && !accept;
  assign divisor       = accept ? slope[11:0] : 12'(SLOPE_HIGH);

  // restoring division, one quotient bit a cycle after the last sample
  assign numerator_bit = NUMERATOR_LOW[4'(7'(FINISH - 1) - count)];
  assign trial = {remainder, numerator_bit};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
    end else if (!run || count < 7'(LAST)) begin
      remainder <= 12'(NUMERATOR >> QUOTIENT_BITS);
      quotient  <= '0;
    end else if (count > 7'(LAST) && count < 7'(FINISH)) begin
      if (trial >= {1'b0, divisor}) begin
        remainder <= 12'(trial - {1'b0, divisor});
        quotient  <= {quotient[9:0], 1'b1};
      end else begin
        remainder <= trial[11:0];
        quotient  <= {quotient[9:0], 1'b0};
      end
    end
  end

  // gain in Q2.6, 64/2134.24 taken as 123/4096
  assign gain_scaled = ({8'd0, slope[11:0]} << 7) - ({8'd0, slope[11:0]} << 2) - {8'd0, slope[11:0]} + 20'd2048;
  assign gain_new    = 8'(gain_scaled >> 12);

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
      inverse <= 10'((11'd1 + quotient) >> 1);
    end
  end

endmodule

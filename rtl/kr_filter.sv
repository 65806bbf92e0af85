`timescale 1ns / 1ps
// Proportional-integral loop filter, updated on the rising edge of ref_clk.
// The integral holds the fine code with ten fraction bits, and the output is
// the integral less the proportional term: integral -= rho*e, fine =
// clamp(integral - alpha*e), rounded, or in tracking truncated after adding
// the fraction the last cycle dropped. A positive error means the DCO is slow,
// and a higher fine code lowers its frequency. The filter also keeps the integral
// of the last four cycles for a reference loss, and asks for a band step once
// the integral has sat within 8 codes of one rail for 32 cycles.
module kr_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [16:0]        load_value,
  input  logic               run,
  input  logic               track,
  input  logic               trim,
  input  logic signed [4:0]  trim_offset,
  input  logic               hold,
  input  logic signed [18:0] shift,
  input  logic [9:0]         inverse_gain,
  input  logic signed [5:0]  error,
  output logic [6:0]         fine,
  output logic [16:0]        integral,
  output logic               rail_up,
  output logic               rail_down,
  output logic               steady
);

  localparam int FRAC = 10;

  // Loop gain per fine LSB at N = 16 and 1 GHz: a 0.4 MHz step moves the div
  // edge by 16 ns * 0.4e-3 = 6.4 ps a reference cycle, K = 6.4/25 = 0.256 TDC
  // steps. With e sampled on the falling edge and fine updated on the next
  // rising edge the open loop is L(z) = K (alpha + rho/(1 - 1/z)) z^-2/(1 - 1/z),
  // about 1.5 cycles of delay in all.
  //
  // Tracking: K*alpha = 0.15 (alpha = 600/1024), a crossover near 1.5 MHz and
  // a closed-loop bandwidth of 2.3 MHz, wide enough that the ring and bias
  // noise are held down well inside it. The integral zero is at rho/alpha =
  // 0.02 (rho = 12/1024), about 0.2 MHz, for 0.9 dB of peaking. Both are scaled
  // by the inverse of the loop gain that the trim measured (Q2.8, 256
  // untrimmed). The fine code is dithered in tracking (DITHER_TRACK).
  //
  // Acquisition: crossover 2 MHz gives alpha = 0.785, taken as 3/4 (768/1024),
  // with the zero a factor five below, rho = 1/32 (32/1024). Phase margin stays
  // above 50 degrees for a loop gain error of 0.5 to 2.
  localparam logic signed [11:0] ALPHA_TRACK = 12'sd600;
  localparam logic signed [11:0] RHO_TRACK   = 12'sd12;
  localparam logic signed [11:0] ALPHA_ACQ   = 12'sd768;
  localparam logic signed [11:0] RHO_ACQ     = 12'sd32;
  localparam bit                 DITHER_TRACK = 1'b1;

  localparam logic signed [20:0] INTEGRAL_MAX = 21'sd131071;
  localparam logic signed [20:0] HALF         = 21'sd512;
  localparam logic [4:0]         RAIL_CYCLES  = 5'd31;

  logic signed [11:0] alpha, rho;
  logic signed [12:0] coefficient_sum;
  logic signed [20:0] proportional;
  logic signed [20:0] step;
  logic signed [20:0] base;
  logic signed [20:0] carried;
  logic signed [20:0] integral_sum;
  logic [16:0]        integral_next;
  logic signed [20:0] output_free, output_low, output_high;
  logic [6:0]         fine_free, fine_low, fine_high;
  logic [6:0]         fine_next;
  logic [6:0]         fine_trim;
  logic [6:0]         fine_load;
  logic signed [8:0]  trim_sum;
  logic [FRAC-1:0]    dither, dither_next;
  logic               carry;
  logic [16:0]        history [4];
  logic [4:0]         rail_count;
  logic [3:0]         steady_count;
  logic [16:0]        integral_mark;
  logic signed [17:0] integral_moved;
  logic               top, bottom;

  // coefficient set, the tracking one trimmed and rounded
  always_comb begin
    if (track) begin
      alpha = 12'((20'(ALPHA_TRACK) * 20'(inverse_gain) + 20'd128) >> 8);
      rho   = 12'((20'(RHO_TRACK) * 20'(inverse_gain) + 20'd128) >> 8);
    end else begin
      alpha = ALPHA_ACQ;
      rho   = RHO_ACQ;
    end
    coefficient_sum = 13'(alpha) + 13'(rho);
    proportional    = 21'(error * alpha);
    step            = 21'(error * rho);
  end

  // Integral and output sums. The error arrives only half a period before
  // the update, so each sum is one product of the error added to a base that
  // depends on registers alone and has the whole period. The unclamped output
  // takes the integral step and the proportional term as one product with
  // alpha + rho.
  assign base         = $signed({4'b0000, integral}) + 21'(shift);
  assign carried      = DITHER_TRACK && track ? base + $signed({11'b0, dither}) : base + HALF;
  assign integral_sum = base - step;
  assign output_free  = carried - 21'(error * coefficient_sum);
  assign output_low   = HALF - proportional;
  assign output_high  = INTEGRAL_MAX + HALF - proportional;

  // integral clamp
  always_comb begin
    if (integral_sum < 0)                 integral_next = '0;
    else if (integral_sum > INTEGRAL_MAX) integral_next = 17'(INTEGRAL_MAX);
    else                                  integral_next = 17'(integral_sum);
  end

  // Rounded and clamped output. Each of the three sums is rounded and
  // clamped beside the integral's clamp, which then only selects a code.
  function automatic logic [6:0] code_of(input logic signed [20:0] sum);
    logic signed [20:0] wide;
    wide = sum >>> FRAC;
    if (wide < 0)        return 7'd0;
    else if (wide > 127) return 7'd127;
    else                 return wide[6:0];
  endfunction

  assign fine_free = code_of(output_free);
  assign fine_low  = code_of(output_low);
  assign fine_high = code_of(output_high);

  always_comb begin
    if (integral_sum < 0)                 fine_next = fine_low;
    else if (integral_sum > INTEGRAL_MAX) fine_next = fine_high;
    else                                  fine_next = fine_free;
  end

  // Trim step around the frozen integral. The integral's fraction is carried
  // from cycle to cycle, so the held code averages to the integral. Rounded
  // instead, it would leave up to half a code of frequency error, which over
  // the trim's 60 cycles walks the phase by about 10 steps at fast, N = 16.
  assign {carry, dither_next} = {1'b0, dither} + {1'b0, integral[FRAC-1:0]};

  always_comb begin
    trim_sum = $signed({2'b00, integral[16:FRAC]}) + 9'(carry) + 9'(trim_offset);
    if (trim_sum < 0)        fine_trim = 7'd0;
    else if (trim_sum > 127) fine_trim = 7'd127;
    else                     fine_trim = trim_sum[6:0];
  end

  assign fine_load = load_value[16:FRAC] == 7'd127 ? 7'd127
                                                   : load_value[16:FRAC] + 7'(load_value[FRAC-1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= {7'd64, 10'd0};
      fine     <= 7'd64;
    end else if (hold) begin
      integral <= history[3];
    end else if (load) begin
      integral <= load_value;
      fine     <= fine_load;
    end else if (trim) begin
      fine     <= fine_trim;
    end else if (run) begin
      integral <= integral_next;
      fine     <= fine_next;
    end
  end

  // Tracking dither. The fraction that the rounding drops is carried into the
  // next cycle's output, a first-order sigma-delta, so the fine code averages
  // to the unrounded output. Rounded instead, the phase walks through the
  // TDC's dead band and back in a limit cycle of about a TDC step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                           dither <= FRAC'(HALF);
    else if (trim)                                        dither <= dither_next;
    else if (DITHER_TRACK && track && run && !hold && !load) dither <= output_free[FRAC-1:0];
    else                                                  dither <= FRAC'(HALF);
  end

  // Integral history. It stops while the reference is lost, so the value
  // restored is the one from four cycles before the loss.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) history[k] <= {7'd64, 10'd0};
    end else if (load) begin
      for (int k = 0; k < 4; k++) history[k] <= load_value;
    end else if (!hold) begin
      history[0] <= integral;
      for (int k = 1; k < 4; k++) history[k] <= history[k-1];
    end
  end

  // Cycles near a rail. The rail zone is 8 codes deep so that a drifting ring
  // still has fine range to follow while the count runs out; at the rail
  // itself the phase error would leave the lock window within the 32 cycles.
  assign top    = integral[16:FRAC] >= 7'd120;
  assign bottom = integral[16:FRAC] < 7'd8;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                  rail_count <= '0;
    else if (!run || hold || shift != 0)         rail_count <= '0;
    else if (!top && !bottom)                    rail_count <= '0;
    else if (rail_count != RAIL_CYCLES)          rail_count <= rail_count + 5'd1;
  end

  assign rail_up   = run && top && rail_count == RAIL_CYCLES;
  assign rail_down = run && bottom && rail_count == RAIL_CYCLES;

  // Integral steady. Acquisition holds the phase in the lock window with
  // its proportional path well before the integral has settled, and the
  // trim freezes the integral for 60 cycles, so it waits until the integral
  // has moved less than an eighth of a code over 16 cycles of run.
  localparam logic signed [17:0] STEADY_MOVE = 18'sd128;

  assign integral_moved = $signed({1'b0, integral}) - $signed({1'b0, integral_mark});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steady_count  <= '0;
      integral_mark <= {7'd64, 10'd0};
      steady        <= 1'b0;
    end else if (!run || hold || shift != 0) begin
      steady_count  <= '0;
      integral_mark <= integral;
      steady        <= 1'b0;
    end else begin
      steady_count <= steady_count + 4'd1;
      if (steady_count == '1) begin
        integral_mark <= integral;
        steady        <= integral_moved > -STEADY_MOVE && integral_moved < STEADY_MOVE;
      end
    end
  end

endmodule

`timescale 1ns / 1ps
// Proportional-integral loop filter, updated on the rising edge of ref_clk.
// The integral holds the fine code with ten fraction bits and starts from the
// FINE preset. The output is the rounded integral less the proportional term:
// fine = clamp(round(integral - alpha*e)), integral -= rho*e. A positive error
// means the DCO is slow, and lowering fine raises its frequency.
module kr_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              track,
  input  logic signed [5:0] error,
  input  logic [6:0]        fine_preset,
  output logic [6:0]        fine,
  output logic [16:0]       integral
);

  localparam int FRAC = 10;

  // Loop gain per fine LSB at N = 16 and 1 GHz: a 0.4 MHz step moves the div
  // edge by 16 ns * 0.4e-3 = 6.4 ps a reference cycle, K = 6.4/25 = 0.256 TDC
  // steps. With e sampled on the falling edge and fine updated on the next
  // rising edge the open loop is L(z) = K (alpha + rho/(1 - 1/z)) z^-2/(1 - 1/z),
  // about 1.5 cycles of delay in all.
  //
  // Tracking: crossover 1.2 MHz gives K*alpha = 2*pi*1.2e6*16e-9 = 0.121, so
  // alpha = 0.471 (482/1024). The integral zero a decade below gives
  // rho/alpha = 0.0121, rho = 0.0057 (6/1024).
  //
  // Acquisition: crossover 2 MHz gives alpha = 0.785, taken as 3/4 (768/1024),
  // with the zero a factor five below, rho = 1/32 (32/1024). Phase margin stays
  // above 50 degrees for a loop gain error of 0.5 to 2.
  localparam logic signed [10:0] ALPHA_TRACK = 11'sd482;
  localparam logic signed [10:0] RHO_TRACK   = 11'sd6;
  localparam logic signed [10:0] ALPHA_ACQ   = 11'sd768;
  localparam logic signed [10:0] RHO_ACQ     = 11'sd32;

  localparam logic signed [19:0] INTEGRAL_MAX = 20'sd131071;
  localparam logic signed [19:0] HALF         = 20'sd512;

  logic signed [19:0] proportional;
  logic signed [19:0] step;
  logic signed [19:0] integral_sum;
  logic signed [19:0] integral_next;
  logic signed [19:0] output_sum;
  logic signed [19:0] fine_wide;
  logic [6:0]         fine_next;

  // coefficient set
  always_comb begin
    if (track) begin
      proportional = 20'(error * ALPHA_TRACK);
      step         = 20'(error * RHO_TRACK);
    end else begin
      proportional = 20'(error * ALPHA_ACQ);
      step         = 20'(error * RHO_ACQ);
    end
  end

  // integral with clamp
  always_comb begin
    integral_sum = $signed({3'b000, integral}) - step;
    if (integral_sum < 0)                 integral_next = '0;
    else if (integral_sum > INTEGRAL_MAX) integral_next = INTEGRAL_MAX;
    else                                  integral_next = integral_sum;
  end

  // rounded output with clamp
  always_comb begin
    output_sum = integral_next - proportional + HALF;
    fine_wide  = output_sum >>> FRAC;
    if (fine_wide < 0)          fine_next = 7'd0;
    else if (fine_wide > 127)   fine_next = 7'd127;
    else                        fine_next = fine_wide[6:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= {7'd64, 10'd0};
      fine     <= 7'd64;
    end else if (!run) begin
      integral <= {fine_preset, 10'd0};
      fine     <= fine_preset;
    end else begin
      integral <= integral_next[16:0];
      fine     <= fine_next;
    end
  end

endmodule

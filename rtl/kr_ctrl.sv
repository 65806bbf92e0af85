`timescale 1ns / 1ps
// krinor control logic, clocked by the reference.
// It holds the register map, decodes the TDC code on the falling edge, runs
// the PI filter that sets the fine code, detects lock and sequences start-up,
// the move to the ring and the NOR prescaler check. Every output is a
// flip-flop output with a reset value.
module kr_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div,
  input  logic        ps,
  input  logic [31:0] q,
  input  logic        nor_ok,
  input  logic        ring_ack,
  input  logic        wr_en,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  output logic [5:0]  band,
  output logic [6:0]  fine,
  output logic [2:0]  m,
  output logic [2:0]  s,
  output logic        sel_nor,
  output logic        run_nor,
  output logic        sel_ring,
  output logic        dco_en,
  output logic        bias_en,
  output logic        div_rst,
  output logic        lock
);

  // Loop gain readback in Q2.6. It stays at 1.0 until the gain trim exists.
  localparam logic [7:0] LOOP_GAIN = 8'h40;
  localparam logic [3:0] N_BASE    = 4'd12;

  logic        enable, nor_allow, preset;
  logic [2:0]  div_m, div_s;
  logic [5:0]  band_preset;
  logic [6:0]  fine_preset;
  logic [2:0]  lock_code, window_code;
  logic [1:0]  settle_code;
  logic [2:0]  nor_low, nor_high;
  logic        nor_fail_clear;
  logic        nor_fail;
  logic [3:0]  state_code;

  logic signed [5:0] error;
  logic [16:0] integral;
  logic        loop_run, track;
  logic [9:0]  qualify;
  logic [4:0]  n_next;
  logic        nor_eligible;
  logic        div_hold;
  logic [1:0]  nor_ok_sync, ring_ack_sync;

  // div and ps feed the reference-loss detector and band search, which
  // this revision does not contain yet. The integral's last bit is below
  // the readback resolution.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_bits;
  assign unused_bits = div ^ ps ^ integral[0];
  /* verilator lint_on UNUSEDSIGNAL */

  // input synchronisers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      nor_ok_sync   <= 2'b00;
      ring_ack_sync <= 2'b00;
    end else begin
      nor_ok_sync   <= {nor_ok_sync[0], nor_ok};
      ring_ack_sync <= {ring_ack_sync[0], ring_ack};
    end
  end

  kr_regs regs (
    .clk(ref_clk), .rst_n, .wr_en, .addr, .wdata, .rdata,
    .enable, .nor_allow, .preset, .div_m, .div_s, .band_preset, .fine_preset,
    .lock_code, .window_code, .settle_code, .nor_low, .nor_high, .nor_fail_clear,
    .lock, .ref_lost(1'b0), .nor_active(sel_nor), .cal_fail(1'b0), .nor_fail,
    .ring_on(sel_ring && ring_ack_sync[1]), .band, .fine, .integral(integral[16:1]),
    .loop_gain(LOOP_GAIN), .seq_state(state_code)
  );

  kr_tdc_capture tdc_capture (.clk(ref_clk), .rst_n, .q, .error);

  assign qualify = 10'd4 << lock_code;

  kr_lockdet lockdet (
    .clk(ref_clk), .rst_n, .run(loop_run), .error, .qualify, .lock
  );

  kr_filter filter (
    .clk(ref_clk), .rst_n, .run(loop_run), .track, .error, .fine_preset,
    .fine, .integral
  );

  // NOR window on the programmed N
  assign n_next       = 5'(div_m) * 5'd4 + 5'(div_s);
  assign nor_eligible = n_next >= 5'(N_BASE) + 5'(nor_low) &&
                        n_next <= 5'(N_BASE) + 5'(nor_high);

  kr_seq seq (
    .clk(ref_clk), .rst_n, .enable, .preset, .nor_allow, .nor_eligible,
    .settle_code, .window_code, .lock, .nor_ok(nor_ok_sync[1]),
    .ring_ack(ring_ack_sync[1]), .nor_fail_clear,
    .bias_en, .dco_en, .div_rst, .loop_run, .track, .sel_ring, .run_nor,
    .sel_nor, .nor_fail, .state_code
  );

  // Divider ratio. A new N outside the NOR window waits until the NOR
  // prescaler has stopped, so it never divides outside its window.
  assign div_hold = run_nor && !nor_eligible;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      m <= 3'd4;
      s <= 3'd0;
    end else if (!div_hold) begin
      m <= div_m;
      s <= div_s;
    end
  end

  // band preset, loaded while the loop is open
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)         band <= 6'd32;
    else if (!loop_run) band <= band_preset;
  end

endmodule

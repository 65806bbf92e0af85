`timescale 1ns / 1ps
// krinor control logic, clocked by the reference.
// It holds the register map, decodes the TDC code on the falling edge and
// runs the PI filter that sets the fine code. The sequencer takes the loop
// through band search, acquisition, gain trim and lock, onto the ring and the
// NOR prescaler, and back when lock, N or the reference is lost. Band search
// counts on ps and the reference-loss detector runs on div.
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

  localparam logic [3:0]  N_BASE = 4'd12;

  // After the bias settle the ring still drifts by up to about 130 ppm/us
  // (schematic drift runs of runs/ring-drift.md), so band search lets it run
  // 16 cycles before the first count.
  localparam logic [10:0] RUN_IN = 11'd16;

  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] BIAS      = 4'd1;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] START     = 4'd3;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] TRIM      = 4'd5;
  localparam logic [3:0] QUALIFY   = 4'd6;
  localparam logic [3:0] RING      = 4'd7;
  localparam logic [3:0] FALLBACK  = 4'd8;
  localparam logic [3:0] NOR_CHECK = 4'd9;
  localparam logic [3:0] NOR_MODE  = 4'd10;
  localparam logic [3:0] NOR_LEAVE = 4'd11;
  localparam logic [3:0] BYPASS    = 4'd12;

  logic        enable, nor_allow, preset;
  logic [2:0]  div_m, div_s;
  logic [5:0]  band_preset;
  logic [6:0]  fine_preset;
  logic [2:0]  lock_code, window_code;
  logic [1:0]  settle_code;
  logic [2:0]  nor_low, nor_high;
  logic        nor_fail_clear, div_changed;
  logic        nor_fail, cal_fail, resume;
  logic [3:0]  state_code;

  logic signed [5:0] error;
  logic [16:0] integral;
  logic [9:0]  qualify;
  logic [4:0]  n_next;
  logic        nor_eligible;
  logic [1:0]  nor_ok_sync, ring_ack_sync;
  logic        hold, lock_rst_n;
  logic        lock_next, settled, centred, steady;

  logic        closed, track, tracking, arm, counting, stepping;
  logic        filter_load, filter_run, filter_trim;
  logic [16:0] load_value;
  logic signed [18:0] shift;
  logic        rail_up, rail_down, step_up, step_down;
  logic [5:0]  after_step;

  logic [5:0]  search_band;
  logic [6:0]  search_fine;
  logic        search_done, search_fail;
  logic [16:0] search_integral;
  logic [17:0] band_step;

  logic signed [4:0] trim_offset;
  logic        trim_ramp, trim_done, trim_fail, trimmed;
  logic [7:0]  loop_gain;
  logic [9:0]  inverse_gain;

  // The integral's last bit is below the readback resolution, and the band
  // step reads back in whole fine codes.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_bits;
  assign unused_bits = integral[0] ^ (^band_step[9:0]);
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
    .div_changed,
    .lock, .ref_lost(hold && state_code != IDLE), .nor_active(sel_nor), .cal_fail, .nor_fail,
    .ring_on(sel_ring && ring_ack_sync[1]), .band, .fine, .integral(integral[16:1]),
    .loop_gain, .band_step(band_step[17:10]), .seq_state(state_code)
  );

  kr_tdc_capture tdc_capture (.clk(ref_clk), .rst_n, .q, .error);

  // reference loss, which also clears the lock flag at once
  kr_refloss refloss (.ref_clk, .div, .rst_n, .lock, .hold);

  assign lock_rst_n = rst_n && !hold;

  // state decodes
  assign tracking = state_code == QUALIFY || state_code == RING || state_code == FALLBACK ||
                    state_code == NOR_CHECK || state_code == NOR_MODE || state_code == NOR_LEAVE;
  assign closed   = state_code == ACQUIRE || tracking;
  assign arm      = tracking;
  assign counting = closed;
  assign stepping = closed && state_code != NOR_LEAVE && !hold;

  assign qualify = 10'd4 << lock_code;
  // phase centred and integral steady, for the gain trim
  assign centred = error >= -6'sd1 && error <= 6'sd1 && steady;

  kr_lockdet lockdet (
    .clk(ref_clk), .rst_n(lock_rst_n), .run(counting), .arm, .error, .qualify,
    .lock, .lock_next, .settled
  );

  kr_search search (
    .clk(ref_clk), .rst_n, .run(state_code == SEARCH), .ps, .m, .run_in(RUN_IN),
    .band(search_band), .fine(search_fine), .done(search_done), .fail(search_fail),
    .integral_preset(search_integral), .band_step
  );

  kr_trim trim (
    .clk(ref_clk), .rst_n, .run(state_code == TRIM), .clear(state_code == IDLE || state_code == BYPASS),
    .error, .offset(trim_offset), .ramp(trim_ramp), .done(trim_done), .fail(trim_fail), .trimmed,
    .gain(loop_gain), .inverse(inverse_gain)
  );

  // Filter control. The preset codes are loaded while the loop is open, the
  // search codes during band search, and the search result as the counters
  // start. After a reference loss the restored integral is kept instead.
  // Once the trim's ramp is over, the acquisition set holds the phase while
  // the trim divides.
  assign filter_load = state_code == IDLE || state_code == BIAS || state_code == SEARCH ||
                       (state_code == START && !resume);
  assign filter_trim = state_code == TRIM && trim_ramp;
  assign filter_run  = closed || (state_code == TRIM && !trim_ramp);
  assign track       = tracking && after_step == '0;

  always_comb begin
    if (state_code == SEARCH)                  load_value = {search_fine, 10'd0};
    else if (state_code == START && !preset)   load_value = search_integral;
    else                                       load_value = {fine_preset, 10'd0};
  end

  // band step at a rail, with the integral shifted in the same update
  assign step_up   = stepping && rail_up && band != 6'd63;
  assign step_down = stepping && rail_down && band != 6'd0;

  always_comb begin
    if (step_up)        shift = -$signed({1'b0, band_step});
    else if (step_down) shift = $signed({1'b0, band_step});
    else                shift = '0;
  end

  // The band step is measured to about a tenth, so the fine code can land a
  // few codes off after a step. The acquisition set pulls that in for 64
  // cycles before the tracking set takes over again, to keep the phase error
  // inside the lock window.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                    after_step <= '0;
    else if (step_up || step_down) after_step <= '1;
    else if (after_step != '0)     after_step <= after_step - 6'd1;
  end

  kr_filter filter (
    .clk(ref_clk), .rst_n, .load(filter_load), .load_value, .run(filter_run), .track,
    .trim(filter_trim), .trim_offset, .hold, .shift, .inverse_gain, .error,
    .fine, .integral, .rail_up, .rail_down, .steady
  );

  // NOR window on the programmed N
  assign n_next       = 5'(div_m) * 5'd4 + 5'(div_s);
  assign nor_eligible = n_next >= 5'(N_BASE) + 5'(nor_low) &&
                        n_next <= 5'(N_BASE) + 5'(nor_high);

  kr_seq seq (
    .clk(ref_clk), .rst_n, .enable, .preset, .nor_allow, .nor_eligible,
    .settle_code, .window_code, .lock, .lock_next, .settled, .centred,
    .nor_ok(nor_ok_sync[1]), .ring_ack(ring_ack_sync[1]), .nor_fail_clear,
    .div_changed, .search_done, .search_fail, .trim_done, .trim_fail, .trimmed, .hold,
    .bias_en, .dco_en, .div_rst, .sel_ring, .run_nor, .sel_nor, .nor_fail, .cal_fail,
    .resume, .state_code
  );

  // A new N reaches the counters only while the NOR prescaler is stopped, so
  // it never divides outside its window.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      m <= 3'd4;
      s <= 3'd0;
    end else if (!run_nor) begin
      m <= div_m;
      s <= div_s;
    end
  end

  // band code
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                                  band <= 6'd32;
    else if (state_code == IDLE || state_code == BIAS) band <= band_preset;
    else if (state_code == SEARCH)               band <= search_band;
    else if (state_code == START && !resume)     band <= preset ? band_preset : search_band;
    else if (step_up)                            band <= band + 6'd1;
    else if (step_down)                          band <= band - 6'd1;
  end

endmodule

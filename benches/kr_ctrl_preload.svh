// State loads of kr_ctrl for benches, with the kr_ctrl instance named ctrl in scope

// Gain trim result alone, for benches that start from preset codes with the
// loop gain already known. Called while the sequencer is about to leave
// ACQUIRE for TRIM, it sends it to QUALIFY instead.
task automatic kr_ctrl_load_trim(input int gain_q6);
  ctrl.trim.trimmed = 1'b1;
  ctrl.trim.gain = 8'(gain_q6);
  ctrl.trim.inverse = 10'((256 * 64 + gain_q6 / 2) / gain_q6);
endtask

// Lock. Call at a ref_clk edge. The
// load happens 1 ps after the call, behind the flip-flop updates of that
// edge, so the next rising edge runs from it. The logic is left enabled in
// PRESET with the gain trimmed, locked with a full qualification count, the
// output on the ring, the static prescaler selected and the NOR check
// running at N = 16 with a four-cycle window. The synchronised nor_ok and
// ring_ack copy the inputs as they are at the call. A NOR counter that
// already runs and agrees opens the window on the next edge, so sel_nor
// rises five cycles later; one still parked at the call opens it when nor_ok
// rises, about four cycles later.
task automatic kr_ctrl_preload_locked(input int band, input int fine, input int integral_q10,
                                      input int gain_q6);
  #1ps;

  // registers
  ctrl.regs.enable = 1'b1;
  ctrl.regs.nor_allow = 1'b1;
  ctrl.regs.preset = 1'b1;
  ctrl.regs.div_m = 3'd4;
  ctrl.regs.div_s = 3'd0;
  ctrl.regs.band_preset = 6'(band);
  ctrl.regs.fine_preset = 7'(fine);
  ctrl.regs.lock_code = 3'd3;
  ctrl.regs.window_code = 3'd0;
  ctrl.regs.nor_low = 3'd0;
  ctrl.regs.nor_high = 3'd4;

  // codes and divider
  ctrl.m = 3'd4;
  ctrl.s = 3'd0;
  ctrl.band = 6'(band);
  ctrl.filter.integral = 17'(integral_q10);
  ctrl.filter.fine = 7'(fine);
  for (int k = 0; k < 4; k++) ctrl.filter.history[k] = 17'(integral_q10);
  ctrl.filter.rail_count = '0;
  ctrl.filter.dither = 10'd512;

  kr_ctrl_load_trim(gain_q6);

  // lock detector
  ctrl.lockdet.good = 10'd32;
  ctrl.lockdet.bad = '0;
  ctrl.lockdet.lock = 1'b1;

  // reference-loss detector idle
  ctrl.refloss.hold_sync = 2'b00;
  ctrl.refloss.clear_request = 1'b0;
  ctrl.refloss.wait_count = '0;

  // synchronisers
  ctrl.nor_ok_sync = {2{ctrl.nor_ok}};
  ctrl.ring_ack_sync = {2{ctrl.ring_ack}};

  // sequencer in the NOR check, window count at zero
  ctrl.seq.state = 4'd9;  // NOR_CHECK
  ctrl.seq.count = '0;
  ctrl.seq.seen = 1'b0;
  ctrl.seq.unlocked = '0;
  ctrl.seq.misses = '0;
  ctrl.seq.ring = 1'b1;
  ctrl.seq.resume = 1'b0;
  ctrl.seq.leave_to = 4'd8;  // FALLBACK
  ctrl.seq.nor_fail = 1'b0;
  ctrl.seq.cal_fail = 1'b0;
  ctrl.seq.bias_en = 1'b1;
  ctrl.seq.dco_en = 1'b1;
  ctrl.seq.div_rst = 1'b0;
  ctrl.seq.sel_ring = 1'b1;
  ctrl.seq.run_nor = 1'b1;
  ctrl.seq.sel_nor = 1'b0;
endtask

`timescale 1ns / 1fs
// The real kr_ctrl closed around the real-number ring, divider, TDC and output
// multiplexer, for Verilator. Plusargs give the block parameters and the run
// (lock from a cold start, phase modulation of the reference in lock, a lost
// reference, a step on the ring's supply in lock, or a start from a loaded
// state), and every ref edge, div edge, code and sequencer state goes to a
// record file that krinor/model.py measures.
module kr_model_top;

  // run
  string scenario = "lock";
  string record_path = "model.txt";
  string table_path = "";
  string tones_path = "";
  int    divide_n = 16;
  int    nor_mode = 1;
  real   t_ref = 16.0;
  real   run_us = 60.0;
  real   hold_us = 4.0;
  real   loss_us = 20.0;
  real   supply_step_mv = 0.0;
  real   supply_us = 6.0;

  // start state
  int    start_band = 0;
  int    start_fine = 64;
  int    start_integral_q10 = 64 * 1024;
  int    start_gain_q6 = 64;
  real   start_error_ns = 0.0;
  int    start_cycles = 24;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        wr_en = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [7:0]  wdata = 8'd0;
  logic        nor_fault = 1'b0;
  logic        release_blocks = 1'b1;

  logic [7:0]  rdata;
  logic [5:0]  band;
  logic [6:0]  fine;
  logic [2:0]  m, s;
  logic        sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;
  logic        ck, div, ps, nor_ok, ring_ack, use_nor, at_tc;
  logic [31:0] q;
  logic [4:0]  n_loaded;

  kr_ctrl ctrl (
    .ref_clk, .rst_n, .div, .ps, .q, .nor_ok, .ring_ack, .wr_en, .addr, .wdata,
    .rdata, .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en,
    .bias_en, .div_rst, .lock
  );

  kr_dco_model dco (.en(dco_en && release_blocks), .band, .fine, .ck);

  kr_div_model divider (
    .ck, .rst(div_rst || !release_blocks), .m, .s, .sel_nor, .run_nor, .nor_fault,
    .div, .ps, .nor_ok, .use_nor, .at_tc, .n_loaded
  );

  kr_tdc_model tdc (.ref_clk, .div, .q);

  kr_mux_model mux (.ck, .rst_n, .sel_ring, .ring_ack);

`ifdef KR_PRELOAD
  `include "kr_ctrl_preload.svh"
`endif

  // reference source
  real    modulation_hz = 0.0;
  real    modulation_from = 0.0;
  real    modulation_ns = 0.0;
  real    ref_delay = 0.0;
  bit     ref_stop = 1'b0;
  real    ref_missing = -1.0;
  real    ref_time;
  longint ref_half = 0;

  function automatic real phase_ns(input real at);
    if (modulation_hz <= 0.0 || at < modulation_from) return 0.0;
    return modulation_ns * $sin(2.0 * 3.14159265358979 * modulation_hz * (at - modulation_from) * 1.0e-9);
  endfunction

  initial begin
    forever begin
      ref_half++;
      ref_time = ref_half * t_ref / 2.0 + ref_delay;
      ref_time = ref_time + phase_ns(ref_time);
      #(ref_time - $realtime);
      if (!ref_stop) ref_clk = ~ref_clk;
      else if (ref_clk === 1'b0 && ref_missing < 0.0) ref_missing = ref_time;
      else if (ref_clk === 1'b1) ref_clk = 1'b0;
    end
  end

  // record
  int  record;
  int  ck_edges = 0;
  real ck_last = 0.0;

  real last_rise = 0.0;

  always @(posedge bias_en) dco.bias_on_at = $realtime;

  always @(posedge ref_clk) last_rise = $realtime;

  always @(posedge ck) begin
    ck_edges++;
    ck_last = $realtime;
  end

  always @(posedge ref_clk) if (record != 0)
    $fdisplay(record, "R %.6f %0d %0d %0d %0d %0d %0d %0d", $realtime, band, fine, lock,
              sel_ring, use_nor, $countones(q) - 16, rdata);

  always @(posedge div) if (record != 0)
    $fdisplay(record, "D %.6f", $realtime);

  always @(lock) if (record != 0)
    $fdisplay(record, "K %.6f %0d", $realtime, lock);

  // sequencer states, and the band search's steps, whose first ends its run-in
  always @(ctrl.state_code) if (record != 0)
    $fdisplay(record, "Q %.6f %0d", $realtime, ctrl.state_code);

  always @(ctrl.search.phase) if (record != 0 && ctrl.state_code == 4'd2)
    $fdisplay(record, "B %.6f %0d", $realtime, ctrl.search.phase);

  // register access
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    #1;
    wr_en = 1'b1;
    addr  = address;
    wdata = data;
    @(posedge ref_clk);
    #1;
    wr_en = 1'b0;
  endtask

  function automatic logic [7:0] div_code(input int n);
    return n == 16 ? 8'h20 : 8'((3 << 3) | (n - 12));
  endfunction

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Waits on a timer, so that it ends while the reference is stopped.
  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic cold_start();
    rst_n = 1'b0;
    wait_cycles(4);
    #1;
    rst_n = 1'b1;
    write_reg(3'd1, div_code(divide_n));
    $fdisplay(record, "E %.6f enable", $realtime + t_ref);
    write_reg(3'd0, nor_mode != 0 ? 8'h03 : 8'h01);
  endtask

  // lock in the chosen mode, then hold_us more
  task automatic settle_in_mode(output bit ok);
    real limit;
    limit = $realtime + run_us * 1000.0;
    ok = 1'b0;
    while ($realtime < limit && !ok) begin
      @(posedge ref_clk);
      ok = lock === 1'b1 && ring_ack === 1'b1 && (nor_mode == 0 || use_nor === 1'b1);
    end
    if (ok) begin
      $fdisplay(record, "H %.6f in mode", $realtime);
      wait_until($realtime + hold_us * 1000.0);
    end
  endtask

  // sinusoidal phase modulation, one tone after another
  task automatic response();
    int  tones, code;
    real frequency, settle_ns, measure_ns, size_ns;
    tones = $fopen(tones_path, "r");
    if (tones == 0) $fatal(1, "kr_model_top: cannot open %s", tones_path);
    while (!$feof(tones)) begin
      code = $fscanf(tones, "%f %f %f %f\n", frequency, settle_ns, measure_ns, size_ns);
      if (code == 4) begin
        @(posedge ref_clk);
        modulation_ns = size_ns;
        modulation_hz = frequency;
        modulation_from = $realtime + t_ref;
        $fdisplay(record, "M %.6f %.6f %.3f %.6f", modulation_from, frequency, settle_ns, size_ns);
        wait_until(modulation_from + settle_ns + measure_ns + 2.0 * t_ref);
      end else if (code > 0) begin
        $fatal(1, "kr_model_top: bad tone in %s", tones_path);
      end
    end
    $fclose(tones);
    modulation_hz = 0.0;
  endtask

  // the reference stops after a falling edge
  task automatic lose_reference();
    real tick, stop;
    @(negedge ref_clk);
    ref_stop = 1'b1;
    stop = $realtime + (loss_us + 1.0) * 1000.0;
    tick = $realtime;
    $fdisplay(record, "L %.6f loss", $realtime);
    while ($realtime < stop) begin
      $fdisplay(record, "F %.6f %0d %.6f %0d %0d", $realtime, ck_edges, ck_last, lock, fine);
      tick = tick + t_ref;
      wait_until(tick);
    end
    $fdisplay(record, "X %.6f %.6f", $realtime, ref_missing);
  endtask

  // step on the ring's supply in lock, then a tick every reference period
  task automatic step_supply();
    real tick, stop;
    @(posedge ref_clk);
    dco.supply_step_v = supply_step_mv * 1.0e-3;
    dco.supply_step_at = $realtime;
    $fdisplay(record, "P %.6f supply %.3f mV", $realtime, supply_step_mv);
    stop = $realtime + supply_us * 1000.0 + t_ref;
    tick = $realtime;
    while ($realtime < stop) begin
      $fdisplay(record, "F %.6f %0d %.6f %0d %0d", $realtime, ck_edges, ck_last, lock, fine);
      tick = tick + t_ref;
      wait_until(tick);
    end
  endtask

  // logic loaded in lock, the first divider edge start_error_ns after its ref edge
  task automatic start_locked();
`ifdef KR_PRELOAD
    real period, release_at, edge_at;
    release_blocks = 1'b0;
    rst_n = 1'b0;
    wait_cycles(4);
    #1;
    rst_n = 1'b1;
    write_reg(3'd1, div_code(divide_n));
    @(posedge ref_clk);
    band_check = 1'b0;
    kr_ctrl_preload_locked(start_band, start_fine, start_integral_q10, start_gain_q6);
    mux.stage = 1'b1;
    mux.ring_ack = 1'b1;
    period = dco.period_ns(start_band, start_fine);
    edge_at = last_rise + t_ref + start_error_ns;
    release_at = edge_at - (divide_n - 0.5) * period - divider.ck_to_div;
    if (release_at < $realtime) begin
      edge_at = edge_at + t_ref;
      release_at = release_at + t_ref;
    end
    $fdisplay(record, "S %.6f %.6f", release_at, edge_at);
    fork
      begin
        @(posedge ref_clk);
        #1;
        band_check = 1'b1;
      end
    join_none
    wait_until(release_at);
    release_blocks = 1'b1;
    wait_cycles(start_cycles);
`else
    $fatal(1, "kr_model_top: built without kr_ctrl_preload_locked");
`endif
  endtask

  // Configuration waits for the models' own initial blocks, which fill in
  // their defaults at time zero.
  initial begin
    real value;
    int  number;
    #0.1;
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("record=%s", record_path));
    void'($value$plusargs("table=%s", table_path));
    void'($value$plusargs("tones=%s", tones_path));
    void'($value$plusargs("n=%d", divide_n));
    void'($value$plusargs("nor=%d", nor_mode));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("hold_us=%f", hold_us));
    void'($value$plusargs("loss_us=%f", loss_us));
    void'($value$plusargs("supply_step_mv=%f", supply_step_mv));
    void'($value$plusargs("supply_us=%f", supply_us));
    void'($value$plusargs("start_band=%d", start_band));
    void'($value$plusargs("start_fine=%d", start_fine));
    void'($value$plusargs("start_integral=%d", start_integral_q10));
    void'($value$plusargs("start_gain=%d", start_gain_q6));
    void'($value$plusargs("start_error_ns=%f", start_error_ns));
    void'($value$plusargs("start_cycles=%d", start_cycles));
    if ($value$plusargs("tdc_step_ns=%f", value)) tdc.step = value;
    if ($value$plusargs("tdc_offset_ns=%f", value)) tdc.offset = value;
    if ($value$plusargs("ck_to_div_ns=%f", value)) begin
      divider.ck_to_div = value;
      divider.ck_to_div_nor = value;
    end
    if ($value$plusargs("ck_to_div_nor_ns=%f", value)) divider.ck_to_div_nor = value;
    if ($value$plusargs("ck_to_ps_ns=%f", value)) divider.ck_to_ps = value;
    if ($value$plusargs("nor_min_hz=%f", value)) divider.nor_f_min_hz = value;
    if ($value$plusargs("nor_max_hz=%f", value)) divider.nor_f_max_hz = value;
    if ($value$plusargs("drift_ppm_per_us=%f", value)) dco.drift_ppm_per_us = value;
    if ($value$plusargs("drift_us=%f", value)) dco.drift_us = value;
    if ($value$plusargs("settle_ppm=%f", value)) dco.settle_ppm = value;
    if ($value$plusargs("settle_tau_us=%f", value)) dco.settle_tau_us = value;
    if ($value$plusargs("pushing_hz_per_v=%f", value)) dco.pushing_hz_per_v = value;
    if ($value$plusargs("supply_tau_ns=%f", value)) dco.supply_tau_ns = value;
    if ($value$plusargs("nor_fault=%d", number)) nor_fault = number != 0;
    if (table_path != "") dco.load_table(table_path);
  end

  initial begin
    bit ok;
    #0.5;
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "kr_model_top: cannot write %s", record_path);
    $fdisplay(record, "C %s %0d %0d", scenario, divide_n, nor_mode);

    if (scenario == "start") begin
      start_locked();
    end else begin
      cold_start();
      settle_in_mode(ok);
      if (ok && scenario == "response") response();
      if (ok && scenario == "loss") lose_reference();
      if (ok && scenario == "supply") step_supply();
      if (!ok) $fdisplay(record, "N %.6f no lock in mode", $realtime);
    end

    $fdisplay(record, "Z %.6f end", $realtime);
    $fclose(record);
    $finish;
  end

  // invariants of the closed loop
  bit  band_check = 1'b1;
  int  rail_cycles = 0;
  int  fine_changes = 0;
  logic [5:0] band_before;
  logic [6:0] fine_before;

  // The band steps once the integral has sat in its rail zone for 32 cycles. The output code can stand
  // several codes inside the zone then, by the proportional term of a large phase error, so the zone is
  // read on the integral, 16 codes deep.
  always @(posedge ref_clk) begin
    if (ctrl.integral[16:10] <= 7'd15 || ctrl.integral[16:10] >= 7'd112) rail_cycles <= rail_cycles + 1;
    else rail_cycles <= 0;
    band_before <= band;
    fine_before <= fine;
  end

  always @(negedge ref_clk) if (rst_n) begin
    assert ((^{band, fine, m, s, sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock}) !== 1'bx)
      else $error("kr_model_top: unknown output of kr_ctrl");
    assert ((m == 3'd3 && s <= 3'd3) || (m == 3'd4 && s == 3'd0))
      else $error("kr_model_top: illegal divider pair m=%0d s=%0d", m, s);
    if (use_nor) begin
      assert (n_loaded >= 5'd12 + 5'(ctrl.regs.nor_low) && n_loaded <= 5'd12 + 5'(ctrl.regs.nor_high))
        else $error("kr_model_top: NOR prescaler at N = %0d outside its window", n_loaded);
    end
    if (band_check && band != band_before && (lock || sel_ring)) begin
      assert ((band == band_before + 6'd1 || band + 6'd1 == band_before) && rail_cycles >= 32)
        else $error("kr_model_top: band %0d to %0d in lock, fine %0d, integral %0d for %0d cycles near a rail",
                    band_before, band, fine_before, ctrl.integral[16:10], rail_cycles);
    end
  end

  // During a reference loss the fine code may be restored once, then holds.
  always @(fine) if (ref_stop && ref_missing >= 0.0 && $realtime > ref_missing + 4.0 * t_ref) begin
    fine_changes++;
    assert (fine_changes <= 1)
      else $error("kr_model_top: fine code moved to %0d during a reference loss", fine);
  end

  always @(band) if (ref_stop && ref_missing >= 0.0) begin
    assert (0)
      else $error("kr_model_top: band moved to %0d during a reference loss", band);
  end

endmodule

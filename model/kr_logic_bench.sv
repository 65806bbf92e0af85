`timescale 1ns / 1fs
// Logic bench: the real kr_ctrl closed around the real-number ring, divider,
// TDC and output mux, run through its sequences case by case. Each case prints
// CASE_BEGIN and one CASE line with its verdict; krinor/logic.py counts them.
module kr_logic_bench #(
  parameter real T_REF         = 16.0,
  parameter real T_BASE        = 0.475,
  parameter real T_BAND        = 0.0278,
  parameter real T_FINE        = 0.000385,
  parameter real TDC_STEP      = 0.0218,
  parameter real TDC_OFFSET    = -0.022,
  parameter real CK_TO_DIV     = 0.1615,
  parameter real CK_TO_DIV_NOR = 0.1577,
  parameter real PATH_STATIC   = 0.3069,
  parameter real PATH_NOR      = 0.3632
) ();

  localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, FINE = 3'd3,
                         TIMING = 3'd4, NORWIN = 3'd5, STATUS = 3'd6, CODE = 3'd7;
  localparam logic [3:0] SEARCH = 4'd2, TRIM = 4'd5, NOR_CHECK = 4'd9, NOR_MODE = 4'd10,
                         BYPASS = 4'd12, RECOVER = 4'd13, FAIL = 4'd14;
  localparam real K_DESIGN = 0.256;

  logic        ref_clk = 1'b0;
  logic        ref_on = 1'b1;
  logic        rst_n;
  logic        wr_en = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [7:0]  wdata = 8'd0;
  logic        nor_fault = 1'b0;

  logic [7:0]  rdata;
  logic [5:0]  band;
  logic [6:0]  fine;
  logic [2:0]  m, s;
  logic        sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;
  logic        ck, div, ps, nor_ok, ring_ack, use_nor, at_tc;
  logic [31:0] q;
  logic [4:0]  n_loaded;

  // A stopped reference finishes its high phase and stays low.
  always begin
    #(T_REF / 2.0);
    if (ref_on || ref_clk) ref_clk = ~ref_clk;
  end

  kr_ctrl ctrl (
    .ref_clk, .rst_n, .div, .ps, .q, .nor_ok, .ring_ack, .wr_en, .addr, .wdata,
    .rdata, .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en,
    .bias_en, .div_rst, .lock
  );

  kr_dco_model #(.T_BASE(T_BASE), .T_BAND(T_BAND), .T_FINE(T_FINE)) dco (
    .en(dco_en), .band, .fine, .ck
  );

  kr_div_model #(.CK_TO_DIV(CK_TO_DIV), .CK_TO_DIV_NOR(CK_TO_DIV_NOR),
                 .PATH_STATIC(PATH_STATIC), .PATH_NOR(PATH_NOR)) divider (
    .ck, .rst(div_rst), .m, .s, .sel_nor, .run_nor, .nor_fault, .div, .ps,
    .nor_ok, .use_nor, .at_tc, .n_loaded
  );

  kr_tdc_model #(.STEP(TDC_STEP), .T_REF(T_REF), .OFFSET(TDC_OFFSET)) tdc (
    .ref_clk, .div, .q
  );

  kr_mux_model mux (.ck, .rst_n, .sel_ring, .ring_ack);

  // case bookkeeping
  string case_name;
  int    case_errors;
  int    case_checks;
  bit    checking = 1'b0;
  int    cases_run = 0;

  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
    case_checks = 0;
    $display("CASE_BEGIN %s", name);
  endtask

  task automatic end_case(input string detail);
    $display("CASE %s %s %s", case_name, case_errors == 0 && case_checks > 0 ? "pass" : "FAIL", detail);
    cases_run++;
  endtask

  task automatic fail(input string what);
    case_errors++;
    if (case_errors <= 10) $display("MISS %0.1f ns %s: %s", $realtime, case_name, what);
  endtask

  task automatic check(input bit condition, input string what);
    case_checks++;
    if (!condition) fail(what);
  endtask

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

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(posedge ref_clk);
    #1;
    addr = address;
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1;
    data = rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  function automatic logic [7:0] div_code(input int n);
    return n == 16 ? 8'h20 : 8'((3 << 3) | (n - 12));
  endfunction

  // ring table as the bench parameters give it
  task automatic straight_bands();
    for (int b = 0; b < 64; b++) begin
      dco.t0[b]   = T_BASE + T_BAND * b;
      dco.t127[b] = dco.t0[b] + 127.0 * T_FINE;
      dco.bow[b]  = 0.0;
    end
  endtask

  // Bands that put band `placed` at fine 64 `below_mhz` under the target of
  // N, with steps of `step_mhz` at the target and the bench's fine step.
  task automatic placed_bands(input int n, input int placed, input real below_mhz,
                              input real step_mhz);
    real f_target, t_placed, t_step;
    f_target = n / T_REF;
    t_placed = 1.0 / (f_target - below_mhz * 1.0e-3);
    t_step   = 1.0 / (f_target - below_mhz * 1.0e-3) - 1.0 / (f_target - below_mhz * 1.0e-3 + step_mhz * 1.0e-3);
    for (int b = 0; b < 64; b++) begin
      dco.t0[b]   = t_placed + t_step * (b - placed) - 64.0 * T_FINE;
      dco.t127[b] = dco.t0[b] + 127.0 * T_FINE;
      dco.bow[b]  = 0.0;
    end
  endtask

  // Band whose fine 64 lies nearest the target of N
  function automatic int target_band(input int n);
    return $rtoi((T_REF / n - T_BASE - 64.0 * T_FINE) / T_BAND + 0.5);
  endfunction

  task automatic reset_all();
    checking = 1'b0;
    ref_on = 1'b1;
    nor_fault = 1'b0;
    tdc.offset = TDC_OFFSET;
    tdc.step = TDC_STEP;
    dco.drift_ppm_per_us = 0.0;
    straight_bands();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    checking = 1'b1;
  endtask

  // the loop gain that the trim should read
  function automatic real expected_gain(input int n);
    return n * T_FINE / TDC_STEP / K_DESIGN;
  endfunction

  // wait up to LIMIT reference cycles for CONDITION
  `define WAIT_FOR(CONDITION, LIMIT, WHAT) \
    begin \
      int waited; \
      waited = 0; \
      while (!(CONDITION) && waited < (LIMIT)) begin \
        @(posedge ref_clk); \
        waited++; \
      end \
      #1; \
      check(CONDITION, $sformatf("%s not within %0d cycles", WHAT, LIMIT)); \
    end

  // invariants, checked in every case
  logic [33:0] outputs;
  logic        lock_before, sel_nor_before;
  logic [5:0]  band_before;
  logic [6:0]  fine_before;
  logic [3:0]  state_before;
  int          unlocked_nor;
  bit          searched;
  int          lock_drops;
  int          cal_fail_cycles;
  int          trim_readings;
  int          trim_slope;

  assign outputs = {rdata, band, fine, m, s, sel_nor, run_nor, sel_ring, dco_en,
                    bias_en, div_rst, lock};

  always @(posedge ref_clk) begin
    lock_before    <= lock;
    sel_nor_before <= sel_nor;
    band_before    <= band;
    fine_before    <= fine;
    state_before   <= ctrl.state_code;
  end

  always @(posedge ref_clk) if (checking) begin
    #0.5;
    case_checks++;
    if ((^outputs) === 1'bx) fail($sformatf("unknown output %b", outputs));
    if (!((m == 3'd3 && s <= 3'd3) || (m == 3'd4 && s == 3'd0)))
      fail($sformatf("illegal divider pair m=%0d s=%0d", m, s));
    if (sel_nor && !run_nor) fail("sel_nor without run_nor");
    if (use_nor && !run_nor) fail("NOR prescaler stopped while selected");
    if (sel_nor && !sel_nor_before && lock_before && !lock)
      fail("switch to the NOR counter on an edge where lock fell");
    if (lock && ctrl.state_code == TRIM) fail("lock flag high during the gain trim");
    if (ctrl.cal_fail && (sel_ring || ring_ack)) fail("calibration failed with the output on the ring");
    if (band != band_before && ctrl.state_code != SEARCH && state_before != SEARCH &&
        ctrl.state_code != 4'd3 && state_before != 4'd3 && ctrl.state_code > 4'd1 &&
        band != band_before + 6'd1 && band != band_before - 6'd1)
      fail($sformatf("band jumped from %0d to %0d outside search", band_before, band));
    if (ctrl.hold && state_before != 4'd0 && ctrl.state_code != 4'd0 && fine != fine_before) fail("fine code moved while the reference is lost");
    if (use_nor && !lock) unlocked_nor++;
    else unlocked_nor = 0;
    if (unlocked_nor > 12) fail("NOR counter kept for 12 cycles without lock");
    if (ctrl.state_code == SEARCH) searched = 1'b1;
    if (lock_before && !lock) lock_drops++;
    if (ctrl.cal_fail) cal_fail_cycles++;
    if (ctrl.state_code == TRIM && state_before != TRIM) trim_readings++;
    if (ctrl.trim.done) trim_slope = ctrl.trim.slope;
  end

  always @(posedge use_nor) if (checking) begin
    case_checks++;
    if (!ctrl.nor_allow) fail("NOR prescaler selected with NOR mode not allowed");
  end

  always @(negedge dco_en) if (checking) begin
    case_checks++;
    if (ring_ack || sel_ring) fail("DCO stopped before the mux released the ring");
  end

  // Cold start: band search, acquisition, trim, lock, ring, NOR mode and a
  // quiet hold.
  task automatic start(input int n, input logic [7:0] ctrl_value, output real lock_us);
    real t0;
    write_reg(DIV, div_code(n));
    write_reg(TIMING, 8'he3);
    write_reg(NORWIN, 8'h40);
    t0 = $realtime;
    write_reg(CTRL, ctrl_value);
    `WAIT_FOR(lock === 1'b1, 3000, "lock")
    lock_us = ($realtime - t0) / 1000.0;
  endtask

  task automatic run_cold(input int n);
    real lock_us, gain, expected;
    int worst, fine_low, fine_high;
    logic [7:0] value;

    begin_case($sformatf("cold_n%0d", n));
    reset_all();
    start(n, 8'h03, lock_us);
    check(lock_us <= 25.0, $sformatf("lock after %0.2f us", lock_us));
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    worst = 0;
    lock_drops = 0;
    repeat (300) begin
      @(posedge ref_clk);
      if (ctrl.error > worst) worst = ctrl.error;
      if (-ctrl.error > worst) worst = -ctrl.error;
    end
    check(worst <= 3, $sformatf("error reached %0d steps in NOR mode", worst));
    check(lock_drops == 0 && lock === 1'b1, "lock dropped in NOR mode");
    check(fine >= 7'd8 && fine <= 7'd119, $sformatf("fine %0d near a rail", fine));
    check(dco.frequency_hz > 0.999 * n / T_REF * 1.0e9 && dco.frequency_hz < 1.001 * n / T_REF * 1.0e9,
          $sformatf("ring at %0.2f MHz", dco.frequency_hz / 1.0e6));
    write_reg(CTRL, 8'h43);
    read_reg(CODE, value);
    gain = value / 64.0;
    expected = expected_gain(n);
    check(gain > 0.88 * expected && gain < 1.12 * expected,
          $sformatf("trimmed gain %0.3f, expected %0.3f", gain, expected));
    read_reg(STATUS, value);
    check(value[0] && value[2] && !value[1] && !value[3] && value[6],
          $sformatf("STATUS %02h", value));
    end_case($sformatf("lock_us=%0.2f band=%0d fine=%0d gain=%0.3f expected=%0.3f worst_error=%0d",
                       lock_us, band, fine, gain, expected, worst));
  endtask

  // Calibration that cannot succeed: the failure flag, bypass, no lock.
  task automatic run_cal_fail(input string name, input int placed, input real below_mhz,
                              input real step_mhz, input real fine_scale, input real tdc_scale,
                              input int readings);
    logic [7:0] value;
    int ring_seen;
    int fail_state;
    begin_case(name);
    reset_all();
    if (placed >= 0) placed_bands(16, placed, below_mhz, step_mhz);
    for (int b = 0; b < 64; b++) begin
      dco.t0[b]   = dco.t0[b] + 64.0 * T_FINE * (1.0 - fine_scale);
      dco.t127[b] = dco.t0[b] + 127.0 * T_FINE * fine_scale;
    end
    tdc.step = TDC_STEP * tdc_scale;
    write_reg(DIV, div_code(16));
    trim_readings = 0;
    trim_slope = 0;
    write_reg(CTRL, 8'h03);
    ring_seen = 0;
    repeat (2500) begin
      @(posedge ref_clk);
      if (sel_ring || lock) ring_seen++;
    end
    read_reg(STATUS, value);
    check(value[3] === 1'b1, $sformatf("CAL_FAIL not set, STATUS %02h, state %0d", value, ctrl.state_code));
    check(ring_seen == 0, "output left bypass or lock rose");
    check(ctrl.state_code == FAIL && !dco_en && !sel_ring, "not held in FAIL with the ring stopped");
    check(readings < 0 || trim_readings == readings,
          $sformatf("%0d trim readings, %0d expected", trim_readings, readings));
    fail_state = ctrl.state_code;
    write_reg(CTRL, 8'h00);
    cycles(20);
    read_reg(STATUS, value);
    check(value === 8'h00 && !bias_en, "disable after a failure");
    end_case($sformatf("state=%0d band_fast=%0d band_slow=%0d trim_readings=%0d trim_slope=%0d", fail_state,
                       ctrl.search.fast_band, ctrl.search.slow_band, trim_readings, trim_slope));
  endtask

  // Gapped bands: every band's fine range scaled to 0.4 about fine 64, with
  // the target of N = 16 halfway across the gap between two of them. Band
  // search brackets the target, acquisition rails the fine code and the band
  // steps back and forth without lock, so the sequencer must give up after
  // its third attempt. Each attempt takes at most about 2100 cycles (search,
  // 1024 of acquisition, bypass), so CAL_FAIL must rise within 6400 cycles
  // of EN, with no lock flag and the output on bypass, and hold. Where the
  // gap is narrow the phase slips slowly enough for acquisition to settle,
  // and the trim then fails on the 0.4 gain instead.
  localparam int GAP_BOUND = 6400;

  task automatic gapped_bands(input real t_band, output real gap_ps, output int below);
    real t_target, t_low, t_high, t_offset;
    t_target = T_REF / 16.0;
    below = $rtoi($floor((t_target - T_BASE - 64.0 * T_FINE) / T_BAND));
    t_low  = T_BASE + t_band * below + (64.0 + 0.4 * 63.0) * T_FINE;
    t_high = T_BASE + t_band * (below + 1) + (64.0 - 0.4 * 64.0) * T_FINE;
    gap_ps = (t_high - t_low) * 1.0e3;
    check(gap_ps > 0.0, $sformatf("bands overlap by %0.2f ps at 0.4, no gap", -gap_ps));
    t_offset = t_target - (t_low + t_high) / 2.0;
    for (int b = 0; b < 64; b++) begin
      dco.t0[b]   = T_BASE + t_band * b + t_offset + 0.6 * 64.0 * T_FINE;
      dco.t127[b] = dco.t0[b] + 0.4 * 127.0 * T_FINE;
      dco.bow[b]  = 0.0;
    end
  endtask

  task automatic run_cal_fail_gap();
    real gap_ps;
    logic [7:0] value;
    int below, cycle, fail_cycle, lock_seen, ring_seen, searches;
    logic [3:0] state_last;
    begin_case("cal_fail_gap");
    reset_all();
    gapped_bands(T_BAND, gap_ps, below);

    write_reg(DIV, div_code(16));
    trim_readings = 0;
    trim_slope = 0;
    write_reg(CTRL, 8'h03);
    cycle = 0;
    lock_seen = 0;
    ring_seen = 0;
    searches = 0;
    state_last = ctrl.state_code;
    while (!ctrl.cal_fail && cycle < GAP_BOUND) begin
      @(posedge ref_clk);
      cycle++;
      if (lock) lock_seen++;
      if (sel_ring || ring_ack) ring_seen++;
      if (ctrl.state_code == SEARCH && state_last != SEARCH) searches++;
      state_last = ctrl.state_code;
    end
    fail_cycle = cycle;
    repeat (200) begin
      @(posedge ref_clk);
      if (lock) lock_seen++;
      if (sel_ring || ring_ack) ring_seen++;
    end
    read_reg(STATUS, value);
    check(value[3] === 1'b1 && value[0] === 1'b0 && value[6] === 1'b0,
          $sformatf("STATUS %02h after %0d cycles, state %0d", value, cycle, ctrl.state_code));
    check(fail_cycle < GAP_BOUND, $sformatf("no CAL_FAIL within %0d cycles", GAP_BOUND));
    check(lock_seen == 0, $sformatf("lock flag high for %0d cycles", lock_seen));
    check(ring_seen == 0, "output left bypass");
    check(ctrl.state_code == FAIL && !dco_en && !sel_ring && div_rst,
          "not held in FAIL with the ring stopped");
    write_reg(CTRL, 8'h00);
    cycles(20);
    read_reg(STATUS, value);
    check(value === 8'h00 && !bias_en, "disable after a failure");
    end_case($sformatf("gap_ps=%0.2f bands=%0d,%0d cal_fail_cycle=%0d searches=%0d trim_readings=%0d trim_slope=%0d",
                       gap_ps, below, below + 1, fail_cycle, searches, trim_readings, trim_slope));
  endtask

  // Failed attempts are counted only within one calibration. Two attempts
  // fail on gapped bands, the ring is mended and the loop locks, which
  // clears the count. The gap then returns in lock, the loop gives up and
  // fails two more attempts, and a DIV write clears the count again. None of
  // this may raise CAL_FAIL. The bands are spread to at least 1.5 times
  // their fine range here, so that the gap is wide enough at every parameter
  // set for acquisition never to settle, and the trim is never reached.
  task automatic run_cal_retry_clear();
    real gap_ps, t_band;
    int below, misses_locked, misses_div;
    begin_case("cal_retry_clear");
    reset_all();
    cal_fail_cycles = 0;
    t_band = 1.5 * 0.4 * 127.0 * T_FINE;
    if (t_band < T_BAND) t_band = T_BAND;
    gapped_bands(t_band, gap_ps, below);
    write_reg(DIV, div_code(16));
    write_reg(CTRL, 8'h03);
    `WAIT_FOR(ctrl.seq.misses == 2'd2, 4500, "two failed attempts")

    straight_bands();
    `WAIT_FOR(lock === 1'b1, 3000, "lock on the mended ring")
    misses_locked = ctrl.seq.misses;
    check(misses_locked == 0, $sformatf("count %0d in lock", misses_locked));
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")

    gapped_bands(t_band, gap_ps, below);
    `WAIT_FOR(lock === 1'b0, 2000, "lock lost on the gapped ring")
    `WAIT_FOR(ctrl.seq.misses == 2'd2, 6000, "two failed attempts after lock")
    write_reg(DIV, div_code(15));
    misses_div = ctrl.seq.misses;
    check(misses_div == 0, $sformatf("count %0d after the DIV write", misses_div));
    straight_bands();
    `WAIT_FOR(lock === 1'b1, 3000, "lock at N = 15")
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode at N = 15")
    check(cal_fail_cycles == 0, $sformatf("CAL_FAIL high for %0d cycles", cal_fail_cycles));
    check(dco.frequency_hz > 0.999 * 15 / T_REF * 1.0e9 && dco.frequency_hz < 1.001 * 15 / T_REF * 1.0e9,
          $sformatf("ring at %0.2f MHz", dco.frequency_hz / 1.0e6));
    end_case($sformatf("gap_ps=%0.2f bands=%0d,%0d cal_fail_cycles=%0d", gap_ps, below, below + 1,
                       cal_fail_cycles));
  endtask

  // DIV writes of all 64 pairs, idle and in lock
  function automatic bit legal(input int mm, input int ss);
    return (mm == 3 && ss <= 3) || (mm == 4 && ss == 0);
  endfunction

  task automatic run_div_writes_idle();
    logic [7:0] value, previous;
    int taken;
    begin_case("div_writes_idle");
    reset_all();
    taken = 0;
    for (int mm = 0; mm < 8; mm++)
      for (int ss = 0; ss < 8; ss++) begin
        read_reg(DIV, previous);
        write_reg(DIV, 8'((mm << 3) | ss));
        cycles(2);
        read_reg(DIV, value);
        if (legal(mm, ss)) begin
          taken++;
          check(value === 8'((mm << 3) | ss) && m === 3'(mm) && s === 3'(ss),
                $sformatf("(%0d,%0d) not taken", mm, ss));
        end else begin
          check(value === previous, $sformatf("(%0d,%0d) changed DIV", mm, ss));
          read_reg(STATUS, value);
          check(value[4] === 1'b1, $sformatf("(%0d,%0d) not flagged", mm, ss));
          write_reg(STATUS, 8'h10);
        end
        check(!bias_en && !dco_en, "a DIV write started the loop");
      end
    check(taken == 5, $sformatf("%0d pairs taken", taken));
    end_case($sformatf("taken=%0d", taken));
  endtask

  task automatic run_div_writes_locked();
    logic [7:0] value;
    logic [33:0] steady;
    real lock_us;
    int taken, restarts;
    begin_case("div_writes_locked");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    taken = 0;
    restarts = 0;

    // refused pairs and a rewrite of the current one change nothing
    for (int mm = 0; mm < 8; mm++)
      for (int ss = 0; ss < 8; ss++)
        if (!legal(mm, ss) || (mm == 4 && ss == 0)) begin
          steady = {m, s, sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock, band, ctrl.state_code};
          write_reg(DIV, 8'((mm << 3) | ss));
          cycles(2);
          check({m, s, sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock, band, ctrl.state_code} === steady,
                $sformatf("(%0d,%0d) in lock changed the loop", mm, ss));
          if (legal(mm, ss)) taken++;
          write_reg(STATUS, 8'h10);
        end

    // every other legal pair restarts through bypass and locks at the new N
    for (int ss = 0; ss < 4; ss++) begin
      write_reg(DIV, 8'((3 << 3) | ss));
      `WAIT_FOR(sel_ring === 1'b0, 40, "bypass")
      check(sel_ring === 1'b0, $sformatf("(3,%0d) left the output on the ring", ss));
      check(m === 3'd3 && s === 3'(ss), $sformatf("(3,%0d) not taken", ss));
      taken++;
      restarts++;
      `WAIT_FOR(use_nor === 1'b1, 3000, "lock at the new N")
      check(dco.frequency_hz > 0.999 * (12 + ss) / T_REF * 1.0e9 &&
            dco.frequency_hz < 1.001 * (12 + ss) / T_REF * 1.0e9,
            $sformatf("(3,%0d): ring at %0.2f MHz", ss, dco.frequency_hz / 1.0e6));
    end
    check(taken == 5, $sformatf("%0d pairs taken", taken));
    end_case($sformatf("taken=%0d restarts=%0d", taken, restarts));
  endtask

  // DIV write from (4, 0) to (3, 3) in NOR mode
  task automatic run_div_write_lock();
    real lock_us, t0;
    int bypass_cycles;
    begin_case("div_write_lock");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    searched = 1'b0;
    t0 = $realtime;
    write_reg(DIV, div_code(15));
    bypass_cycles = 0;
    while (sel_ring === 1'b1 && bypass_cycles < 50) begin
      @(posedge ref_clk);
      bypass_cycles++;
    end
    check(sel_ring === 1'b0, "output not back on bypass");
    check(use_nor === 1'b0, "still on the NOR counter");
    `WAIT_FOR(lock === 1'b1, 3000, "lock at N = 15")
    check(searched, "no band search after the write");
    `WAIT_FOR(use_nor === 1'b1, 600, "NOR mode at N = 15")
    check(dco.frequency_hz > 0.999 * 15 / T_REF * 1.0e9 && dco.frequency_hz < 1.001 * 15 / T_REF * 1.0e9,
          $sformatf("ring at %0.2f MHz", dco.frequency_hz / 1.0e6));
    end_case($sformatf("bypass_after=%0d relock_us=%0.2f", bypass_cycles, ($realtime - t0) / 1000.0));
  endtask

  // NOR counter that misdivides after the static one has stopped
  task automatic run_nor_misdivide();
    real lock_us;
    int static_after;
    logic [7:0] value;
    begin_case("nor_misdivide");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    cycles(20);
    nor_fault = 1'b1;
    static_after = 0;
    while (use_nor === 1'b1 && static_after < 100) begin
      @(posedge ref_clk);
      static_after++;
    end
    check(use_nor === 1'b0, "NOR counter kept while misdividing");
    `WAIT_FOR(lock === 1'b1, 4000, "lock on the static counter")
    cycles(400);
    check(lock === 1'b1 && use_nor === 1'b0, "not locked on the static counter");
    read_reg(STATUS, value);
    check(value[5] === 1'b1, "NOR_FAIL not set");
    check(dco.frequency_hz > 0.999 * 16 / T_REF * 1.0e9 && dco.frequency_hz < 1.001 * 16 / T_REF * 1.0e9,
          $sformatf("ring at %0.2f MHz", dco.frequency_hz / 1.0e6));
    end_case($sformatf("static_after=%0d", static_after));
  endtask

  // Phase step of 8 TDC steps in NOR mode must not drop lock.
  task automatic run_phase_step();
    real lock_us;
    int worst;
    begin_case("phase_step_8");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    cycles(50);
    lock_drops = 0;
    tdc.offset = TDC_OFFSET + 8.0 * TDC_STEP;
    worst = 0;
    repeat (200) begin
      @(posedge ref_clk);
      if (ctrl.error > worst) worst = ctrl.error;
      if (-ctrl.error > worst) worst = -ctrl.error;
    end
    check(lock_drops == 0 && lock === 1'b1 && use_nor === 1'b1, "lock or NOR mode lost");
    check(worst >= 6, $sformatf("the step reached only %0d steps", worst));
    end_case($sformatf("worst_error=%0d", worst));
  endtask

  // Ring drift in lock: the integral reaches a rail, and the band steps with
  // the integral shifted, without losing lock.
  task automatic run_drift();
    real lock_us;
    int worst, band_start, cycle;
    begin_case("drift_lock");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    cycles(20);
    band_start = band;
    lock_drops = 0;
    dco.enabled_at = $realtime;
    dco.drift_ppm_per_us = 500.0;
    worst = 0;
    cycle = 0;
    while (band == 6'(band_start) && cycle < 6000) begin
      @(posedge ref_clk);
      cycle++;
      if (ctrl.error > worst) worst = ctrl.error;
      if (-ctrl.error > worst) worst = -ctrl.error;
    end
    check(band == 6'(band_start + 1), $sformatf("band %0d after %0d cycles, started at %0d", band, cycle, band_start));
    repeat (400) begin
      @(posedge ref_clk);
      if (ctrl.error > worst) worst = ctrl.error;
      if (-ctrl.error > worst) worst = -ctrl.error;
    end
    check(lock_drops == 0 && lock === 1'b1 && use_nor === 1'b1, $sformatf("lock dropped %0d times", lock_drops));
    check(worst <= 10, $sformatf("error reached %0d steps", worst));
    check(fine >= 7'd8 && fine <= 7'd119, $sformatf("fine %0d after the band step", fine));
    end_case($sformatf("band_step_after=%0d worst_error=%0d fine=%0d", cycle, worst, fine));
  endtask

  // Reference stops for 20 us in NOR mode, then returns.
  task automatic run_ref_loss();
    real lock_us, f_locked, t_missing, t_drop, worst_pct, pct;
    logic [6:0] fine_locked;
    logic [7:0] value;
    int relock;
    begin_case("ref_loss");
    reset_all();
    start(16, 8'h03, lock_us);
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    cycles(50);
    f_locked = dco.frequency_hz;
    fine_locked = fine;
    searched = 1'b0;

    @(posedge ref_clk);
    #1;
    ref_on = 1'b0;
    t_missing = $realtime - 1.0 + T_REF;
    fork
      wait (lock === 1'b0);
      #(10 * T_REF);
    join_any
    disable fork;
    t_drop = $realtime;
    check(lock === 1'b0 && t_drop - t_missing <= 4.0 * T_REF,
          $sformatf("lock flag dropped %0.1f ns after the missing edge", t_drop - t_missing));
    worst_pct = 0.0;
    repeat (200) begin
      #100;
      pct = 100.0 * (dco.frequency_hz - f_locked) / f_locked;
      if (pct < 0.0) pct = -pct;
      if (pct > worst_pct) worst_pct = pct;
    end
    check(worst_pct <= 0.5, $sformatf("output moved %0.3f %% in 20 us", worst_pct));
    check(fine == fine_locked || fine == fine_locked + 7'd1 || fine == fine_locked - 7'd1,
          $sformatf("fine %0d held against %0d in lock", fine, fine_locked));

    ref_on = 1'b1;
    relock = 0;
    while (!(lock === 1'b1 && use_nor === 1'b1) && relock < 3000) begin
      @(posedge ref_clk);
      relock++;
    end
    check(lock === 1'b1 && use_nor === 1'b1, "no NOR lock after the reference returned");
    check(!searched, "band search after the reference returned");
    read_reg(STATUS, value);
    check(value[1] === 1'b1, "REF_LOST not set");
    write_reg(STATUS, 8'h02);
    read_reg(STATUS, value);
    check(value[1] === 1'b0, "REF_LOST not cleared");
    end_case($sformatf("flag_drop_periods=%0.2f holdover_pct=%0.3f relock_cycles=%0d",
                       (t_drop - t_missing) / T_REF, worst_pct, relock));
  endtask

  // Slow-corner sequence: lock falls near the end of the NOR check window.
  // A phase jump of 30 steps is placed so that the fourth cycle outside the
  // window lands on each of the edges around the switch.
  task automatic run_nor_switch_edge();
    int window_end, landed, switched, dropped;
    begin_case("nor_switch_edge");
    switched = 0;
    dropped = 0;
    for (int shift = -3; shift <= 4; shift++) begin
      reset_all();
      write_reg(DIV, div_code(16));
      write_reg(TIMING, 8'hdb);
      write_reg(NORWIN, 8'h40);
      write_reg(CTRL, 8'h03);
      `WAIT_FOR(ctrl.seq.seen === 1'b1, 4000, "NOR check")
      window_end = 32 - 1;
      landed = window_end - 4 + shift;
      if (landed > 0) cycles(landed);
      tdc.offset = TDC_OFFSET - 30.0 * TDC_STEP;
      repeat (200) begin
        @(posedge ref_clk);
        #1;
        if (sel_nor && !sel_nor_before) switched++;
        if (!lock && lock_before) dropped++;
      end
      `WAIT_FOR(lock === 1'b1, 4000, "lock again")
    end
    check(dropped > 0, "the phase jump never dropped lock");
    end_case($sformatf("switches=%0d drops=%0d", switched, dropped));
  endtask

  // T3: slow corner, target 20 MHz from the nearer band's mid-fine frequency
  task automatic run_t3();
    real lock_us;
    int worst;
    begin_case("t3_search_residual");
    reset_all();
    placed_bands(16, 8, 20.0, 45.6);
    start(16, 8'h03, lock_us);
    check(lock_us <= 25.0, $sformatf("lock after %0.2f us", lock_us));
    check(band == 6'd8, $sformatf("band %0d, expected 8", band));
    `WAIT_FOR(use_nor === 1'b1, 400, "NOR mode")
    check(fine >= 7'd8 && fine <= 7'd119, $sformatf("fine %0d near a rail", fine));
    end_case($sformatf("lock_us=%0.2f band=%0d fine=%0d", lock_us, band, fine));

    // preset start from a band the fine code cannot reach: a rail, then a
    // band step with the integral shifted
    begin_case("t3_preset_rail");
    reset_all();
    placed_bands(16, 8, 35.0, 45.6);
    write_reg(BAND, 8'd8);
    write_reg(FINE, 8'd64);
    start(16, 8'h05, lock_us);
    check(lock_us <= 25.0, $sformatf("lock after %0.2f us", lock_us));
    check(band == 6'd7, $sformatf("band %0d, expected 7", band));
    check(fine >= 7'd8 && fine <= 7'd119, $sformatf("fine %0d near a rail", fine));
    end_case($sformatf("lock_us=%0.2f band=%0d fine=%0d", lock_us, band, fine));
  endtask

  // T4: trials 32, 16, 8, 4, 6, 7 with band 8 5.6 MHz below the target and
  // band 7 40 MHz above
  task automatic run_t4();
    real lock_us;
    begin_case("t4_bracket");
    reset_all();
    placed_bands(16, 8, 5.6, 45.6);
    start(16, 8'h03, lock_us);
    check(band == 6'd8, $sformatf("band %0d, expected 8", band));
    check(lock_us <= 25.0, $sformatf("lock after %0.2f us", lock_us));
    end_case($sformatf("lock_us=%0.2f band=%0d fine=%0d", lock_us, band, fine));
  endtask

  // Gain trim from spread start phases. Each start takes the preset codes of
  // N two fine codes off, with the ring 0 to 770 ppm slow so that acquisition
  // leaves the integral's fraction somewhere else each time, and moves the
  // TDC's offset by k/8 of a step as the trim begins, so the eight starts of
  // a row begin the ramp at phases spread over one step. fine_scale shortens
  // the fine step about fine 64. Every start must calibrate and lock, with
  // the trimmed gain (as the filter uses it, from the inverse) within
  // TRIM_TOLERANCE of the set's own.
  localparam real TRIM_TOLERANCE = 0.05;
  localparam int  TRIM_PHASES = 8;
  int trim_divides [2] = '{12, 16};

  task automatic run_trim_spread(input string name, input real fine_scale);
    real lock_us, t0, gain, gain_code, expected, deviation, worst, low, high, period, fine_step;
    int starts, misses, readings, most_readings, preset_band, preset_fine;
    logic [3:0] state_last;
    begin_case(name);
    worst = 0.0;
    low = 10.0;
    high = 0.0;
    starts = 0;
    misses = 0;
    most_readings = 0;
    foreach (trim_divides[index]) begin
      int n;
      n = trim_divides[index];
      for (int k = 0; k < TRIM_PHASES; k++) begin
        reset_all();
        cal_fail_cycles = 0;
        fine_step = T_FINE * fine_scale;
        for (int b = 0; b < 64; b++) begin
          dco.t0[b]   = (T_BASE + T_BAND * b + 64.0 * (T_FINE - fine_step)) * (1.0 + 110.0e-6 * k);
          dco.t127[b] = dco.t0[b] + 127.0 * fine_step * (1.0 + 110.0e-6 * k);
        end
        preset_band = target_band(n);
        period = T_REF / n;
        preset_fine = $rtoi((period - T_BASE - T_BAND * preset_band - 64.0 * (T_FINE - fine_step)) / fine_step + 0.5) + 2;
        write_reg(DIV, div_code(n));
        write_reg(BAND, 8'(preset_band));
        write_reg(FINE, 8'(preset_fine));
        write_reg(TIMING, 8'h1b);
        t0 = $realtime;
        write_reg(CTRL, 8'h05);
        readings = 0;
        state_last = ctrl.state_code;
        while (lock !== 1'b1 && !ctrl.cal_fail && $realtime - t0 < 3000 * T_REF) begin
          @(posedge ref_clk);
          #0.5;
          if (ctrl.state_code == TRIM && state_last != TRIM) begin
            readings++;
            if (readings == 1) tdc.offset = TDC_OFFSET + TDC_STEP * k / TRIM_PHASES;
          end
          state_last = ctrl.state_code;
        end
        lock_us = ($realtime - t0) / 1000.0;
        gain = ctrl.trim.inverse > 0 ? 256.0 / ctrl.trim.inverse : 0.0;
        gain_code = ctrl.trim.gain / 64.0;
        expected = n * fine_step / TDC_STEP / K_DESIGN;
        deviation = gain / expected - 1.0;
        starts++;
        if (!(lock === 1'b1 && ctrl.trim.trimmed && cal_fail_cycles == 0 &&
              deviation <= TRIM_TOLERANCE && deviation >= -TRIM_TOLERANCE))
          misses++;
        check(lock === 1'b1 && cal_fail_cycles == 0,
              $sformatf("N=%0d phase %0d/%0d: no lock, state %0d, CAL_FAIL for %0d cycles",
                        n, k, TRIM_PHASES, ctrl.state_code, cal_fail_cycles));
        check(deviation <= TRIM_TOLERANCE && deviation >= -TRIM_TOLERANCE,
              $sformatf("N=%0d phase %0d/%0d: trimmed gain %0.4f, expected %0.4f", n, k, TRIM_PHASES,
                        gain, expected));
        if (deviation > worst) worst = deviation;
        if (-deviation > worst) worst = -deviation;
        if (gain / expected < low) low = gain / expected;
        if (gain / expected > high) high = gain / expected;
        if (readings > most_readings) most_readings = readings;
        $display("TRIM_START %s n=%0d phase=%0d/%0d ring_ppm=%0d gain=%0.4f gain_code=%0.4f expected=%0.4f ratio=%0.4f readings=%0d locked=%0d lock_us=%0.2f",
                 name, n, k, TRIM_PHASES, 110 * k, gain, gain_code, expected, gain / expected, readings,
                 lock === 1'b1, lock_us);
      end
    end
    end_case($sformatf("starts=%0d misses=%0d ratio_low=%0.4f ratio_high=%0.4f worst_pct=%0.2f most_readings=%0d",
                       starts, misses, low, high, 100.0 * worst, most_readings));
  endtask

  initial begin
    rst_n = 1'b0;

    if ($test$plusargs("general")) begin
      for (int n = 12; n <= 16; n++) run_cold(n);
      run_cal_fail("cal_fail_bands_slow", 0, 40.0, T_BAND * 1.0e3, 1.0, 1.0, -1);
      run_cal_fail("cal_fail_bands_fast", 63, -40.0, 5.0, 1.0, 1.0, -1);
      // The gain case puts the target on a band's fine 64, so that only the
      // gain can fail. The fine step is scaled to 0.4 and the TDC step by
      // the set's own gain, so the loop gain is 0.4 at every set, below the
      // trim's range, and all three readings must fail.
      run_cal_fail("cal_fail_gain", target_band(16), 0.0, T_BAND * 1.0e3, 0.4, expected_gain(16), 3);
      run_cal_fail_gap();
      run_cal_retry_clear();
      run_div_writes_idle();
      run_div_writes_locked();
      run_div_write_lock();
      run_nor_misdivide();
      run_phase_step();
      run_drift();
      run_ref_loss();
      run_nor_switch_edge();
    end
    if ($test$plusargs("placement")) begin
      run_t3();
      run_t4();
    end
    if ($test$plusargs("trim")) begin
      run_trim_spread("trim_spread", 1.0);
      run_trim_spread("trim_spread_short_fine", 0.9);
    end
    $display("CASES_RUN %0d", cases_run);
    $finish;
  end

endmodule

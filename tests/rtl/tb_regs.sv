`timescale 1ns / 1fs
// DIV write filter and the sticky refused flag, idle and while locked.
module tb_regs;

  kr_harness h ();

  localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, FINE = 3'd3,
                         TIMING = 3'd4, NORWIN = 3'd5, STATUS = 3'd6, CODE = 3'd7;

  logic [7:0] value;
  logic [7:0] saved [0:5];
  logic [19:0] outputs_before;
  int taken;

  function automatic bit legal(input int m, input int s);
    return (m == 3 && s <= 3) || (m == 4 && s == 0);
  endfunction

  // outputs a DIV write must leave alone
  function automatic logic [19:0] steady_outputs();
    return {h.band, h.sel_nor, h.run_nor, h.sel_ring, h.dco_en, h.bias_en,
            h.div_rst, h.lock, h.use_nor, h.ring_ack, h.ctrl.state_code};
  endfunction

  task automatic save_registers();
    for (int a = 0; a <= 5; a++) begin
      h.read_reg(3'(a), value);
      saved[a] = value;
    end
  endtask

  task automatic compare_registers(input int skip, input string when);
    for (int a = 0; a <= 5; a++) if (a != skip) begin
      h.read_reg(3'(a), value);
      h.check(value === saved[a],
              $sformatf("%s: register %0d changed from %02h to %02h", when, a, saved[a], value));
    end
  endtask

  task automatic refused_is(input bit expected, input string when);
    h.read_reg(STATUS, value);
    h.check(value[4] === expected, $sformatf("%s: refused flag %b, expected %b", when, value[4], expected));
  endtask

  // one DIV write, checked against the five legal pairs
  task automatic try_pair(input int m, input int s, input bit locked);
    string when;
    logic [2:0] m_before, s_before;
    when = $sformatf("%s (M,S)=(%0d,%0d)", locked ? "locked" : "idle", m, s);
    save_registers();
    m_before = h.m;
    s_before = h.s;
    outputs_before = steady_outputs();

    h.write_reg(DIV, 8'((m << 3) | s));
    repeat (2) @(posedge h.ref_clk);
    #1;

    if (legal(m, s)) begin
      taken++;
      // A new N in lock leaves NOR mode first, and m, s follow once run_nor is low.
      for (int k = 0; k < 20 && h.run_nor === 1'b1; k++) @(posedge h.ref_clk);
      #2;
      h.check(h.m === 3'(m) && h.s === 3'(s), {when, ": legal pair not taken"});
      refused_is(1'b0, when);
      h.read_reg(DIV, value);
      h.check(value === 8'((m << 3) | s), {when, ": DIV readback"});
    end else begin
      h.check(h.m === m_before && h.s === s_before, {when, ": refused pair reached m, s"});
      refused_is(1'b1, when);

      // sticky across a legal write, cleared only by writing 1
      h.write_reg(DIV, saved[1]);
      refused_is(1'b1, {when, " after a legal write"});
      h.write_reg(STATUS, 8'hef);
      refused_is(1'b1, {when, " after writing 0 to it"});
      h.write_reg(STATUS, 8'h10);
      refused_is(1'b0, {when, " after writing 1 to it"});
    end
    compare_registers(legal(m, s) ? 1 : -1, when);
    if (!legal(m, s) || locked)
      h.check(steady_outputs() === outputs_before, {when, ": outputs changed"});
  endtask

  initial begin
    logic [7:0] band_code, fine_code;

    h.reset_all();

    // reset values
    h.read_reg(CTRL, value);   h.check(value === 8'h00, "CTRL reset value");
    h.read_reg(DIV, value);    h.check(value === 8'h20, "DIV reset value");
    h.read_reg(BAND, value);   h.check(value === 8'h20, "BAND reset value");
    h.read_reg(FINE, value);   h.check(value === 8'h40, "FINE reset value");
    h.read_reg(TIMING, value); h.check(value === 8'he3, "TIMING reset value");
    h.read_reg(NORWIN, value); h.check(value === 8'h40, "NORWIN reset value");
    h.read_reg(STATUS, value); h.check(value === 8'h00, "STATUS reset value");

    // idle sweep
    taken = 0;
    for (int m = 0; m < 8; m++)
      for (int s = 0; s < 8; s++)
        try_pair(m, s, 1'b0);
    h.check(taken == 5, $sformatf("idle sweep took %0d pairs", taken));

    // CODE is read-only
    save_registers();
    h.write_reg(CODE, 8'hff);
    refused_is(1'b1, "write to CODE");
    compare_registers(-1, "write to CODE");
    h.write_reg(STATUS, 8'h10);

    // readback codes
    h.write_reg(CTRL, 8'h40);
    h.read_reg(CODE, value);
    h.check(value === 8'h40, "loop gain readback");
    h.write_reg(CTRL, 8'h20);
    h.read_reg(CODE, value);
    h.check(value === 8'h80, "integral readback after reset");

    // lock at N = 16 and reach NOR mode
    h.write_reg(DIV, 8'h20);
    h.preset_for(16, 4, band_code, fine_code);
    h.write_reg(BAND, band_code);
    h.write_reg(FINE, fine_code);
    h.write_reg(TIMING, 8'h1b);
    h.write_reg(CTRL, 8'h07);
    fork
      wait (h.use_nor === 1'b1);
      repeat (3000) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.check(h.lock === 1'b1 && h.use_nor === 1'b1, "no lock in NOR mode before the locked sweep");

    // Locked sweep. The other four legal pairs go last because each moves the
    // target by a step the fine range cannot follow.
    taken = 0;
    for (int m = 0; m < 8; m++)
      for (int s = 0; s < 8; s++)
        if (!legal(m, s) || (m == 4 && s == 0)) try_pair(m, s, 1'b1);
    h.check(taken == 1, "locked sweep took the current pair");
    for (int s = 0; s < 4; s++) begin
      try_pair(3, s, 1'b0);
      h.check(h.sel_ring === 1'b0 && h.use_nor === 1'b0,
              $sformatf("(3,%0d) in lock: output not back on bypass", s));
    end
    h.check(taken == 5, $sformatf("locked sweep took %0d pairs", taken));

    $display("RESULT tb_regs %s checks=%0d errors=%0d",
             h.errors == 0 ? "PASS" : "FAIL", h.checks, h.errors);
    $finish;
  end

  initial begin
    #5ms;
    $display("RESULT tb_regs FAIL timeout");
    $finish;
  end

endmodule

`timescale 1ns / 1fs
// NOR check: a NOR counter that never agrees, one that fails inside the
// window, a retry after the failure is cleared, N outside the NOR window,
// and a DIV write that takes N out of the window while in NOR mode.
module tb_nor_check;

  kr_harness h ();

  localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, FINE = 3'd3,
                         TIMING = 3'd4, NORWIN = 3'd5, STATUS = 3'd6;

  logic [7:0] value;
  bit holding;
  int run_nor_rises;
  int sel_nor_rises;

  always @(negedge h.lock) if (holding) h.fail("lock dropped in fallback");
  always @(posedge h.run_nor) run_nor_rises++;
  always @(posedge h.sel_nor) sel_nor_rises++;

  task automatic start_locked(input int n, input logic [7:0] norwin, input logic [7:0] ctrl);
    logic [7:0] band_code, fine_code;
    h.reset_all();
    h.preset_for(n, 4, band_code, fine_code);
    h.write_reg(DIV, h.div_code(n));
    h.write_reg(BAND, band_code);
    h.write_reg(FINE, fine_code);
    h.write_reg(TIMING, 8'h23);
    h.write_reg(NORWIN, norwin);
    run_nor_rises = 0;
    sel_nor_rises = 0;
    h.write_reg(CTRL, ctrl);
    fork
      wait (h.ring_ack === 1'b1);
      repeat (3000) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.check(h.lock === 1'b1 && h.ring_ack === 1'b1, $sformatf("N=%0d no lock on the ring", n));
  endtask

  task automatic expect_fallback(input string when, input int cycles);
    holding = 1'b1;
    repeat (cycles) @(posedge h.ref_clk);
    holding = 1'b0;
    h.check(h.sel_nor === 1'b0 && h.run_nor === 1'b0 && h.use_nor === 1'b0,
            {when, ": not in fallback"});
    h.check(h.lock === 1'b1 && h.sel_ring === 1'b1, {when, ": lock or ring lost"});
  endtask

  initial begin
    // NOR counter never agrees
    h.nor_fault = 1'b1;
    start_locked(16, 8'h40, 8'h07);
    expect_fallback("nor_ok never high", 400);
    h.check(run_nor_rises == 1 && sel_nor_rises == 0,
            $sformatf("nor_ok never high: %0d checks, %0d selections", run_nor_rises, sel_nor_rises));
    h.read_reg(STATUS, value);
    h.check(value[5] === 1'b1 && value[2] === 1'b0, "nor_ok never high: STATUS shows the failure");

    // Clearing the failure runs the check again, and a healthy counter passes.
    h.nor_fault = 1'b0;
    h.write_reg(STATUS, 8'h20);
    fork
      wait (h.use_nor === 1'b1);
      repeat (400) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.check(h.use_nor === 1'b1 && run_nor_rises == 2, "retry after clearing the failure");
    h.read_reg(STATUS, value);
    h.check(value[5] === 1'b0 && value[2] === 1'b1, "retry: STATUS shows NOR active");

    // NOR counter fails half way through the window
    start_locked(12, 8'h40, 8'h07);
    wait (h.ctrl.seq.seen === 1'b1);
    repeat (30) @(posedge h.ref_clk);
    h.nor_fault = 1'b1;
    expect_fallback("nor_ok falls in the window", 400);
    h.check(sel_nor_rises == 0, "nor_ok falls in the window: NOR selected");
    h.read_reg(STATUS, value);
    h.check(value[5] === 1'b1, "nor_ok falls in the window: STATUS");
    h.nor_fault = 1'b0;

    // NOR mode not allowed
    start_locked(16, 8'h40, 8'h05);
    expect_fallback("NOR not allowed", 300);
    h.check(run_nor_rises == 0, "NOR not allowed: check ran");

    // N = 16 above a window of 12 to 15, then the window is widened
    start_locked(16, 8'h30, 8'h07);
    expect_fallback("N outside the window", 300);
    h.check(run_nor_rises == 0, "N outside the window: check ran");
    h.write_reg(NORWIN, 8'h40);
    fork
      wait (h.use_nor === 1'b1);
      repeat (400) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.check(h.use_nor === 1'b1, "window widened: NOR mode");

    // N leaves a window of 13 to 16 while in NOR mode. The harness checks
    // that the NOR prescaler never divides by 12.
    h.write_reg(NORWIN, 8'h41);
    repeat (20) @(posedge h.ref_clk);
    h.write_reg(DIV, h.div_code(12));
    repeat (40) @(posedge h.ref_clk);
    h.check(h.use_nor === 1'b0 && h.run_nor === 1'b0 && h.m === 3'd3 && h.s === 3'd0,
            "N=12 outside the window: back in fallback with the new N");

    $display("RESULT tb_nor_check %s checks=%0d errors=%0d",
             h.errors == 0 ? "PASS" : "FAIL", h.checks, h.errors);
    $finish;
  end

  initial begin
    #5ms;
    $display("RESULT tb_nor_check FAIL timeout");
    $finish;
  end

endmodule

`timescale 1ns / 1fs
// Closed loop at N = 16 and 12 from a preset near lock: lock, ring, NOR
// check and switch, hold in NOR mode, then disable.
module tb_loop;

  kr_harness h ();

  `define WAIT_FOR(signal, cycles, what) \
    fork \
      wait (signal === 1'b1); \
      repeat (cycles) @(posedge h.ref_clk); \
    join_any \
    disable fork; \
    h.check(signal === 1'b1, {what, " timed out"});

  localparam logic [7:0] CTRL_RUN = 8'h07;  // enable, NOR allowed, preset

  int worst_error;
  bit locked_once;
  bit holding;

  // Lock must hold from first lock through the switch.
  always @(negedge h.lock) if (holding) h.fail("lock dropped after first lock");

  always @(posedge h.ref_clk) if (holding) begin
    if (h.ctrl.error > worst_error) worst_error = h.ctrl.error;
    if (-h.ctrl.error > worst_error) worst_error = -h.ctrl.error;
  end

  task automatic run_at(input int n);
    logic [7:0] band_code, fine_code, value;
    int lock_cycle, cycle;

    h.reset_all();
    h.preset_for(n, n == 16 ? 6 : -10, band_code, fine_code);
    h.write_reg(3'd1, h.div_code(n));
    h.write_reg(3'd2, band_code);
    h.write_reg(3'd3, fine_code);
    h.write_reg(3'd4, 8'h1b);  // settle 8, NOR window 32, lock count 32
    h.write_reg(3'd0, CTRL_RUN);

    cycle = 0;
    while (h.lock !== 1'b1 && cycle < 3000) begin
      @(posedge h.ref_clk);
      cycle++;
    end
    lock_cycle = cycle;
    h.check(h.lock === 1'b1, $sformatf("N=%0d no lock", n));
    h.check(h.ctrl.trimmed === 1'b1, "lock before the gain trim");
    worst_error = 0;
    holding = 1'b1;

    `WAIT_FOR(h.sel_ring, 4, "sel_ring")
    `WAIT_FOR(h.ring_ack, 20, "ring_ack")
    `WAIT_FOR(h.run_nor, 20, "run_nor")
    `WAIT_FOR(h.sel_nor, 200, "sel_nor")
    `WAIT_FOR(h.use_nor, 20, "NOR prescaler in use")
    h.check(h.ctrl.track === 1'b1, "tracking set after lock");

    repeat (600) @(posedge h.ref_clk);
    h.check(h.lock === 1'b1 && h.use_nor === 1'b1, "NOR mode held");
    h.check(worst_error <= 3, $sformatf("error reached %0d steps after lock", worst_error));
    h.check(h.fine >= 7'd8 && h.fine <= 7'd119, $sformatf("fine code %0d near a rail", h.fine));

    h.read_reg(3'd6, value);
    h.check(value[0] && value[2] && !value[5] && value[6],
            $sformatf("STATUS %02h, expected lock, NOR active and ring", value));
    $display("N=%0d locked after %0d cycles, worst |e| %0d after lock, fine %0d band %0d",
             n, lock_cycle, worst_error, h.fine, h.band);

    // disable: sel_nor, the prescaler, sel_ring, the ack, then the DCO
    holding = 1'b0;
    h.write_reg(3'd0, 8'h00);
    @(posedge h.ref_clk);
    #1;
    h.check(h.sel_nor === 1'b0 && h.sel_ring === 1'b1 && h.dco_en === 1'b1,
            "sel_nor must fall first");
    while (h.use_nor === 1'b1) begin
      @(posedge h.ref_clk);
      h.check(h.sel_ring === 1'b1, "sel_ring fell before the counters left NOR");
    end
    while (h.run_nor === 1'b1) @(posedge h.ref_clk);
    while (h.sel_ring === 1'b1) @(posedge h.ref_clk);
    while (h.ring_ack === 1'b1) begin
      @(posedge h.ref_clk);
      h.check(h.dco_en === 1'b1, "DCO stopped before ring_ack fell");
    end
    repeat (20) @(posedge h.ref_clk);
    h.check(h.dco_en === 1'b0 && h.bias_en === 1'b0 && h.lock === 1'b0,
            "disable leaves the DCO and bias off");
  endtask

  initial begin
    run_at(16);
    run_at(12);
    $display("RESULT tb_loop %s checks=%0d errors=%0d",
             h.errors == 0 ? "PASS" : "FAIL", h.checks, h.errors);
    $finish;
  end

  initial begin
    #2ms;
    $display("RESULT tb_loop FAIL timeout");
    $finish;
  end

endmodule

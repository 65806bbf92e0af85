`timescale 1ns / 1fs
// State load of benches/kr_ctrl_preload.svh: from the loaded state the loop
// holds lock, switches to the NOR counter four to six cycles later and keeps
// the loaded gain.
module tb_preload;

  kr_harness h ();

  logic [7:0] band_code, fine_code, value;
  int switch_cycle;
  bit holding;

  always @(negedge h.lock) if (holding) h.fail("lock dropped after the load");

  initial begin
    h.reset_all();
    h.preset_for(16, 0, band_code, fine_code);

    // A preset start brings the ring and the phase to lock; the load then
    // replaces the logic's state.
    h.write_reg(3'd1, 8'h20);
    h.write_reg(3'd2, band_code);
    h.write_reg(3'd3, fine_code);
    h.write_reg(3'd4, 8'h1b);
    h.write_reg(3'd0, 8'h05);
    fork
      wait (h.ring_ack === 1'b1);
      repeat (3000) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.check(h.ring_ack === 1'b1, "no lock before the load");

    // NOR counter running beside the static one, as the transistor loop
    // starts it
    force h.run_nor = 1'b1;
    repeat (12) @(posedge h.ref_clk);
    h.check(h.nor_ok === 1'b1, "NOR counter not agreeing before the load");
    h.kr_ctrl_preload_locked(h.band, h.fine, h.ctrl.integral, 80);
    release h.run_nor;
    holding = 1'b1;

    h.check(h.lock === 1'b1 && h.sel_ring === 1'b1 && h.run_nor === 1'b1 && h.sel_nor === 1'b0,
            "loaded state: lock, ring, NOR check running");
    switch_cycle = 0;
    while (h.sel_nor !== 1'b1 && switch_cycle < 40) begin
      @(posedge h.ref_clk);
      #1;
      switch_cycle++;
    end
    h.check(switch_cycle >= 4 && switch_cycle <= 6,
            $sformatf("sel_nor rose %0d cycles after the load", switch_cycle));
    repeat (100) @(posedge h.ref_clk);
    h.check(h.use_nor === 1'b1 && h.lock === 1'b1, "NOR mode held after the load");
    h.write_reg(3'd0, 8'h47);
    h.read_reg(3'd7, value);
    h.check(value === 8'd80, $sformatf("loop gain reads %02h, loaded 0x50", value));
    $display("sel_nor %0d cycles after the load, fine %0d", switch_cycle, h.fine);

    $display("RESULT tb_preload %s checks=%0d errors=%0d",
             h.errors == 0 ? "PASS" : "FAIL", h.checks, h.errors);
    $finish;
  end

  initial begin
    #1ms;
    $display("RESULT tb_preload FAIL timeout");
    $finish;
  end

endmodule

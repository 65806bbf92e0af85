`timescale 1ns / 1fs
// Gain trim against the untrimmed loop gain. Near both ends of the accepted
// 0.50 to 1.75 the acquisition set locks, the trim reads the gain back within
// 5% and the loop reaches NOR mode. Outside the range every reading fails,
// and calibration fails after the third with the output on bypass.
module tb_gain;

  // Loop gain is N * T_FINE / (25 ps * 0.256); band and fine scale together.
  kr_harness #(.T_FINE(0.000293), .T_BAND(0.022488)) low ();    // 0.55 at N = 12
  kr_harness #(.T_FINE(0.000680), .T_BAND(0.052190)) high ();   // 1.70 at N = 16
  kr_harness #(.T_FINE(0.000240), .T_BAND(0.018420)) under ();  // 0.45 at N = 12
  kr_harness #(.T_FINE(0.000780), .T_BAND(0.059865)) over ();   // 1.95 at N = 16

  int errors;
  int checks;

  `define START_LOOP(HARNESS, DIVIDE, OFFSET) \
    begin \
      logic [7:0] band_code, fine_code; \
      HARNESS.reset_all(); \
      HARNESS.preset_for(DIVIDE, OFFSET, band_code, fine_code); \
      HARNESS.write_reg(3'd1, HARNESS.div_code(DIVIDE)); \
      HARNESS.write_reg(3'd2, band_code); \
      HARNESS.write_reg(3'd3, fine_code); \
      HARNESS.write_reg(3'd4, 8'h1b); \
      HARNESS.write_reg(3'd0, 8'h07); \
    end

  `define RUN_LOOP(HARNESS, DIVIDE, OFFSET, NAME) \
    begin \
      logic [7:0] value; \
      int cycle, worst; \
      real gain, expected; \
      `START_LOOP(HARNESS, DIVIDE, OFFSET) \
      for (cycle = 0; cycle < 3000 && HARNESS.use_nor !== 1'b1; cycle++) @(posedge HARNESS.ref_clk); \
      HARNESS.check(HARNESS.lock === 1'b1 && HARNESS.use_nor === 1'b1, $sformatf("%s N=%0d no lock in NOR mode", NAME, DIVIDE)); \
      worst = 0; \
      repeat (300) begin \
        @(posedge HARNESS.ref_clk); \
        if (HARNESS.ctrl.error > worst) worst = HARNESS.ctrl.error; \
        if (-HARNESS.ctrl.error > worst) worst = -HARNESS.ctrl.error; \
        HARNESS.check(HARNESS.lock === 1'b1, $sformatf("%s N=%0d lock dropped", NAME, DIVIDE)); \
      end \
      HARNESS.check(worst <= 3, $sformatf("%s N=%0d error reached %0d", NAME, DIVIDE, worst)); \
      HARNESS.write_reg(3'd0, 8'h47); \
      HARNESS.read_reg(3'd7, value); \
      gain = value / 64.0; \
      expected = DIVIDE * HARNESS.T_FINE / 0.025 / 0.256; \
      HARNESS.check(gain > 0.95 * expected && gain < 1.05 * expected, \
                    $sformatf("%s N=%0d trimmed gain %0.3f, expected %0.3f", NAME, DIVIDE, gain, expected)); \
      $display("%s gain, N=%0d, fine preset %0d from lock: NOR mode after %0d cycles, worst |e| %0d, gain %0.3f of %0.3f", \
               NAME, DIVIDE, OFFSET, cycle, worst, gain, expected); \
    end

  `define FAIL_LOOP(HARNESS, DIVIDE, NAME) \
    begin \
      logic [7:0] value; \
      int ring, readings; \
      bit trimming; \
      `START_LOOP(HARNESS, DIVIDE, 0) \
      ring = 0; \
      readings = 0; \
      trimming = 1'b0; \
      repeat (1000) begin \
        @(posedge HARNESS.ref_clk); \
        if (HARNESS.sel_ring || HARNESS.lock) ring++; \
        if (HARNESS.ctrl.state_code == 4'd5 && !trimming) readings++; \
        trimming = HARNESS.ctrl.state_code == 4'd5; \
      end \
      HARNESS.read_reg(3'd6, value); \
      HARNESS.check(value[3] === 1'b1 && ring == 0, \
                    $sformatf("%s N=%0d: STATUS %02h, %0d cycles on the ring or locked", NAME, DIVIDE, value, ring)); \
      HARNESS.check(readings == 3, $sformatf("%s N=%0d: %0d trim readings before the failure", NAME, DIVIDE, readings)); \
      $display("%s gain, N=%0d: STATUS %02h after %0d trim readings", NAME, DIVIDE, value, readings); \
    end

  initial begin
    fork
      begin
        `RUN_LOOP(low, 12, -10, "low")
        `RUN_LOOP(low, 16, 10, "low")
      end
      begin
        `RUN_LOOP(high, 16, -6, "high")
        `RUN_LOOP(high, 12, 6, "high")
      end
      `FAIL_LOOP(under, 12, "under")
      `FAIL_LOOP(over, 16, "over")
    join
    errors = low.errors + high.errors + under.errors + over.errors;
    checks = low.checks + high.checks + under.checks + over.checks;
    $display("RESULT tb_gain %s checks=%0d errors=%0d",
             errors == 0 ? "PASS" : "FAIL", checks, errors);
    $finish;
  end

  initial begin
    #5ms;
    $display("RESULT tb_gain FAIL timeout");
    $finish;
  end

endmodule

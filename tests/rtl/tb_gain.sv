`timescale 1ns / 1fs
// Acquisition and lock with the DCO gain at half and twice its nominal value,
// the spread the acquisition coefficients must tolerate before gain trim.
module tb_gain;

  // band and fine capacitors scale together
  kr_harness #(.T_FINE(0.0002), .T_BAND(0.01535)) low ();
  kr_harness #(.T_FINE(0.0008), .T_BAND(0.0614)) high ();

  int errors;
  int checks;

  `define RUN_LOOP(HARNESS, DIVIDE, OFFSET, NAME) \
    begin \
      logic [7:0] band_code, fine_code; \
      int cycle, worst; \
      HARNESS.reset_all(); \
      HARNESS.preset_for(DIVIDE, OFFSET, band_code, fine_code); \
      HARNESS.write_reg(3'd1, HARNESS.div_code(DIVIDE)); \
      HARNESS.write_reg(3'd2, band_code); \
      HARNESS.write_reg(3'd3, fine_code); \
      HARNESS.write_reg(3'd4, 8'h1b); \
      HARNESS.write_reg(3'd0, 8'h07); \
      for (cycle = 0; cycle < 3000 && HARNESS.use_nor !== 1'b1; cycle++) @(posedge HARNESS.ref_clk); \
      HARNESS.check(HARNESS.lock === 1'b1 && HARNESS.use_nor === 1'b1, $sformatf("%s N=%0d no lock in NOR mode", NAME, DIVIDE)); \
      worst = 0; \
      repeat (300) begin \
        @(posedge HARNESS.ref_clk); \
        if (HARNESS.dut.error > worst) worst = HARNESS.dut.error; \
        if (-HARNESS.dut.error > worst) worst = -HARNESS.dut.error; \
        HARNESS.check(HARNESS.lock === 1'b1, $sformatf("%s N=%0d lock dropped", NAME, DIVIDE)); \
      end \
      HARNESS.check(worst <= 3, $sformatf("%s N=%0d error reached %0d", NAME, DIVIDE, worst)); \
      $display("%s gain, N=%0d, fine preset %0d from lock: NOR mode after %0d cycles, worst |e| %0d", \
               NAME, DIVIDE, OFFSET, cycle, worst); \
    end

  initial begin
    fork
      begin
        `RUN_LOOP(low, 16, 12, "half")
        `RUN_LOOP(low, 12, -12, "half")
      end
      begin
        `RUN_LOOP(high, 16, -6, "double")
        `RUN_LOOP(high, 12, 6, "double")
      end
    join
    errors = low.errors + high.errors;
    checks = low.checks + high.checks;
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

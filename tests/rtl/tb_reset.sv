`timescale 1ns / 1fs
// Every output is known while rst_n is held, whatever the inputs, and takes
// its reset value at once when rst_n falls in the middle of a run. The bits
// seen unknown at any check are reported as UNKNOWN_MASK.
module tb_reset;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        div, ps, nor_ok, ring_ack, wr_en;
  logic [31:0] q;
  logic [2:0]  addr;
  logic [7:0]  wdata;

  logic [7:0]  rdata;
  logic [5:0]  band;
  logic [6:0]  fine;
  logic [2:0]  m, s;
  logic        sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;

  int errors = 0;
  int checks = 0;
  logic [33:0] unknown_mask = '0;

  localparam logic [33:0] RESET_VALUE =
    {8'h00, 6'd32, 7'd64, 3'd4, 3'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};

  always #8 ref_clk = ~ref_clk;

  kr_ctrl dut (
    .ref_clk, .rst_n, .div, .ps, .q, .nor_ok, .ring_ack, .wr_en, .addr, .wdata,
    .rdata, .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en,
    .bias_en, .div_rst, .lock
  );

  logic [33:0] outputs;
  assign outputs = {rdata, band, fine, m, s, sel_nor, run_nor, sel_ring, dco_en,
                    bias_en, div_rst, lock};

  // Icarus 13 gets $isunknown wrong on vectors wider than 32 bits.
  task automatic check_known(input string when);
    checks++;
    for (int k = 0; k < 34; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown_mask[k] = 1'b1;
    if ((^outputs) === 1'bx) begin
      errors++;
      if (errors <= 20) $display("ERROR %0.1f ns: %s: outputs %b", $realtime, when, outputs);
    end
  endtask

  task automatic check_reset_value(input string when);
    checks++;
    if (outputs !== RESET_VALUE) begin
      errors++;
      if (errors <= 20) $display("ERROR %0.1f ns: %s: outputs %b, expected %b",
                                 $realtime, when, outputs, RESET_VALUE);
    end
  endtask

  task automatic drive_unknown();
    {div, ps, nor_ok, ring_ack, wr_en} = 'x;
    q = 'x;
    addr = 'x;
    wdata = 'x;
  endtask

  initial begin
    // reset from time zero with every input unknown
    rst_n = 1'b0;
    drive_unknown();
    #0.1;
    check_known("right after reset");
    check_reset_value("right after reset");
    for (int k = 0; k < 200; k++) begin
      #0.5;
      check_known("reset held");
      check_reset_value("reset held");
    end

    // run with known inputs, then start the sequencer
    {div, ps, nor_ok, ring_ack, wr_en} = '0;
    q = 32'h0000_ffff;
    addr = 3'd0;
    wdata = 8'h00;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge ref_clk);
      check_known("after reset");
    end
    @(negedge ref_clk);
    wr_en = 1'b1;
    addr = 3'd4;
    wdata = 8'h1b;
    @(negedge ref_clk);
    addr = 3'd0;
    wdata = 8'h07;
    @(negedge ref_clk);
    wr_en = 1'b0;
    addr = 3'd6;
    repeat (40) begin
      @(negedge ref_clk);
      check_known("running");
    end
    checks++;
    if (dco_en !== 1'b1) begin
      errors++;
      $display("ERROR: the DCO never started, so the mid-run reset tests nothing");
    end

    // reset in the middle of a run, away from any clock edge
    #3;
    rst_n = 1'b0;
    drive_unknown();
    #0.1;
    check_reset_value("mid-run reset");
    repeat (50) begin
      #1;
      check_known("mid-run reset held");
      check_reset_value("mid-run reset held");
    end

    $display("UNKNOWN_MASK %b", unknown_mask);
    $display("RESULT tb_reset %s checks=%0d errors=%0d",
             errors == 0 ? "PASS" : "FAIL", checks, errors);
    $finish;
  end

endmodule

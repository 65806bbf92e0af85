`timescale 1ns / 1fs
// kr_ctrl closed around the block models, with register tasks and the
// invariant checks shared by every loop testbench.
module kr_harness #(
  parameter real T_REF  = 16.0,
  parameter real T_BASE = 0.700,
  parameter real T_BAND = 0.0307,
  parameter real T_FINE = 0.0004
) ();

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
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

  int errors = 0;
  int checks = 0;
  bit checking = 1'b0;

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  kr_ctrl ctrl (
    .ref_clk, .rst_n, .div, .ps, .q, .nor_ok, .ring_ack, .wr_en, .addr, .wdata,
    .rdata, .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en,
    .bias_en, .div_rst, .lock
  );

  kr_dco_model #(.T_BASE(T_BASE), .T_BAND(T_BAND), .T_FINE(T_FINE)) dco (
    .en(dco_en), .band, .fine, .ck
  );

  kr_div_model divider (
    .ck, .rst(div_rst), .m, .s, .sel_nor, .run_nor, .nor_fault, .div, .ps,
    .nor_ok, .use_nor, .at_tc, .n_loaded
  );

  kr_tdc_model #(.T_REF(T_REF)) tdc (.ref_clk, .div, .q);

  kr_mux_model outmux (.ck, .rst_n, .sel_ring, .ring_ack);

  `include "kr_ctrl_preload.svh"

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

  task automatic fail(input string what);
    errors++;
    if (errors <= 20) $display("ERROR %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) fail(what);
  endtask

  task automatic reset_all();
    checking = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    checking = 1'b1;
  endtask

  // preset codes for a target N, fine_offset LSB away from lock
  task automatic preset_for(input int n, input int fine_offset,
                            output logic [7:0] band_code, output logic [7:0] fine_code);
    real period;
    int b, f;
    period = T_REF / n;
    b = $rtoi((period - T_BASE - 64 * T_FINE) / T_BAND + 0.5);
    f = $rtoi((period - T_BASE - b * T_BAND) / T_FINE + 0.5) + fine_offset;
    check(b >= 0 && b <= 63 && f >= 0 && f <= 127,
          $sformatf("preset band %0d fine %0d out of range", b, f));
    band_code = 8'(b);
    fine_code = 8'(f);
  endtask

  function automatic logic [7:0] div_code(input int n);
    return n == 16 ? 8'h20 : 8'((3 << 3) | (n - 12));
  endfunction

  // Icarus 13 gets $isunknown wrong on vectors wider than 32 bits, so the
  // reduction XOR is used instead.
  function automatic bit unknown(input logic [33:0] value);
    return (^value) === 1'bx;
  endfunction

  logic [33:0] outputs;
  assign outputs = {rdata, band, fine, m, s, sel_nor, run_nor, sel_ring, dco_en,
                    bias_en, div_rst, lock};

  // invariants
  logic [4:0] nor_low_n, nor_high_n;
  assign nor_low_n  = 5'd12 + 5'(ctrl.nor_low);
  assign nor_high_n = 5'd12 + 5'(ctrl.nor_high);

  always @(posedge ref_clk) if (checking) begin
    checks++;
    if (unknown(outputs))
      fail($sformatf("unknown output rdata=%b band=%b fine=%b m=%b s=%b ctl=%b", rdata, band, fine, m, s, {sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock}));
    if (!((m == 3'd3 && s <= 3'd3) || (m == 3'd4 && s == 3'd0)))
      fail($sformatf("illegal divider pair m=%0d s=%0d", m, s));
    if (sel_nor && !run_nor) fail("sel_nor without run_nor");
    if (use_nor && !run_nor) fail("NOR prescaler stopped while selected");
    if (ring_ack && !dco_en) fail("ring acknowledged with the DCO off");
  end

  always @(use_nor) if (checking) begin
    checks++;
    if (!at_tc) fail("prescaler changed away from a terminal count");
  end

  always @(posedge ck) if (checking && at_tc && use_nor) begin
    checks++;
    if (n_loaded < nor_low_n || n_loaded > nor_high_n)
      fail($sformatf("NOR prescaler at N=%0d outside %0d..%0d", n_loaded, nor_low_n, nor_high_n));
  end

  always @(posedge use_nor) if (checking) begin
    checks++;
    if (!ctrl.nor_allow) fail("NOR prescaler selected with NOR mode not allowed");
  end

  always @(negedge dco_en) if (checking) begin
    checks++;
    if (ring_ack || sel_ring) fail("DCO stopped before the mux released the ring");
  end

endmodule

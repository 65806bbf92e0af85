`timescale 1ns / 1fs
// Ramp of the div delay, up from -DELAY_REACH to +DELAY_REACH in DELAY_STEP and back,
// one ref cycle a delay. Each line is "CODE delay_ns ones".
module tb_tdc_model;

  localparam real T_REF = 16.0;
  localparam real DELAY_REACH = 0.1;
  localparam real DELAY_STEP = 0.001;

  logic ref_clk = 1'b0;
  logic div = 1'b0;
  logic [31:0] q;
  real delay;

  kr_tdc_model #(.STEP(0.02), .T_REF(T_REF), .OFFSET(0.01)) tdc (.ref_clk, .div, .q);

  task automatic cycle(input real offset);
    fork
      begin
        #(4.0) ref_clk = 1'b1;
        #(T_REF / 2) ref_clk = 1'b0;
      end
      begin
        #(4.0 + offset) div = 1'b1;
        #(2.0) div = 1'b0;
      end
    join
    #(T_REF / 2 - 4.0);
    $display("CODE %0.4f %0d", offset, $countones(q));
  endtask

  initial begin
    #(T_REF);
    // run-in, so that the first line starts from the low end
    cycle(-DELAY_REACH);
    for (delay = -DELAY_REACH; delay < DELAY_REACH + DELAY_STEP / 2; delay += DELAY_STEP) cycle(delay);
    for (delay = DELAY_REACH; delay > -DELAY_REACH - DELAY_STEP / 2; delay -= DELAY_STEP) cycle(delay);
    $display("DONE");
    $finish;
  end

endmodule

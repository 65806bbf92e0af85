// Loop testbench top for d_cosim: kr_ctrl, its register writes, and the bench stand-ins.
//
// Icarus hands d_cosim the ports in declaration order with each vector's most
// significant bit first, and a port wider than 32 bits breaks the shim, so the
// analog side sees the vectors below exactly as the deck lists them.
`timescale 1ps/1ps

module kr_loop_top #(
    parameter integer BAND = 32,
    parameter integer FINE = 64,
    parameter integer M = 4,
    parameter integer S = 0,
    parameter integer LOCK_CODE = 1,
    parameter integer WINDOW_CODE = 0,
    parameter integer SETTLE_CODE = 1,
    parameter integer HOLD_CYCLES = 24,
    parameter integer RELEASE_DELAY_PS = 0,
    parameter integer DCO_MODEL = 0,
    parameter integer DIVIDER_MODEL = 0,
    parameter integer TDC_MODEL = 0,
    parameter integer OUTPUT_MODEL = 0
) (
    input  [5:0]  analog_in,
    input  [31:0] q_in,
    output [27:0] logic_out,
    output [31:0] q_model,
    output [5:0]  model_out
);

    wire ref_clk, ck_in, div_in, ps_in, nor_ok_in, ring_ack_in;
    assign {ref_clk, ck_in, div_in, ps_in, nor_ok_in, ring_ack_in} = analog_in;

    reg        rst_n;
    reg        wr_en;
    reg  [2:0] addr;
    reg  [7:0] wdata;
    wire [7:0] rdata;
    wire [5:0] band;
    wire [6:0] fine;
    wire [2:0] m, s;
    wire       sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;
    reg        div_rst_late;
    reg        done;

    wire ck_m, div_m, ps_m, nor_ok_m, ring_ack_m, clk_out_m;
    wire ck = DCO_MODEL ? ck_m : ck_in;
    wire div = DIVIDER_MODEL ? div_m : div_in;
    wire ps = DIVIDER_MODEL ? ps_m : ps_in;
    wire nor_ok = DIVIDER_MODEL ? nor_ok_m : nor_ok_in;
    wire ring_ack = OUTPUT_MODEL ? ring_ack_m : ring_ack_in;
    wire [31:0] q = TDC_MODEL ? q_model : q_in;

    kr_ctrl ctrl (
        .ref_clk, .rst_n, .div, .ps, .q, .nor_ok, .ring_ack,
        .wr_en, .addr, .wdata, .rdata,
        .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en, .bias_en, .div_rst, .lock
    );

    // The counters leave reset RELEASE_DELAY_PS after the logic lets them go,
    // which sets the phase error that the loop starts from.
    always @(div_rst)
        if (div_rst) div_rst_late = 1'b1;
        else div_rst_late <= #(RELEASE_DELAY_PS) 1'b0;

    // band[5], fine[6], m[2] and div_rst reset high. ngspice solves the operating
    // point with every d_cosim output at 0, and the counters find none with
    // their reset low, so these four leave inverted and the deck bridges them back.
    localparam [27:0] RESET_HIGH = 28'h1040808;
    assign logic_out = {rst_n, bias_en, dco_en, band, fine, m, s, sel_nor, run_nor, div_rst_late, sel_ring, lock, done} ^ RESET_HIGH;

    // Reset and register writes
    integer edges = 0;
    always @(negedge ref_clk) begin
        edges <= edges + 1;
        wr_en <= 1'b0;
        case (edges)
            1: rst_n <= 1'b1;
            2: {wr_en, addr, wdata} <= {1'b1, 3'd1, 2'b00, 3'(M), 3'(S)};
            3: {wr_en, addr, wdata} <= {1'b1, 3'd2, 8'(BAND)};
            4: {wr_en, addr, wdata} <= {1'b1, 3'd3, 8'(FINE)};
            5: {wr_en, addr, wdata} <= {1'b1, 3'd4, 2'(SETTLE_CODE), 3'(WINDOW_CODE), 3'(LOCK_CODE)};
            6: {wr_en, addr, wdata} <= {1'b1, 3'd0, 8'b0000_0111};
            default: ;
        endcase
    end

    // rst_n starts unknown and falls at time zero, so the asynchronous resets see an edge.
    initial begin
        rst_n = 1'b0;
        wr_en = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;
        done = 1'b0;
        div_rst_late = 1'b1;
    end

    // End of the run: HOLD_CYCLES reference cycles after the NOR switch
    integer held = 0;
    always @(posedge ref_clk)
        if (sel_nor) begin
            held <= held + 1;
            if (held + 1 >= HOLD_CYCLES) done <= 1'b1;
        end

    // Progress in the ngspice log
    reg [3:0] state_seen = 4'd15;
    always @(posedge ref_clk) begin
        if (ctrl.seq.state != state_seen)
            $display("kr_loop_top: %0t ps sequencer state %0d, fine %0d, lock %b", $time, ctrl.seq.state, fine, lock);
        state_seen <= ctrl.seq.state;
    end

    // Bench stand-ins
    kr_dco_standin dco_standin (.en(dco_en), .band, .fine, .ck(ck_m));

    kr_divider_standin divider_standin (
        .ck, .rst(div_rst_late), .m, .s, .run_nor, .sel_nor, .div(div_m), .ps(ps_m), .nor_ok(nor_ok_m)
    );

    kr_tdc_standin tdc_standin (.ref_clk, .div, .q(q_model));

    kr_output_standin output_standin (
        .ref_clk, .ck, .sel_ring, .rst_n, .out(clk_out_m), .ack(ring_ack_m)
    );

    assign model_out = {ck_m, div_m, ps_m, nor_ok_m, ring_ack_m, clk_out_m};

endmodule

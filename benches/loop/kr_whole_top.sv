// Whole-loop top for d_cosim: kr_ctrl from reset around every block on transistors, register writes and the run's end.
//
// Icarus hands d_cosim the ports in declaration order with each vector's most
// significant bit first, and a port wider than 32 bits breaks the shim, so the
// deck lists the vectors below in exactly this order.
`timescale 1ps/1ps

module kr_whole_top #(
    parameter integer BAND = 18,
    parameter integer FINE = 64,
    parameter integer M = 4,
    parameter integer S = 0,
    parameter integer TIMING = 8'h02,
    parameter integer STOP_HELD = 20,
    parameter [27:0] HIGH_AT_OP = 28'h0
) (
    input  [2:0]  analog_a,
    input  [31:0] q_in,
    input  [1:0]  analog_b,
    output [27:0] logic_out
);

    wire ref_clk, div, ps, nor_ok, ring_ack;
    assign {ref_clk, div, ps} = analog_a;
    assign {nor_ok, ring_ack} = analog_b;

    reg        rst_n;
    reg        wr_en;
    reg  [2:0] addr;
    reg  [7:0] wdata;
    wire [7:0] rdata;
    wire [5:0] band;
    wire [6:0] fine;
    wire [2:0] m, s;
    wire       sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;
    reg        done;

    kr_ctrl ctrl (
        .ref_clk, .rst_n, .div, .ps, .q(q_in), .nor_ok, .ring_ack,
        .wr_en, .addr, .wdata, .rdata,
        .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en, .bias_en, .div_rst, .lock
    );

    assign logic_out = {rst_n, bias_en, dco_en, band, fine, m, s, sel_nor, run_nor, div_rst, sel_ring, lock, done}
                       ^ HIGH_AT_OP;

    // Reset and register writes
    integer edges = 0;
    always @(negedge ref_clk) begin
        edges <= edges + 1;
        wr_en <= 1'b0;
        case (edges)
            0: rst_n <= 1'b1;
            1: {wr_en, addr, wdata} <= {1'b1, 3'd1, 2'b00, 3'(M), 3'(S)};
            2: {wr_en, addr, wdata} <= {1'b1, 3'd2, 8'(BAND)};
            3: {wr_en, addr, wdata} <= {1'b1, 3'd3, 8'(FINE)};
            4: {wr_en, addr, wdata} <= {1'b1, 3'd4, 8'(TIMING)};
            5: {wr_en, addr, wdata} <= {1'b1, 3'd0, 8'b0000_0111};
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
    end

    // End of the run: STOP_HELD reference edges with the NOR prescaler selected
    integer held = 0;
    always @(posedge ref_clk)
        if (sel_nor) begin
            held <= held + 1;
            if (held + 1 >= STOP_HELD) done <= 1'b1;
        end

    // Logic state at every reference edge, after the update
    integer trace;
    initial trace = $fopen("trace.txt", "w");
    always @(posedge ref_clk) begin
        #2;
        $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d", $time, ctrl.band, ctrl.fine, ctrl.filter.integral,
                  ctrl.error, ctrl.lock, ctrl.state_code, ctrl.sel_nor);
        $fflush(trace);
    end

endmodule

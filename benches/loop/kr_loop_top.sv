// Transistor-run top for d_cosim: kr_ctrl loaded in lock at release, and the run's end.
//
// Icarus hands d_cosim the ports in declaration order with each vector's most
// significant bit first, and a port wider than 32 bits breaks the shim, so the
// deck lists the vectors below in exactly this order.
`timescale 1ps/1ps

module kr_loop_top #(
    parameter integer BAND = 18,
    parameter integer FINE = 64,
    parameter integer INTEGRAL_Q10 = 65536,
    parameter integer GAIN_Q6 = 64,
    parameter integer INIT = 0,
    parameter integer RING_ON_PS = 1000,
    parameter integer FINE_LATER = 64,
    parameter integer LATER_PS = 1000000,
    parameter integer RELEASE_PS = 1000,
    parameter integer LOAD_EDGE = 1,
    parameter integer MIN_EDGES = 10,
    parameter integer MAX_EDGES = 18,
    parameter integer NOR_DIVS = 5,
    parameter integer STALE_PS = 6000,
    parameter integer DONE_PS = 1000,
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
    wire [7:0] rdata;
    wire [5:0] band;
    wire [6:0] fine;
    wire [2:0] m, s;
    wire       sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;

    kr_ctrl ctrl (
        .ref_clk, .rst_n, .div, .ps, .q(q_in), .nor_ok, .ring_ack,
        .wr_en(1'b0), .addr(3'd0), .wdata(8'd0), .rdata,
        .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en, .bias_en, .div_rst, .lock
    );

    `include "kr_ctrl_preload.svh"

    // Until the load the outputs hold the levels of the operating point, with
    // the codes at lock, the ring selected, the NOR counter asked to run and
    // the counters in reset until RELEASE_PS. The init run starts with the bias
    // on, enables the ring at RING_ON_PS and moves the fine code to FINE_LATER
    // at LATER_PS for the fine step.
    reg loaded = 1'b0;
    reg later = 1'b0;
    reg released = 1'b0;
    reg ring_on = 1'b0;
    reg done = 1'b0;
    // rst_n starts unknown and falls at time zero, so the asynchronous resets
    // see an edge. Without it the flip-flops that no load sets stay unknown.
    initial begin
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
    end
    initial begin
        #(RELEASE_PS) released = (INIT == 0);
    end
    initial begin
        #(RING_ON_PS) ring_on = 1'b1;
    end
    initial begin
        #(LATER_PS) later = (INIT != 0);
    end

    wire [27:0] held = {1'b1, 1'b1, INIT ? ring_on : 1'b1, 6'(BAND), later ? 7'(FINE_LATER) : 7'(FINE),
                        3'd4, 3'd0, 1'b0, INIT == 0, !released, 1'b1, 1'b0, 1'b0};
    wire [27:0] live = {1'b1, bias_en, dco_en, band, fine, m, s, sel_nor, run_nor, div_rst || !released, sel_ring,
                        lock, done};
    assign logic_out = (loaded ? live : held) ^ HIGH_AT_OP;

    // State load at reference edge LOAD_EDGE
    integer edges = 0;
    always @(posedge ref_clk) begin
        edges = edges + 1;
        if (INIT == 0 && edges == LOAD_EDGE) begin
            kr_ctrl_preload_locked(BAND, FINE, INTEGRAL_Q10, GAIN_Q6);
            loaded = 1'b1;
        end
        if (loaded && edges - LOAD_EDGE >= MAX_EDGES) done <= 1'b1;
    end

    // Run's end
    // The static prescaler stops once the counters follow the NOR counter, so
    // a divider edge with no ps edge in the STALE_PS before it starts a NOR
    // period. The run ends NOR_DIVS such edges later, which holds NOR_DIVS - 1
    // whole NOR periods, and DONE_PS after that divider edge, so that the
    // waveforms hold it.
    time last_ps = 0;
    integer nor_divs = 0;
    always @(posedge ps) last_ps = $time;
    always @(posedge div) begin
        if (loaded && $time - last_ps > STALE_PS) nor_divs = nor_divs + 1;
        if (loaded && edges - LOAD_EDGE >= MIN_EDGES && nor_divs >= NOR_DIVS) done <= #(DONE_PS) 1'b1;
    end

    // Logic state at every reference edge, after the update
    integer trace;
    initial trace = $fopen("trace.txt", "w");
    always @(posedge ref_clk) begin
        #2;
        if (loaded) begin
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d", $time, ctrl.band, ctrl.fine, ctrl.filter.integral,
                      ctrl.error, ctrl.lock, ctrl.state_code, ctrl.sel_nor);
            $fflush(trace);
        end
    end

endmodule

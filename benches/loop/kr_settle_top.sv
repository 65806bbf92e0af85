// Settling-run top for d_cosim: kr_ctrl with the fitted ring and divider, register writes and the run's end.
//
// Icarus hands d_cosim the ports in declaration order with each vector's most
// significant bit first, and a port wider than 32 bits breaks the shim, so the
// deck lists the vectors below in exactly this order.
`timescale 1ps/1ps

module kr_settle_top #(
    parameter integer BAND = 18,
    parameter integer FINE = 64,
    parameter integer M = 4,
    parameter integer S = 0,
    parameter integer TIMING = 8'h18,
    parameter integer STOP_HELD = 20,
    parameter integer GAIN_Q6 = 64,
    parameter real START_ERROR_PS = 60.0,
    parameter real CK_TO_DIV_PS = 160.0,
    parameter real CK_TO_PS_PS = 210.0,
    parameter real DRIFT_PPM = 0.0,
    parameter real DRIFT_TAU_PS = 1.0e6,
    parameter real ENABLED_BEFORE_PS = 0.0
) (
    input  [1:0]  analog_in,
    input  [31:0] q_in,
    output [15:0] logic_out
);

    wire ref_clk, ring_ack;
    assign {ref_clk, ring_ack} = analog_in;

    reg        rst_n;
    reg        wr_en;
    reg  [2:0] addr;
    reg  [7:0] wdata;
    wire [7:0] rdata;
    wire [5:0] band;
    wire [6:0] fine;
    wire [2:0] m, s;
    wire       sel_nor, run_nor, sel_ring, dco_en, bias_en, div_rst, lock;
    wire       ck, div, ps, nor_ok;
    reg        done;

    kr_ctrl ctrl (
        .ref_clk, .rst_n, .div, .ps, .q(q_in), .nor_ok, .ring_ack,
        .wr_en, .addr, .wdata, .rdata,
        .band, .fine, .m, .s, .sel_nor, .run_nor, .sel_ring, .dco_en, .bias_en, .div_rst, .lock
    );

    kr_ring_fit #(.DRIFT_PPM(DRIFT_PPM), .DRIFT_TAU_PS(DRIFT_TAU_PS), .ENABLED_BEFORE_PS(ENABLED_BEFORE_PS)) ring (.en(dco_en), .band, .fine, .ck);

    kr_divider_fit #(.CK_TO_DIV_PS(CK_TO_DIV_PS), .CK_TO_PS_PS(CK_TO_PS_PS)) divider (
        .ck, .rst(div_rst), .m, .s, .run_nor, .sel_nor, .div, .ps, .nor_ok
    );

    // ck reaches the transistor multiplexer while a hand-over runs, in either
    // direction, and for RUN_ON reference cycles after ring_ack has answered.
    // Before sel_ring rises the multiplexer only resynchronises a low sel_ring
    // in the ck domain, so its state is the same with or without the edges.
    // Once the hand-over is done nothing in the multiplexer or the spine reaches
    // the loop (own supplies, ring and divider in the logic top), while their
    // edges at 1 GHz would set most of the run's cost. The gate changes only in
    // a low phase of ck.
    localparam integer RUN_ON = 2;
    reg ck_gate = 1'b0;
    integer quiet = RUN_ON;
    always @(posedge ref_clk) quiet <= sel_ring != ring_ack ? 0 : quiet < RUN_ON ? quiet + 1 : quiet;
    always @(negedge ck) ck_gate <= sel_ring != ring_ack || quiet < RUN_ON;

    assign logic_out = {rst_n, sel_ring, ck && ck_gate, div, lock, sel_nor, done, bias_en, fine, dco_en};

    // Reset and register writes
    // Enable is written with the reset release, and the other registers land
    // during the bias settle, which loads the band and fine presets on every
    // cycle and compares its count with TIMING on every cycle.
    integer edges = 0;
    always @(negedge ref_clk) begin
        edges <= edges + 1;
        wr_en <= 1'b0;
        case (edges)
            0: {rst_n, wr_en, addr, wdata} <= {1'b1, 1'b1, 3'd0, 8'b0000_0111};
            1: {wr_en, addr, wdata} <= {1'b1, 3'd4, 8'(TIMING)};
            2: {wr_en, addr, wdata} <= {1'b1, 3'd2, 8'(BAND)};
            3: {wr_en, addr, wdata} <= {1'b1, 3'd3, 8'(FINE)};
            4: {wr_en, addr, wdata} <= {1'b1, 3'd1, 2'b00, 3'(M), 3'(S)};
            default: ;
        endcase
    end

    initial begin
        rst_n = 1'b0;
        wr_en = 1'b0;
        addr = 3'd0;
        wdata = 8'd0;
        done = 1'b0;
    end

    // Start phase. When the counters leave reset, the first period is set to
    // the whole number of ring edges, and the ring's next high phase stretched
    // by the rest, that put the first divider edge START_ERROR_PS after a
    // reference edge.
    real last_ref = 0.0;
    always @(posedge ref_clk) last_ref = $realtime;

    always @(negedge div_rst) begin : place
        real period, first_rise, last_edge;
        integer whole;
        #1;
        period = ring.period_now();
        first_rise = ring.next_rise;
        last_edge = last_ref + 16000.0 + START_ERROR_PS - CK_TO_DIV_PS;
        while (last_edge < first_rise + 8 * period) last_edge = last_edge + 16000.0;
        whole = $rtoi((last_edge - first_rise) / period);
        divider.first_count = whole + 1;
        ring.stretch_after_next_rise(last_edge - first_rise - whole * period);
    end

    // Gain trim result from this corner's fits, loaded half a cycle before
    // the sequencer would start the trim, so that it goes from acquisition
    // straight to the qualification. Calibration runs in the loop model and
    // the logic bench.
    `include "kr_ctrl_preload.svh"
    reg trim_loaded = 1'b0;
    always @(negedge ref_clk) begin
        #1;
        if (!trim_loaded && ctrl.seq.state == 4'd4 && ctrl.seq.state_next == 4'd5) begin
            trim_loaded = 1'b1;
            kr_ctrl_load_trim(GAIN_Q6);
        end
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

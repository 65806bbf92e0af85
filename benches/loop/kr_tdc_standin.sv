// Bench stand-in for kr_tdc; never part of the IP.
`timescale 1ps/1ps

module kr_tdc_standin #(
    parameter real STEP_PS = 25.0
) (
    input             ref_clk,
    input             div,
    output reg [31:0] q
);

    real ref_time, late;
    integer code, k;

    initial begin
        q = 32'h0000ffff;
        ref_time = -1.0e9;
    end

    always @(posedge ref_clk) ref_time = $realtime;

    // The div edge samples half a line later, so an early div still meets its ref edge.
    always @(posedge div) begin
        #(16 * STEP_PS);
        late = $realtime - ref_time;
        if (late > 8000.0) code = 0;
        else code = $rtoi(late / STEP_PS);
        if (code > 32) code = 32;
        for (k = 0; k < 32; k = k + 1) q[k] = k < code;
    end

endmodule

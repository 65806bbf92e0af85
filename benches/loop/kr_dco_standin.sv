// Bench stand-in for kr_dco and kr_bias while their transistors are missing; never part of the IP.
`timescale 1ps/1ps

module kr_dco_standin #(
    parameter real F_TOP_MHZ = 1130.17,
    parameter real BAND_STEP_MHZ = 7.0,
    parameter real FINE_STEP_MHZ = 0.4
) (
    input            en,
    input      [5:0] band,
    input      [6:0] fine,
    output reg       ck
);

    real frequency_mhz, edge_time;

    always @* frequency_mhz = F_TOP_MHZ - BAND_STEP_MHZ * band - FINE_STEP_MHZ * fine;

    // Edges are placed from an accumulated real time, so the mean frequency
    // keeps the fine step although each edge is rounded to 1 ps.
    initial begin
        ck = 1'b0;
        forever begin
            wait (en === 1'b1);
            edge_time = $realtime;
            while (en === 1'b1) begin
                edge_time = edge_time + 0.5e6 / frequency_mhz;
                #(edge_time - $realtime) ck = ~ck;
            end
            ck = 1'b0;
        end
    end

endmodule

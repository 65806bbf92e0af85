// Bench stand-in for kr_outmux and kr_spinebuf; never part of the IP.
`timescale 1ps/1ps

module kr_output_standin (
    input      ref_clk,
    input      ck,
    input      sel_ring,
    input      rst_n,
    output     out,
    output reg ack
);

    reg [1:0] sync;

    always @(posedge ck or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], sel_ring};
    end

    always @(negedge ck or negedge rst_n) begin
        if (!rst_n) ack <= 1'b0;
        else ack <= sync[1];
    end

    assign out = ack ? ck : ref_clk;

endmodule

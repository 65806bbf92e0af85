// Bench stand-in for kr_presc_nor, kr_presc_static and kr_counters; never part of the IP.
`timescale 1ps/1ps

module kr_divider_standin #(
    parameter integer LATENCY_PS = 150
) (
    input            ck,
    input            rst,
    input      [2:0] m,
    input      [2:0] s,
    input            run_nor,
    input            sel_nor,
    output reg       div,
    output reg       ps,
    output reg       nor_ok
);

    integer count, modulus, prescale;

    always @(posedge ck or posedge rst) begin
        if (rst) begin
            count <= 0;
            modulus <= 4 * m + s;
            div <= 1'b0;
        end else begin
            if (count == 0) modulus <= 4 * m + s;
            count <= (count + 1 >= modulus) ? 0 : count + 1;
            if (count == 0) div <= #(LATENCY_PS) 1'b1;
            if (count == modulus / 2) div <= #(LATENCY_PS) 1'b0;
        end
    end

    // static prescaler output, divide by four
    always @(posedge ck or posedge rst) begin
        if (rst) begin
            prescale <= 0;
            ps <= 1'b0;
        end else begin
            prescale <= (prescale + 1) % 4;
            ps <= prescale < 2;
        end
    end

    always @(posedge ck) nor_ok <= run_nor | sel_nor;

endmodule

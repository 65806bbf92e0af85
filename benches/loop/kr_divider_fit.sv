// Behavioural prescalers and counters of the settling run, with the delays fitted at the corner.
`timescale 1ps/1ps

module kr_divider_fit #(
    parameter real CK_TO_DIV_PS = 160.0,
    parameter real CK_TO_PS_PS = 210.0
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

    integer count, modulus, first_count, since_rise;
    reg nor_running, nor_taken;

    // Edges into the period at which the static prescaler output rises: S
    // periods of five, then periods of four, the last ending with the count.
    function automatic bit prescaler_edge(input integer position, input integer m_now, input integer s_now);
        integer k, boundary;
        prescaler_edge = 1'b0;
        boundary = 0;
        for (k = 1; k <= m_now; k = k + 1) begin
            boundary = boundary + (k <= s_now ? 5 : 4);
            if (position == boundary) prescaler_edge = 1'b1;
        end
    endfunction

    initial begin
        div = 1'b0;
        ps = 1'b0;
        nor_ok = 1'b0;
        first_count = 0;
    end

    // The count ends at rising edge modulus of ck; div is retimed on that edge,
    // so it rises CK_TO_DIV_PS after it in both modes. The first period after
    // reset lasts first_count edges when the bench sets it.
    always @(posedge ck or posedge rst) begin
        if (rst) begin
            count <= 0;
            modulus <= 4 * m + s;
            nor_running <= 1'b0;
            nor_taken <= 1'b0;
            div <= 1'b0;
            ps <= 1'b0;
            nor_ok <= 1'b0;
            since_rise <= 0;
        end else begin
            if (count + 1 >= (first_count > 0 ? first_count : modulus)) begin
                first_count = 0;
                count <= 0;
                modulus <= 4 * m + s;
                nor_running <= run_nor;
                nor_taken <= run_nor && sel_nor;
                div <= #(CK_TO_DIV_PS) 1'b1;
            end else begin
                count <= count + 1;
                if (count + 1 == modulus / 2) div <= #(CK_TO_DIV_PS) 1'b0;
            end

            // The static prescaler stops once the counters have taken the NOR output.
            if (nor_taken) begin
                ps <= #(CK_TO_PS_PS) 1'b0;
            end else if (prescaler_edge(count + 1, modulus / 4, modulus % 4)) begin
                ps <= #(CK_TO_PS_PS) 1'b1;
                since_rise <= 0;
            end else begin
                since_rise <= since_rise + 1;
                if (since_rise + 1 == 2) ps <= #(CK_TO_PS_PS) 1'b0;
            end
            nor_ok <= nor_running && run_nor;
        end
    end

endmodule

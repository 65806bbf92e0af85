// Behavioural ring of the settling run, fitted to the transistor ring at the corner.
`timescale 1ps/1ps

module kr_ring_fit #(
    parameter string TABLE = "ring_table.txt",
    parameter real DRIFT_PPM = 0.0,
    parameter real DRIFT_TAU_PS = 1.0e6,
    parameter real ENABLED_BEFORE_PS = 0.0
) (
    input            en,
    input      [5:0] band,
    input      [6:0] fine,
    output reg       ck
);

    real period_low [64];
    real period_high [64];
    real enabled_at, edge_time, stretch;
    real next_rise;
    reg  stretch_armed;

    // Rows are "band period_at_fine_0_ps period_at_fine_127_ps"; every band must be given.
    initial begin : load
        integer file, code, row, seen;
        real low, high;
        seen = 0;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "kr_ring_fit: cannot open %s", TABLE);
        while (!$feof(file)) begin
            code = $fscanf(file, "%d %f %f\n", row, low, high);
            if (code != 3 || row < 0 || row > 63) $fatal(1, "kr_ring_fit: bad row in %s", TABLE);
            period_low[row] = low;
            period_high[row] = high;
            seen = seen + 1;
        end
        $fclose(file);
        if (seen != 64) $fatal(1, "kr_ring_fit: %0d rows in %s, 64 needed", seen, TABLE);
    end

    // The table holds the ring as it runs just after enable with a settled bias.
    // The frequency then moves by DRIFT_PPM with time constant DRIFT_TAU_PS, as
    // the transistor ring does. A bench that starts the ring settled counts the
    // drift from ENABLED_BEFORE_PS ahead of the enable.
    function automatic real period_now();
        real settled, drift;
        settled = period_low[band] + (period_high[band] - period_low[band]) * fine / 127.0;
        drift = DRIFT_PPM * 1.0e-6 * (1.0 - $exp(-($realtime - enabled_at + ENABLED_BEFORE_PS) / DRIFT_TAU_PS));
        return settled / (1.0 + drift);
    endfunction

    // The bench stretches the high phase after the next rising edge once, to
    // place the start phase of the divider.
    task automatic stretch_after_next_rise(input real delay);
        stretch = delay;
        stretch_armed = 1'b1;
    endtask

    // Edges are placed from an accumulated real time, so the mean frequency
    // keeps the fine step although each edge is rounded to 1 ps.
    initial begin
        ck = 1'b0;
        stretch_armed = 1'b0;
        stretch = 0.0;
        next_rise = 0.0;
        forever begin
            wait (en === 1'b1);
            enabled_at = $realtime;
            edge_time = $realtime;
            next_rise = edge_time + period_now() / 2;
            while (en === 1'b1) begin
                edge_time = edge_time + period_now() / 2;
                if (!ck) next_rise = edge_time;
                #(edge_time - $realtime) ck = ~ck;
                if (ck) begin
                    next_rise = edge_time + period_now();
                    if (stretch_armed) begin
                        edge_time = edge_time + stretch;
                        next_rise = next_rise + stretch;
                        stretch_armed = 1'b0;
                    end
                end
            end
            ck = 1'b0;
        end
    end

endmodule

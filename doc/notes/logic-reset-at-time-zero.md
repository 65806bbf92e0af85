# Outputs unknown under a reset held from time zero

The reset testbench first declared `rst_n` with an initial value of 0. Every output stayed at x until the first rising edge of `ref_clk` at 8 ns, although `rst_n` was low the whole time. A variable initialiser sets its value without an event, so the `negedge rst_n` of the asynchronous resets never fired, and the flip-flops only took their reset value when the clock edge ran the `if (!rst_n)` branch.

The testbench now leaves `rst_n` unknown at declaration and drives it to 0 at time zero, which is a falling edge. A wrapper that co-simulates `kr_ctrl` must likewise give `rst_n` a real falling edge (or hold it low across a `ref_clk` edge) before it trusts the outputs.

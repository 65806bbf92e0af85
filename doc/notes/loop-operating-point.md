# No operating point with the counters in the loop

The first deck with every block as transistors stopped before its first time step: gmin and source stepping failed, the transient fallback failed with "timestep too small", and every node of `kr_pll` read NaN. Replacing only `kr_counters` by an empty stand-in let the same deck start. `kr_counters` alone finds its operating point with `rst` high and finds none with `rst` low, where its TSPC and latch loops have no defined state.

ngspice solves the operating point before Icarus has run, and then every `d_cosim` output is 0. So `div_rst` sat low there, although its reset value is 1, and so did `band[5]`, `fine[6]` and `m[2]`, whose reset codes (band 32, fine 64, M = 4) have those bits set.

The testbench top now sends these four bits inverted and the deck brings them back through a `dac_bridge` with `out_low` at VDD and `out_high` at 0. The operating point then sees the reset state of the logic, with the counters held in reset, and the deck starts.

# Icarus shim time reversal

The first closed loops ran with the divider, TDC and output as SystemVerilog stand-ins inside the d_cosim top. ngspice printed `Error: time reversal (...) in Icarus Shim VPI!` about 160 times in a 1.5 µs run, and `XSPICE time is behind vtime` about 100 times. Each reversal was between 1 and 15 ps.

The first loop with every block as transistors printed the same line 1,285 times in its first 772 ns. The lines start when the ring starts, at the rate of the static prescaler output `ps` (about 5 ns), which is bridged to `kr_ctrl` on every edge. The shim advances Icarus in whole 1 ps ticks to the analog time, and when ngspice later settles on a time point a few picoseconds earlier the shim reports its own clock as ahead. The logic samples its inputs on `ref_clk` edges 16 ns apart, so an input seen a few picoseconds late changes no decision.

`python3 -m krinor.loop` lets this one line through and writes how many there were to `preset.txt` in the run folder. Every other error line still fails the run.

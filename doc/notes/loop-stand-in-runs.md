# Loop runs with bench stand-ins

Before every block had transistors, the loop was closed with SystemVerilog stand-ins (benches/loop/kr_*_standin.sv) in place of the missing blocks, through `python3 -m krinor.loop --stand-in GROUPS` at the typical corner. These runs check the deck, the bridges and the logic's sequence. None of their figures is a transistor-loop figure.

| Transistors | Stand-ins | Lock | NOR switch | nor_cycles | lock_drops | hold_error_ps | switch_error_ps | ngspice CPU |
|---|---|---|---|---|---|---|---|---|
| none | osc, divider, tdc, output | 0.82 µs | 1.07 µs | 0 | 32 | 62 | 62 | 124 s |
| kr_bias, kr_dco | divider, tdc, output | 1.21 µs | 1.46 µs | 23 | 0 | 52 | 54 | 390 s |

The first row is the run described in loop-stand-in-exact-frequency.md, before the stand-in DCO was fixed. In the second, the DCO preset came from this corner's own DCO runs (band 19, fine 108), the loop started about 0.9 ns late, acquired, handed the output to the ring and switched to the NOR divider stand-in, and held lock for the rest of the run. Its power figure (0.86 mW) covers only the bias and the DCO. An early form of doc/plots/lock_transient.png was drawn from this run, with the bench's earlier settings (16-cycle bias settle, 8-cycle lock count). A run with the TDC as transistors as well was stopped at 1.4 µs to free the CPU for the first all-transistor run, and gave no figures.

The stand-ins have since been removed. The settling run now uses a ring and a divider fitted at each corner (`benches/loop/kr_ring_fit.sv`, `benches/loop/kr_divider_fit.sv`).

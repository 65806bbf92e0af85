# TDC at ss and -40 C: slow factorisation, and a plateau from the power-up state

## Seen

At the slow-and-cold crossing (ss, 1.14 V, -40 C) the `tdc` bench did not finish within its 20 minutes and printed no figure (`signoff sim -j 1 build/work/blocks/crossings.toml tdc --corner slow_cold`, 2026-12-22, 19.8 CPU minutes, `build/work/blocks/cross/tdc-slow_cold`). The same deck takes 9.2 CPU minutes at slow (125 C).

A short sweep of 21 cycles with the same circuit, div stepped 12 ps a cycle from -121 ps (`build/work/blocks/tdc_scan/slow_cold_final`), read code -2 over its first seven cycles, from -121 to -48.5 ps, and then about one code every 33 to 36 ps. A straight line through all 21 points gave a step of 36.9 ps, over the architecture's 35 ps budget for the slow corner.

## Cause

The run is slow in the linear solver, not in the time steps. Scratch decks of the bench with six cycles (`build/work/blocks/diag`, `rusage all`, 2026-12-22) took the same number of time points and Newton iterations at slow and at slow_cold, but LU factorisation took 57.6 s of the 98 s run at slow_cold against 1.3 s of 29 s at slow:

| Run (6 cycles) | Time points | Iterations | Factor time | CPU |
|---|---|---|---|---|
| slow | 1546 | 6411 | 1.3 s | 30.5 s |
| slow_cold | 1637 | 6660 | 57.6 s | 99.7 s |
| slow_cold, `rshunt=1e12` | 1637 | 6659 | 1.3 s | 31.5 s |
| slow_cold, KLU | 1637 | 6660 | 0.9 s | 33.7 s |

At -40 C the off devices of the ss corner leak so little that the matrix has tiny pivots. Sparse 1.3 then spends ten times as long reordering (0.30 s against 0.03 s) and forty times as long factoring, which points to pivots chosen for size at the cost of fill-in. We did not look inside the solver. The divider and glitch benches meet the same small leakage as a failed operating point (`counters-bench-cold-op.md`). With the shunt, all three slow_cold scratch runs read the same codes in every cycle.

The plateau is the flip-flops' memory, not the line. At the operating point every q is high. At the first sample, from that state, q14 to q31 fall but q12 and q13 keep their 1. A flip-flop that holds 1 falls only at an offset 33 to 47 ps below the one at which a flip-flop holding 0 rises (`tdc-hysteresis.md`), and the sweep moves upwards, away from where they would fall, so they stay high. The plateau ends at -36.5 ps, where q14, which holds 0, rises at its own threshold. From there on the short sweep reads exactly the codes of the full bench, which comes up from -600 ps with every q low and reads q12 high from -96.5 ps and q13 from -72.7 ps. The straight line through the plateau is what made the step look like 36.9 ps.

## Fix

`benches/tdc.sp` sets `.option rshunt=1e12`, a 1 TΩ shunt from every node to ground, as the divider and glitch benches do. It adds about 0.03 µW to the TDC supply figure and changes no code. The bench measures the same up-going sweep as before.

## Result

Schematic with estimated wire loads, one process at a time, 2026-12-22 and 23. The typical, slow and fast rows are the sign-off configuration (`signoff sim -j 1 signoff/krinor.toml tdc --corner CORNER --samples 0 --out build/work/blocks/r2/tdc-CORNER-rshunt`), the crossing is the scratch configuration of `runs/crossings.md`.

| Corner | step_ps | offset_ps | range_ps | dnl_max_lsb | power_uw | hold_fail_cycles | settle_max_ns | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 21.76 | -1.98 | 671.7 | 0.449 | 110.65 | 22 | 1.176 | 9.8 min |
| slow | 30.91 | +3.20 | 948.5 | 0.552 | 97.75 | 42 | 1.979 | 11.4 min |
| fast | 15.66 | +0.73 | 480.6 | 0.532 | 126.65 | 1 | 1.185 | 9.8 min |
| slow_cold | 29.97 | +3.73 | 923.1 | 0.200 | 94.59 | 37 | 1.771 | 7.8 min |

Every run is monotonic with no bubble cycle. Against the runs before the shunt only the typical power (110.62 µW) and the settling at slow and fast (1.983 and 1.182 ns) moved, each in its last digits (`tdc-offset.md`).

At slow_cold the step is 29.97 ps, inside the 35 ps budget and slightly below the slow corner's, so at 1.14 V the ss line is a little faster cold than hot. No change to `kr_tdc` is needed for the step. The loop gain follows it. With the DCO's fine step of 0.4221 MHz at this crossing, measured on the ring as it stood on 2026-12-22 (`runs/crossings-dco.md`), the untrimmed gain is 12 × 0.4221 ps / 29.97 ps / 0.256 = 0.66 of the design value at N = 12, the same as at slow then and inside the trim's 0.6 to 1.5. The ring has changed twice since, and its fine step at this crossing has not been taken again. At slow the change of 00:34 brought the gain at N = 12 down to 0.59, which is a matter for the fine DAC and the trim rather than the TDC (`runs/crossings.md`).

The hysteresis that made the plateau is larger at slow_cold than at the sign-off corners, and the loop model does not include it. `tdc-hysteresis.md` has its figures at each corner.

The figures in this note are of the TDC and bench before fa28fd5 (keeper disabled from `ck`, div from kit buffers, an upward sweep only). The slow_cold crossing has not been run with the present form.

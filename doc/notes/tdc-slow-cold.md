# TDC at ss and -40 C: bench too slow, step near its budget

## Seen

At the slow-and-cold crossing (ss, 1.14 V, -40 C) the `tdc` bench did not finish within its 20 minutes and printed no figure (`signoff sim -j 1 build/work/blocks/crossings.toml tdc --corner slow_cold`, 2026-12-22, 19.8 CPU minutes). The same deck takes 9.2 CPU minutes at slow (125 C).

A short sweep of 21 cycles around zero offset with the same circuit (scratch deck of the bench, div stepped 12 ps a cycle from -121 ps, `build/work/blocks/tdc_scan/slow_cold_final`) took 4.6 CPU minutes, against 2.0 at slow. It read:

| Offset | Code |
|---|---|
| -121 to -48.5 ps (7 cycles) | -2 |
| -36.5 to -11.6 ps | -1 |
| -0.1 and 11.5 ps | 0 |
| 23.1 and 37.2 ps | +1 |
| 48.3 to 72.8 ps | +2 |
| 83.8 to 109.0 ps | +3 |
| 121.0 and 134.5 ps | +4 |

A straight-line fit over these points gives a step of 36.9 ps and a zero at -7.3 ps. From -36.5 ps upwards the codes advance about one step in 33 to 36 ps. No cycle had a bubble, and q settled within 1.76 ns of the div edge.

## Cause

Not found yet. Two things stand out. The line is slowest at ss, low supply and cold, so the step is near the architecture's 35 ps budget for the slow corner. The first seven cycles of the short sweep all read -2 over 72 ps, where the step predicts -4 to -2. The short sweep starts at that offset from power-up, so this may be the start of the run, or it may be the flip-flops' dependence on the last sample (`tdc-hysteresis.md`), which is largest where the keeper is weakest.

## Fix

None yet. The full bench must be run at this crossing with a longer time limit, which the session did not have room for, before the step and the plateau can be judged. If the step is over budget there, the line's stage can be made faster (wider devices or lighter tap load), at the cost of a smaller step at fast.

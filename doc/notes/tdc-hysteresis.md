# TDC flip-flop: threshold depends on the last sample, and slow settling

## Seen

A single sampling flip-flop was characterised in a scratch deck at typical, with the data rising through a line stage and the clock from the TDC's clock driver. The data time at which q changes from 1 to 0 was found with q holding 0 from the cycle before, and again with q holding 1. With the first sizing (0.15u data NMOS, 0.3u evaluation devices, an always-on keeper of 0.15u/0.5u) the two thresholds were 45 ps and 75 ps after the clock, so a tap near the edge keeps its old value over 30 ps, about 1.5 steps. The full-line sweep cannot show this, because it only moves one way.

A flip-flop caught near its threshold also took over 2 ns to reach a rail. In the slow-corner sweep with a weaker 2u keeper, one q bit sat near 0.4 V until 9 ns after the div edge, which is where the logic reads it.

## Cause

When the data rises inside the aperture, node `b` is left part way down. The output stage then fights the keeper on `x`, and the keeper wins for the old state over a wide range of `b`. A weak keeper cuts the hysteresis but leaves nothing to regenerate a middle level.

## Fix

The first stage is faster (data NMOS 0.45u), `b` evaluates faster (0.6u), and the output stage is stronger (0.6u). The keeper is now a full-strength clocked inverter (0.3u/0.45u at minimum length) that is switched off for seven stage delays after each rising `ck` by a NAND of `ck` and its delayed complement. The decision is made with no keeper, and the keeper then regenerates `x`. In the scratch characterisation the worst settling fell to 0.7 ns after the clock and the hysteresis was 11 ps to 18 ps, depending on the length of the off window. The data NMOS loads every tap, so the launch trims were set again afterwards.

Some hysteresis remains, and in the whole TDC it is larger than the single flip-flop showed. We swept div downwards in scratch decks of the bench (21 cycles from +134 ps, 12 ps earlier each cycle, `build/work/blocks/diag/down_CORNER`, schematic, 2026-12-22 and 23) and compared each code boundary with the one in the bench's upward sweep at the same corner (`build/work/blocks/r2/tdc-CORNER-rshunt`). Going down, every boundary sits lower:

| Corner | Step | Boundaries compared | Width, each | Width, mean | In steps |
|---|---|---|---|---|---|
| typical | 21.76 ps | 12 | 21.5 to 34.5 ps | 26.1 ps | 1.2 |
| slow | 30.91 ps | 9 | 33.4 to 46.7 ps | 36.8 ps | 1.2 |
| fast | 15.66 ps | 16 | 9.6 to 22.4 ps | 16.8 ps | 1.1 |
| slow_cold (ss, 1.14 V, -40 C) | 29.97 ps | 9 | 33.3 to 46.8 ps | 40.8 ps | 1.4 |

With 12 ps between sweep points each boundary is known to 6 ps either way, so a single width to 12 ps, and the mean is the better figure. In lock the code therefore moves only after the phase has passed the last boundary by about a step more than a memoryless TDC would need, and the phase error can wander over about two steps with no change of code. That is well inside the lock detector's 3 steps. The `settle` and `loop` benches run the TDC as transistors and include it. The loop model and the noise budget treat the TDC as memoryless, with a wander of one step, so their TDC terms are optimistic by about a factor of two.

In the `tdc` bench the q outputs reach a rail at most 1.18 ns after the div edge at typical and fast and 1.98 ns at slow (`build/work/blocks/r2/tdc-CORNER-rshunt`), because about 0.5 ns of that is the offset delay that centres the line. This misses the 1 ns aim, so the bench's `hold_fail_cycles` counts 22, 42 and 1 cycles that are not steady 1 ns after the div edge, but more than 6 ns are left before the logic reads q.

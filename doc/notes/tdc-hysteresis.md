# TDC flip-flop: threshold depends on the last sample, and slow settling

## Seen

A single sampling flip-flop was characterised in a scratch deck at typical, with the data rising through a line stage and the clock from the TDC's clock driver. The data time at which q changes from 1 to 0 was found with q holding 0 from the cycle before, and again with q holding 1. With the first sizing (0.15u data NMOS, 0.3u evaluation devices, an always-on keeper of 0.15u/0.5u) the two thresholds were 45 ps and 75 ps after the clock, so a tap near the edge keeps its old value over 30 ps, about 1.5 steps. The full-line sweep cannot show this, because it only moves one way.

A flip-flop caught near its threshold also took over 2 ns to reach a rail. In the slow-corner sweep with a weaker 2u keeper, one q bit sat near 0.4 V until 9 ns after the div edge, which is where the logic reads it.

## Cause

When the data rises inside the aperture, node `b` is left part way down. The output stage then fights the keeper on `x`, and the keeper wins for the old state over a wide range of `b`. A weak keeper cuts the hysteresis but leaves nothing to regenerate a middle level.

## Fix

The first stage is faster (data NMOS 0.45u), `b` evaluates faster (0.6u), and the output stage is stronger (0.6u). The keeper is now a full-strength clocked inverter (0.3u/0.45u at minimum length) that is switched off for seven stage delays after each rising `ck` by a NAND of `ck` and its delayed complement. The decision is made with no keeper, and the keeper then regenerates `x`. In the scratch characterisation the worst settling fell to 0.7 ns after the clock and the hysteresis was 11 ps to 18 ps, depending on the length of the off window. The data NMOS loads every tap, so the launch trims were set again afterwards.

Some hysteresis remains and the loop model does not include it. In the `tdc` bench the q outputs reach a rail at most 1.18 ns after the div edge at typical and fast and 1.98 ns at slow (`build/signoff/tdc-CORNER`, 2026-12-22), because about 0.5 ns of that is the offset delay that centres the line. This misses the 1 ns aim, so the bench's `hold_fail_cycles` counts 22, 42 and 1 cycles that are not steady 1 ns after the div edge, but more than 6 ns are left before the logic reads q.

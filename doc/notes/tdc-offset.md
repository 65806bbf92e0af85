# TDC mid-line offset one step early

## Seen

When ref and div reach the pins together the code should be 0 (16 ones). With eight dummy loads on the last offset stage (`o4`), the zero crossing of the fitted transfer sat about one step early. The `tdc` bench on the schematic gave -21.9 ps at typical (`signoff sim signoff/krinor.toml tdc --corner typical`, 2026-12-22, `build/signoff/krinor.sim.tdc`). The first landing's CI run gave -24 ps at slow and -12 ps at fast, and those two were not run again with the old circuit. At zero phase the typical code was therefore +1 (17 ones).

## Cause

The dummy loads on `o4` were set from a tap-timing run and the single flip-flop's threshold, measured before the clocked keeper went in. The keeper and its enable gate moved the effective sampling instant about 20 ps later.

## Fix

Two of the eight dummy loads on `o4` were taken out, so six are left. We picked the count from short sweeps of 21 cycles around zero offset (scratch decks of the bench with the div source stepped 12 ps a cycle from -120 ps, in `build/work/blocks/tdc_scan`), which put the crossing of each trial at:

| Loads on `o4` | typical | slow | fast |
|---|---|---|---|
| 8 (before) | -22.9 ps | | |
| 6 | -5.5 ps | +1.5 ps | -2.2 ps |
| 5 | +0.7 ps | +10.6 ps | +6.8 ps |

One load moves the crossing by about 6 ps at typical and 9 ps at the other two corners. A load also shifts the edge rate into the clock driver, so the shift does not scale with the line's step. Six loads keep every corner within a quarter step.

## Result

Schematic with estimated wire loads, `signoff sim -j 1 signoff/krinor.toml tdc --corner CORNER --samples 0 --out build/work/blocks/r2/tdc-CORNER-rshunt`, 2026-12-22 and 23, with the bench's node shunt (`tdc-slow-cold.md`).

| Corner | offset_ps | step_ps | range_ps | dnl_max_lsb | power_uw | hold_fail_cycles | settle_max_ns |
|---|---|---|---|---|---|---|---|
| typical | -1.98 | 21.76 | 671.7 | 0.449 | 110.65 | 22 | 1.176 |
| slow | +3.20 | 30.91 | 948.5 | 0.552 | 97.75 | 42 | 1.979 |
| fast | +0.73 | 15.66 | 480.6 | 0.532 | 126.65 | 1 | 1.185 |

All three runs are monotonic with no bubble cycle. The offset is now within a tenth of a step at each corner. The runs before the shunt (`build/signoff/tdc-CORNER`) gave the same figures but 110.62 µW at typical and a settling of 1.983 ns at slow and 1.182 ns at fast. At typical the same bench with eight loads gave a step of 21.79 ps, a range of 660.7 ps, a DNL of 0.653 LSB, 110.52 µW, 28 hold-fail cycles and 1.494 ns settling. The power figure rose by 0.1 µW although two gates came out, because one more sweep cycle now lands inside the line and toggles its flip-flops. The hold-fail count and the settling time fell because `ck` now rises about 20 ps earlier after the div edge.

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

# Offset with the loop's drive, both ways

## Seen

The fit and the bench drove `div` through two kit `buf_2` with an 8 ns pulse and swept only upwards. In the loop `div` comes from the counters' output stage with a pulse of two ck periods, and the phase comes down from 140 to 250 ps late, where every boundary of a TDC with memory sits lower (`doc/design_review.rst`, V10).

## Fix

The fit (`krinor/fit.py`, `tdc`) and the `tdc` bench now drive `div` through a copy of the retiming output of `kr_counters`: the divider bench's ck buffer (an `inv_4` from 375 ps and 500 ps source edges), the flip-flop's pull-down stack with its loads on `t1b`, and the 2u/1u output stage with 5 fF of wire. `ref` comes through the loop's `buf_2` and `buf_4` with the output multiplexer's ref gates and 5 fF. The fit sweeps `div` up from -260 ps to +270 ps in 21 cycles of 5 ns and back down over the same delays in 20. Both directions share one slope in the straight-line fit and each has its own intercept. The fit returns `step_s`, `offset_up_s`, `offset_down_s`, their mean `offset_s` and the boundary width `width_steps`, which is `(offset_up_s - offset_down_s) / step_s`. The bench adds 50 cycles from +288 ps down to -300 ps, on the offsets of its 101 upward cycles, and prints `offset_up_ps`, `offset_down_ps` and `width_steps` beside its other figures. It has not yet been run at any corner in this form.

The first form of the fit (fa28fd5) placed each downward point half a spacing between two upward ones. Up and down then read different codes of the line, whose DNL reaches half a step, and two fits of the fast corner that differed only by one offset load gave widths of 0.23 and 0.74 steps. With both directions on the same delays the DNL is common to both and drops out of the width.

The new drive and the keeper change (`tdc-hysteresis.md`) moved the line's centre. With the six offset loads on `o4` the fit read a mean offset of -19.1 ps at typical, with three it read +4.1, +10.4 and +13.6 ps at typical, slow and fast, and with four -5.3, -1.6 and +10.8 ps (first sweep). Four loads were kept. One load moves the centre by about 9 ps. The reset of `x` (`tdc-memory-reset.md`) later took five loads, a trim and a larger clock driver.

## Result

Schematic with estimated wire loads, at eb76862. The typical row is the TDC fit inside `signoff sim -j 1 signoff/krinor.toml model --corner typical --out build/work/model-typical-after2`. The slow and fast rows are the same fit run alone with signoff's corner headers (`python3 -m krinor.fit tdc build/work/fit-tdc/CORNER-r5`, `SIGNOFF_NETLIST=spice/kr_tdc.spice`).

| Corner | step_s | offset_s (mean) | offset_up_s | offset_down_s | width_steps | CPU |
|---|---|---|---|---|---|---|
| typical | 22.68 ps | -4.16 ps | +0.90 ps | -9.23 ps | 0.447 | 3.2 min |
| slow | 31.84 ps | -3.61 ps | +8.47 ps | -15.69 ps | 0.759 | 2.6 min |
| fast | 16.90 ps | +9.15 ps | +17.09 ps | +1.21 ps | 0.940 | 3.1 min |

The mean offset is within a fifth of a step at typical and slow but 0.54 step late at fast, where the old fit already read 0.40 step. The offset loads cannot centre fast without moving the other two corners by as much, because one load moves every corner by 8 to 9 ps.

Before the change the model bench's fit at typical, upwards only with the kit buffers, read a step of 22.07 ps and an offset of -0.22 ps in 2.8 CPU minutes (`build/work/model-typical-before`, 38880dc, under the same machine load). The clean-clone CI of 151aec1 read 22.1, 31.1 and 16.8 ps and -0.2, +3.5 and +6.7 ps, in 2.2 CPU minutes a corner. The step moved by less than 3 %, so the gain trim's range and the lock window, both in TDC steps, are unchanged. The steps and offsets in the sections above are of the TDC before fa28fd5.

The fit's 41 cycles took 2.6 to 3.4 CPU minutes here, against 2.8 minutes for the old 33 cycles under the same load, so about 2.5 to 2.8 minutes a corner can be expected in CI.

The `model` bench at typical before (38880dc) and after (fa28fd5 with the first sweep, eb76862 with the present one), model figures on the corner's own fits:

| Figure | 38880dc | fa28fd5 | eb76862 |
|---|---|---|---|
| lock_us (worst of N = 12 and 16) | 15.58 | 15.58 | 15.58 |
| bandwidth_mhz (worst and lowest, highest) | 1.565, 1.818 | 1.629, 1.828 | 1.665, 1.827 |
| peaking_db | 0.567 | 0.867 | 0.903 |
| flag_drop_periods | 2.167 | 2.167 | 2.167 |
| holdover_pct | 0.0286 | 0.0021 | 0.0021 |
| jitter_ps (its TDC term) | 13.15 (1.77) | 12.53 (1.83) | 12.70 (1.83) |
| TDC width fed to the model | none | 0.552 steps | 0.447 steps |
| CPU, the command's count (user + sys of `signoff sim`) | 18.7 min (1125 s) | 18.6 min (1121 s) | 17.7 min (1068 s) |

The peaking rose by about 0.3 dB, because the model's TDC now holds its code over half a width either side of each boundary. Every row still holds at typical. Slow and fast have not been run through the whole model bench with the present TDC.

## Runs

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim -j 1 signoff/krinor.toml model --corner typical` at 38880dc | `build/work/model-typical-before` | typical | 18.7 min (1125 s user + sys) | TDC fit 22.07 ps, -0.22 ps, 2.8 min; model rows in the table above |
| `python3 -m krinor.fit tdc` (keeper from `div`, old keeper stack, six loads, first sweep) | `build/work/fit-tdc/typical-r1` | typical | 167 s | 22.72 ps, offset -22.04 (up -14.26, down -29.83) ps, width 0.685 |
| the same with the keeper stack swapped | `build/work/fit-tdc/typical-r2` | typical | 158 s | 22.63 ps, -19.15 (-12.01, -26.28) ps, 0.630 |
| the same with three loads | `build/work/fit-tdc/CORNER-r3` | typical, slow, fast | 153, 167, 196 s | 22.22, 32.31, 16.76 ps; +4.11, +10.44, +13.58 ps; widths 0.678, 0.618, 0.234 |
| `signoff sim -j 1 signoff/krinor.toml model --corner typical` at fa28fd5 (four loads, first sweep) | `build/work/model-typical-after` | typical | 18.6 min (1121 s) | TDC fit 22.60 ps, -5.30 (+0.93, -11.54) ps, 0.552, 3.4 min; model rows in the table above |
| `python3 -m krinor.fit tdc` at fa28fd5 | `build/work/fit-tdc/CORNER-r4` | slow, fast | 188, 199 s | 31.75, 16.83 ps; -1.57 (+8.55, -11.69), +10.83 (+17.08, +4.59) ps; widths 0.637, 0.742 |
| `signoff sim -j 1 signoff/krinor.toml model --corner typical` at eb76862 | `build/work/model-typical-after2` | typical | 17.7 min (1068 s) | TDC fit 22.68 ps, -4.16 (+0.90, -9.23) ps, 0.447, 3.2 min; model rows in the table above |
| `python3 -m krinor.fit tdc` at eb76862 | `build/work/fit-tdc/CORNER-r5` | slow, fast | 159, 189 s | 31.84, 16.90 ps; -3.61 (+8.47, -15.69), +9.15 (+17.09, +1.21) ps; widths 0.759, 0.940 |
| `signoff sim -j 1 signoff/krinor.toml model --corner typical` on a copy of eb76862 with `tests/faults/kr_tdc_stage_length.patch` applied | `build/work/fault/tree/build/work/fault-typical` | typical | 10.8 min | TDC fit 44.61 ps, +234.76 ps, 0.235; the lock flag never rose, the bench printed no `lock_us`, and signoff gave `lock_time` no value and exited 1 |

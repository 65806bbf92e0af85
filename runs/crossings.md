# Corner crossings of the prescalers, counters, TDC and output path

Each block's shortest bench was run once, outside CI, at the crossings that the specification's supply and temperature ranges allow beyond the three sign-off corners. The runs used a scratch configuration, `build/work/blocks/crossings.toml` (not in the tree, kind models), with the same cells and the same `nor`, `fallback`, `divider`, `tdc` and `glitch` benches as `signoff/krinor.toml`, copies of the rows they feed, and its own corners:

| Crossing | Process | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_bcs (passives against transistors) | ss | 1.14 V | 125 C | bcs |
| fast_wcs (passives against transistors) | ff | 1.26 V | -40 C | wcs |

Every run is on the schematic with estimated wire loads, one ngspice process a run (`-j 1`) and at most two at once. The runs of 2026-12-22 used `signoff sim -j 1 build/work/blocks/crossings.toml BENCH --corner CROSSING --out build/work/blocks/cross/BENCH-CROSSING`, and those of 2026-12-23 the same with `--samples 0 --out build/work/blocks/r2/BENCH-CROSSING-TAG`, each with its log and CPU time beside the folder (`r2/BENCH-CROSSING-TAG.log`). Folders below are under `build/work/blocks/`. The glitch runs of 2026-12-23 started after the DCO and bias changes of 00:34 and hold them.

## Results

| Crossing | Bench | Figures | Row the bench feeds | Verdict | CPU | Finished | Folder |
|---|---|---|---|---|---|---|---|
| slow_cold | nor | f_min 100 MHz (floor), f_max 2675 MHz, 0.163 mW, ck to out 305.7 ps | nor_operating (≤ 750), nor_operating_high (≥ 1000), nor_high (≥ 1250) | pass | 3.2 min | 12-22 20:15 | `cross/nor-slow_cold` |
| fast_hot_low | nor | f_min 100 MHz (floor), f_max 4000 MHz (ceiling), 0.215 mW, ck to out 206.6 ps | nor_low (≤ 500), nor_high (≥ 1250) at 125 C | pass | 2.8 min | 12-22 20:18 | `cross/nor-fast_hot_low` |
| slow_bcs | nor | f_min 100 MHz (floor), f_max 2650 MHz, 0.1581 mW, ck to out 312.7 ps, each equal to the slow run | nor_operating, nor_operating_high, nor_high | pass | 4.0 min | 12-23 00:33 | `r2/nor-slow_bcs-final` |
| slow_cold | fallback | f_max 2088.6 MHz, f_min 100 MHz (floor), 0.109 mW, ck to out 335.5 ps | fallback_high (≥ 1100) | pass | 3.8 min | 12-22 20:21 | `cross/fallback-slow_cold` |
| fast_hot_low | fallback | f_max 3263.3 MHz, f_min 100 MHz (floor), 0.118 mW, ck to out 216.3 ps | fallback_high (≥ 1100) | pass | 4.4 min | 12-22 20:26 | `cross/fallback-fast_hot_low` |
| slow_cold | divider, deck before the shunt | no operating point, no data | divider_ratios (0) | fail, not measured | 3.0 min | 12-22 19:33 | `cross/divider-slow_cold` (overwritten by the next row) |
| slow_cold | divider, with the shunt | 0 ratio errors in 50 periods, static path 414.1 ps, NOR path 492.3 ps, ck to div 220.9 ps, 0.199 mW | divider_ratios (0), and the 0.6 ns retiming budget | pass | 15.6 min | 12-22 20:11 | `cross/divider-slow_cold` |
| fast_hot_low | divider, deck before the shunt | 0 ratio errors in 50 periods, static path 284.5 ps, NOR path 342.9 ps, ck to div 158.7 ps, 0.226 mW | divider_ratios (0) | pass | 17.7 min | 12-22 19:51 | `cross/divider-fast_hot_low` |
| slow_cold | tdc, deck before the shunt | ngspice had not finished after the bench's 20 minutes, no figure | step ≤ 35 ps (budget) | fail, timed out | 19.8 min | 12-22 20:11 | `cross/tdc-slow_cold` |
| slow_cold | tdc, with the shunt | step 29.97 ps, offset +3.73 ps, range 923.1 ps, DNL 0.200 LSB, monotonic, 94.59 µW, no bubbles, 37 hold-fail cycles, settling 1.771 ns | step ≤ 35 ps (budget) | pass | 7.8 min | 12-22 23:48 | `r2/tdc-slow_cold-rshunt` |
| fast_hot_low | tdc, deck before the shunt | step 19.93 ps, offset +10.43 ps, range 598.8 ps, DNL 0.398 LSB, monotonic, 111.26 µW, no bubbles, 11 hold-fail cycles, settling 1.317 ns | step ≤ 25 ps (budget) | pass | 6.8 min | 12-22 20:18 | `cross/tdc-fast_hot_low` |
| fast_hot_low | tdc, with the shunt | the same figures, but 111.25 µW | step ≤ 25 ps (budget) | pass | 9.1 min | 12-23 00:42 | `r2/tdc-fast_hot_low-rshunt` |
| slow_cold | glitch, deck before the shunt, DCO and bias before 00:34 | no operating point, no data | glitch_pulse (≥ 40 %) | fail, not measured | 7.7 min | 12-22 20:31 | `build/work/dco/cross-glitch-slow_cold` |
| slow_cold | glitch, with the shunt | band 8 (1005.9 MHz), min_pulse_pct 37.93 (the last ring pulse at the reset), duty 45.22 to 45.65 %, switch 21.96 ns, 1.332 mW | glitch_pulse (≥ 40 %) | fail, 37.93 % | 14.0 min | 12-23 00:56 | `r2/glitch-slow_cold-final` |
| fast_hot_low | glitch, with the shunt | band 23 (1002.9 MHz), min_pulse_pct 37.23 (the last ring pulse at the reset), duty 49.22 to 49.50 %, switch 21.86 ns, 1.366 mW | glitch_pulse (≥ 40 %) | fail, 37.23 % | 16.8 min | 12-23 00:59 | `r2/glitch-fast_hot_low-final` |
| slow_bcs | glitch, with the shunt | band 10 (988.8 MHz), min_pulse_pct 48.21 (ring pulse at the first band step), duty 48.71 to 48.92 %, switch 22.27 ns, 1.238 mW | glitch_pulse (≥ 40 %) | pass | 15.8 min | 12-23 01:13 | `r2/glitch-slow_bcs-final` |
| fast_wcs | glitch, with the shunt | band 28 (1004.9 MHz), min_pulse_pct 46.93 (ring pulse at the first band step), duty 47.01 to 47.14 %, switch 21.68 ns, 1.735 mW | glitch_pulse (≥ 40 %) | pass | 14.9 min | 12-23 01:15 | `r2/glitch-fast_wcs-final` |
| slow_cold | glitch, with the shunt, fine DAC of 01:11 | band 8 (1002.5 MHz), min_pulse_pct 45.02 (ring pulse at the first band step), duty 45.18 to 45.70 %, switch 22.11 ns, 1.338 mW | glitch_pulse (≥ 40 %) | pass | 11.8 min | 12-23 01:42 | `r2/glitch-slow_cold-dac215` |

The TDC and the divider have no locked row of their own beyond `divider_ratios`. The TDC is judged against the architecture's step budget (25 ps at typical, 35 ps at slow). At fast_hot_low the TDC's zero sits half a step late, the largest offset seen at any corner or crossing.

At slow_cold the TDC step is 29.97 ps, inside the slow budget and a little smaller than at slow (30.91 ps). The 36.9 ps of the short sweep of 2026-12-22 came from a plateau in its first seven cycles, which is the flip-flops' memory of their power-up state and not a property of the line (`doc/notes/tdc-slow-cold.md`). No change was made to `kr_tdc`.

The glitch bench now has an operating point at slow_cold (below). Its runs at the four crossings started after the DCO and bias change of 00:34 and before the fine DAC change of 01:11, so they hold the DCO with the band-plate pull-ups and the fine DAC units at L = 0.2 um. At slow_cold and fast_hot_low it misses `glitch_pulse`: the narrowest pulse of each is the last ring pulse at the reset at 384 ns, which the multiplexer's clear trims to 37.93 % and 37.23 % of the ring period when `rst_n` falls just before a rising `ck` (`doc/notes/outmux-reset-cut.md`). Every other pulse of those two runs is above 45 %, so the band changes, switches and lost reference meet the row. At fast_wcs `rst_n` fell while `ck` was low, and at slow_bcs the enable fell after the ring pulse had ended, so in both the narrowest pulse is the ring pulse at the first band step, as at the sign-off corners before.

## Passives against transistors

The slow_bcs and fast_wcs crossings change only the models of kit resistors, capacitors and bipolars, so they matter only to a bench that holds one. Read from the netlists:

| Cell or deck | Kit resistor, capacitor or bipolar |
|---|---|
| `kr_presc_nor`, `kr_presc_static`, `kr_counters`, `kr_tdc`, `kr_outmux`, `kr_spinebuf` | none: low-voltage MOS devices, kit logic cells (MOS only) and plain wire-estimate capacitors |
| `benches/nor.sp`, `fallback.sp`, `divider.sp`, `tdc.sp` | none |
| `benches/glitch.sp` | the 0.3 pF `cap_cmim` spine load, and it holds `kr_bias` (`rppd`, `rhigh`, `cap_cmim`) and `kr_dco` (`cap_cmim` band capacitors) |

The decks of a bench at slow and at slow_bcs differ only in the three library lines of resistors, capacitors and bipolars, which no device of the first four benches uses, so those benches give at slow_bcs exactly the slow figures and at fast_wcs exactly the fast ones. The `nor` bench was run at slow_bcs to show it: every figure equals the slow run's (`build/signoff/nor-slow`, 2026-12-22 19:19: f_max 2650 MHz, 0.1581 mW, 312.7 ps). The fallback, divider and tdc benches were not run at slow_bcs or fast_wcs, because those runs would repeat the slow and fast runs. The glitch bench holds kit passives and was run at both.

## What was mended

The divider bench found no operating point at slow_cold. Its deck sets a 1 TΩ shunt on every node (`doc/notes/counters-bench-cold-op.md`), and the bench was run again at slow_cold and at typical and slow on 2026-12-22:

| Corner | Command | Result |
|---|---|---|
| typical | `signoff sim -j 1 signoff/krinor.toml divider --corner typical --out build/signoff/divider-typical`, 20:22 to 20:42 | 0 ratio errors in 50 periods, static path 310.0 ps, NOR path 367.2 ps, ck to div 169.2 ps, 0.232 mW, 19.1 CPU minutes. The first three equal the figures before the shunt (`doc/notes/counters-bench-clock.md`). |
| slow | `signoff sim -j 1 signoff/krinor.toml divider --corner slow --out build/signoff/divider-slow`, 20:26 to 20:45 | 0 ratio errors in 50 periods, static path 424.9 ps, NOR path 505.8 ps, ck to div 227.2 ps, 0.204 mW, 18.6 CPU minutes. The first three equal the figures before the shunt. |
| fast | not run | |

The fast_hot_low divider crossing above ran with the deck before the shunt and was not run again.

The `tdc` bench timed out at slow_cold because the LU factorisation of its matrix took about 40 times as long as at slow, with the same time points and iterations (`doc/notes/tdc-slow-cold.md`). Its deck now sets the same 1 TΩ shunt, and it was run again at the three corners with `signoff sim -j 1 signoff/krinor.toml tdc --corner CORNER --samples 0 --out build/work/blocks/r2/tdc-CORNER-rshunt`:

| Corner | Figures | CPU | Finished |
|---|---|---|---|
| typical | step 21.76 ps, offset -1.98 ps, range 671.7 ps, DNL 0.449 LSB, monotonic, 110.65 µW, no bubbles, 22 hold-fail cycles, settling 1.176 ns | 9.8 min | 12-23 00:05 |
| slow | step 30.91 ps, offset +3.20 ps, range 948.5 ps, DNL 0.552 LSB, monotonic, 97.75 µW, no bubbles, 42 hold-fail cycles, settling 1.979 ns | 11.4 min | 12-23 00:17 |
| fast | step 15.66 ps, offset +0.73 ps, range 480.6 ps, DNL 0.532 LSB, monotonic, 126.65 µW, no bubbles, 1 hold-fail cycle, settling 1.185 ns | 9.8 min | 12-23 00:27 |

Against the runs before the shunt only the typical power (110.62 µW) and the settling at slow and fast (1.983 and 1.182 ns) moved, each in its last digits.

The `glitch` bench found no operating point at slow_cold. Its deck now sets the same 1 TΩ shunt (`doc/notes/outmux-glitch-bench-cold-op.md`). An operating-point run of the deck at slow_cold then converged in 9.4 CPU seconds (`r2/glitchop-slow_cold-rshunt`, 12-23 00:29), and the bench ran to its figures at every crossing (above). It was run again at the sign-off corners with `signoff sim -j 1 signoff/krinor.toml glitch --corner CORNER --samples 0 --out build/work/blocks/r2/glitch-CORNER-final`. These runs hold the fine DAC as changed at 01:11 (units at L = 0.215 um), so they differ from the crossings above in that too:

| Corner | Figures | Verdict | CPU | Finished |
|---|---|---|---|---|
| slow | band 7 (1017.3 MHz), min_pulse_pct 47.85 (ring pulse at the first band step), duty 48.57 to 48.82 %, switch 22.44 ns, 1.359 mW | pass | 14.3 min | 12-23 01:27 |
| fast | band 36 (996.4 MHz), min_pulse_pct 23.12 (the last ring pulse at the reset), duty 46.86 to 47.04 %, switch 22.09 ns, 1.622 mW | fail, 23.12 % | 14.9 min | 12-23 01:30 |
| typical | band 18 (1007.9 MHz), min_pulse_pct 45.20 (ring pulse at the band jump), duty 47.09 to 47.35 %, switch 21.69 ns, 1.490 mW | pass | 15.2 min | 12-23 01:43 |

At fast the reset cuts the last ring pulse to 23.12 %, the same case as at the two crossings, so `glitch_pulse` is missed at a sign-off corner with the present circuits. At typical and slow the reset came with `ck` low or the pulse already under way, and nothing was cut.

## Found on the way

The TDC's flip-flops remember their last sample. A down sweep of div against the bench's up sweep puts every code boundary lower by 26 ps at typical, 37 ps at slow, 17 ps at fast and 41 ps at slow_cold, 1.1 to 1.4 steps (`doc/notes/tdc-hysteresis.md`, scratch decks in `build/work/blocks/diag`). The `settle` and `loop` benches run the TDC as transistors and include it. The loop model, the noise budget and the logic bench's TDC model do not.

From the tdc bench's steps and the DCO bench's fine steps after the DCO change of 00:34 (0.3607, 0.3873 and 0.3267 MHz at typical, slow and fast), the untrimmed loop gain at N = 12 is 0.78, 0.59 and 0.98 of its design value, and at N = 16 it is 1.04, 0.78 and 1.30. At slow and N = 12 that is below the 0.61 that the gain trim accepts, and the hysteresis makes the trim read lower still. This is worked from bench figures and was not simulated in a loop. The fine DAC change of 01:11 was made to raise this gain, and its fine steps are not in this record.

## Runs on the final circuits

After the multiplexer's clear was moved off the slave keeper (`doc/notes/outmux-reset-cut.md`) and the fine DAC set to L = 0.21 um, the glitch crossings and the divider at fast_hot_low were run again on 2026-12-23 with `signoff sim -j 1 build/work/blocks/crossings.toml BENCH --corner CROSSING --samples 0 --out build/coord/BENCH-CROSSING`, schematic, one thread each. The sign-off corners of the glitch bench are in `doc/notes/outmux-reset-cut.md` (45.00, 47.03 and 46.77 %).

| Crossing | Bench | Figures | Row the bench feeds | Verdict | Finished |
|---|---|---|---|---|---|
| slow_cold | glitch | min_pulse_pct 44.92, duty 45.19 to 45.62 %, switch 22.06 ns, 1.338 mW | glitch_pulse (≥ 40 %) | pass | 12-23 02:18 |
| fast_hot_low | glitch | min_pulse_pct 49.09, duty 49.26 to 49.53 %, switch 21.95 ns, 1.368 mW | glitch_pulse | pass | 12-23 02:20 |
| slow_bcs | glitch | min_pulse_pct 48.41, duty 48.71 to 48.85 %, switch 22.2 ns, 1.236 mW | glitch_pulse | pass | 12-23 02:36 |
| fast_wcs | glitch | min_pulse_pct 46.89, duty 46.94 to 47.14 %, switch 21.78 ns, 1.738 mW | glitch_pulse | pass | 12-23 02:36 |
| fast_hot_low | divider, with the shunt | 0 ratio errors in 50 periods, static path 284.5 ps, NOR path 342.9 ps, ck to div 158.7 ps, 0.226 mW | divider_ratios (0) | pass | 12-23 02:22 |

The glitch runs each took about 14 to 16 minutes of one core; their CPU time was not read out.

## What stays open

Nothing of the crossings. The TDC hysteresis (above) is not a case of a crossing: the settling and transistor runs hold it, and the model, the noise budget and the logic bench's TDC model leave it out. The untrimmed loop gain at slow and N = 12 was raised by the fine DAC change (`doc/notes/dco-fine-gain-margin.md`).

The earlier list, as it stood before these runs:


Closed by these runs:

- TDC at slow_cold: the bench finishes with the shunt, and the step of 29.97 ps meets the budget.
- Passives against transistors for the prescalers, counters and TDC: their benches hold no kit passive, so slow_bcs and fast_wcs repeat slow and fast, which the `nor` run at slow_bcs shows.
- Glitch bench operating point at slow_cold: mended by the shunt.
- Glitch bench at slow_bcs and fast_wcs: met.

Still open:

- `glitch_pulse` at slow_cold (37.93 %) and fast_hot_low (37.23 %), and at the sign-off fast corner (23.12 %): the multiplexer's clear trims a ring pulse that begins just after `rst_n` falls (`doc/notes/outmux-reset-cut.md`). The case stays in the bench. The fix in `kr_outmux` is not made.
- The glitch crossings ran on the fine DAC before 01:11. Only slow_cold was run again on the present DAC, and it met the row (45.02 %) because its ring edge fell elsewhere at the reset, which does not close the reset case. fast_hot_low, slow_bcs and fast_wcs were not run again.
- The divider at fast_hot_low was not run again with the shunt, and the divider with the shunt has not run at fast.
- The dco bench at fast_hot_low, slow_bcs and fast_wcs, and at slow_cold with the circuits of 00:34 and 01:11, is not recorded here (`runs/crossings-dco.md`).
- The TDC hysteresis and the untrimmed loop gain at slow and N = 12 (above) are not cases of a crossing, and are left to the trim and the model.

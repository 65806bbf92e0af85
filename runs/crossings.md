# Corner crossings of the prescalers, counters and TDC

Each block's shortest bench was run once, outside CI, at the crossings that the specification's supply and temperature ranges allow beyond the three sign-off corners. The runs used a scratch configuration (not in the tree) with the same benches and cells as `signoff/krinor.toml` and its own corners:

| Crossing | Process | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_bcs (passives against transistors) | ss | 1.14 V | 125 C | bcs |
| fast_wcs (passives against transistors) | ff | 1.26 V | -40 C | wcs |

Every run is on the schematic with estimated wire loads, one ngspice process at a time (`-j 1`), on 2026-12-22. The command of each was `signoff sim -j 1 build/work/blocks/crossings.toml BENCH --corner CROSSING --out build/work/blocks/cross/BENCH-CROSSING`. The TDC is the one with six dummy loads on `o4` (`doc/notes/tdc-offset.md`).

## Results

| Crossing | Bench | Figures | Row the bench feeds | Verdict | CPU | Finished |
|---|---|---|---|---|---|---|
| slow_cold | nor | f_min 100 MHz (floor), f_max 2675 MHz, 0.163 mW, ck to out 305.7 ps | nor_operating (≤ 750), nor_operating_high (≥ 1000), nor_high (≥ 1250) | pass | 3.2 min | 20:15 |
| fast_hot_low | nor | f_min 100 MHz (floor), f_max 4000 MHz (ceiling), 0.215 mW, ck to out 206.6 ps | nor_low (≤ 500), nor_high (≥ 1250) at 125 C | pass | 2.8 min | 20:18 |
| slow_cold | fallback | f_max 2088.6 MHz, f_min 100 MHz (floor), 0.109 mW, ck to out 335.5 ps | fallback_high (≥ 1100) | pass | 3.8 min | 20:21 |
| fast_hot_low | fallback | f_max 3263.3 MHz, f_min 100 MHz (floor), 0.118 mW, ck to out 216.3 ps | fallback_high (≥ 1100) | pass | 4.4 min | 20:26 |
| slow_cold | divider, deck before the fix | no operating point, no data | divider_ratios (0) | fail, not measured | 3.0 min | 19:33 |
| slow_cold | divider, with `rshunt` | 0 ratio errors in 50 periods, static path 414.1 ps, NOR path 492.3 ps, ck to div 220.9 ps, 0.199 mW | divider_ratios (0), and the 0.6 ns retiming budget | pass | 15.6 min | 20:11 |
| fast_hot_low | divider, deck before the fix | 0 ratio errors in 50 periods, static path 284.5 ps, NOR path 342.9 ps, ck to div 158.7 ps, 0.226 mW | divider_ratios (0) | pass | 17.7 min | 19:51 |
| slow_cold | tdc | ngspice had not finished after the bench's 20 minutes, no figure | step ≤ 35 ps (budget) | fail, timed out | 19.8 min | 20:11 |
| fast_hot_low | tdc | step 19.93 ps, offset +10.43 ps, range 598.8 ps, DNL 0.398 LSB, monotonic, 111.26 µW, no bubbles, 11 hold-fail cycles, settling 1.317 ns | step ≤ 25 ps (budget) | pass | 6.8 min | 20:18 |

The TDC and the divider have no locked row of their own beyond `divider_ratios`. The TDC is judged against the architecture's step budget (25 ps at typical, 35 ps at slow). At fast_hot_low the TDC's zero sits half a step late, the largest offset seen at any corner or crossing.

The TDC at slow_cold is unmet: the bench timed out, so no figure judges it. A short scratch sweep of the same circuit around zero offset read a step of about 33 to 37 ps (fit 36.9 ps, over the 35 ps budget for slow) and a plateau of code -2 over its first seven cycles, which was not resolved before the end of the session (`doc/notes/tdc-slow-cold.md`).

## Passives against transistors

The four cells and the four bench decks hold no kit resistor, capacitor or bipolar, so the `res`, `cap` and `hbt` settings change only model-library lines that no device uses. The slow_bcs and fast_wcs crossings would repeat the slow and fast runs exactly. They were not run, for lack of time before the end of the session, and stand here as not run.

## What was mended

The divider bench found no operating point at slow_cold. The deck now sets a 1 TΩ shunt on every node (`doc/notes/counters-bench-cold-op.md`), and the bench was run again at slow_cold and at the sign-off corners:

| Corner | Command | Result |
|---|---|---|
| typical | `signoff sim -j 1 signoff/krinor.toml divider --corner typical --out build/signoff/divider-typical`, 20:22 to 20:42 | 0 ratio errors in 50 periods, static path 310.0 ps, NOR path 367.2 ps, ck to div 169.2 ps, 0.232 mW, 19.1 CPU minutes. The first three equal the figures before the shunt (`doc/notes/counters-bench-clock.md`). |
| slow | `signoff sim -j 1 signoff/krinor.toml divider --corner slow --out build/signoff/divider-slow`, 20:26 to 20:45 | 0 ratio errors in 50 periods, static path 424.9 ps, NOR path 505.8 ps, ck to div 227.2 ps, 0.204 mW, 18.6 CPU minutes. The first three equal the figures before the shunt (`doc/notes/counters-bench-clock.md`). |
| fast | not run, for lack of time before the end of the session | |

The fast_hot_low crossing above ran with the deck before the shunt and passed.

## Cases to keep

- slow_cold for `divider`: the operating point fails without the shunt. This case needs a row or a listing in the sign-off configuration.
- slow_cold for `tdc`: unmet, with no bench figure. The bench needs a longer time limit at this crossing, and the step (about 33 to 37 ps in the short sweep) is at or over the slow budget.

# DCO, bias and output path: bench time and crossings

Every figure here is from the schematic (transistors with junction areas and estimated wire loads). Every run here used the form of the `dco` bench before 621db86, which timed `ck`, and its `push_mhz_per_10mv` moved the bias and the logic with the ring's supply (`doc/notes/dco-bench-time.md`, `doc/notes/dco-ring-supply-pushing.md`). The runs of 2026-12-22 were made one bench at one corner at a time on a shared machine with a load average of about 8, so CPU times are upper figures.

## The dco bench

The bench sweeps the band table in eight runs of eight bands and times three periods a code, with the same loads, codes through kit buffers, trapezoidal rule and at least 50 steps a cycle (`doc/notes/dco-bench-time.md`). The columns marked "plates" are the circuits landed in `spice/` at 00:34 on 2026-12-23, with the plate pull-ups on band bits 3 to 5 and the bias filter bypass (`doc/notes/dco-band-plate-drift.md`, `doc/notes/bias-filter-settling.md`). They have the fine DAC of 00:34 (0.2 um units). The later change to 0.215 um units in `spice/kr_dco.spice` (01:11) is not in them. They were run on 2026-12-22/23 in a copy of the tree, from its root: `signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out build/work/dco/bench3-CORNER`, run folder `build/work/dco/bench3-CORNER/spec/dco/CORNER`. The columns marked "before" are the runs of 2026-12-22 with floating plates and the filtered bias without bypass (`build/work/dco/bench-CORNER`).

| Figure | typical, before | typical, plates | slow, before | slow, plates | fast, before | fast, plates |
|---|---|---|---|---|---|---|
| CPU time of the run | 7.2 min | 8.9 min | 6.5 min | 10.5 min | 7.1 min | 8.7 min |
| f_min_mhz (limit at most 750) | 441.7 | 441.7 | 294.8 | 294.7 | 661.4 | 661.5 |
| f_max_mhz (limit at least 1000) | 2068 | 2090 | 1488 | 1499 | 2831 | 2867 |
| overlap_min_pct (limit at least 10) | 37.81 (band 0) | 31.14 (band 55) | 17.41 (band 39) | 10.95 (band 39) | 49.95 (band 0) | 46.98 (band 55) |
| band_750 | 30 | 31 | 15 | 16 | 54 | 55 |
| band_1000 | 18 | 19 | 7 | 8 | 36 | 36 |
| fine_step_mhz | 0.3848 | 0.3607 | 0.4376 | 0.3873 | 0.3233 | 0.3267 |
| power_mw (ring, tap buffer and bias, band_1000, fine 64) | 0.9188 | 0.9243 | 0.6678 | 0.669 | 1.322 | 1.334 |
| f_mid_1000_mhz | 1003 | 984.2 | 1015 | 978.1 | 991 | 999.1 |
| push_mhz_per_10mv | 13.47 | 13.25 | 16.25 | 15.72 | 12.94 | 13.04 |
| fine_range_1000_mhz | 48.87 | 45.81 | 55.57 | 49.19 | 41.05 | 41.49 |

The three range rows are met at each corner. The pull-ups lower the off-state load of bits 3 to 5, so the table moved up by up to 1.4% where those bits are off, and the band for 1 GHz moved up by one at typical and slow. At that band the ring sits lower in its fine range, which is why the fine step near 1 GHz is smaller. The slow overlap is now 0.95 points above its limit (`doc/notes/dco-slow-overlap.md`).

A first version with pull-ups on every bit missed `dco_overlap` at typical (-381% at band 0, `build/work/dco/bench3-typical-v1`, 7.7 CPU minutes, `doc/notes/dco-plate-pullup-gate.md`).

Two mismatch samples of `dco_overlap_mismatch` were run at typical with the circuits landed at 00:34, through a scratch configuration that holds that row alone with `samples = 2` (`build/work/dco/tree/signoff/mc.toml`, not in the tree, command `signoff sim signoff/mc.toml dco --corner typical --samples 2 -j 1 --out build/work/dco/bench3-mc` from the copy's root, 17.3 CPU minutes for both). The row is met in both: `overlap_min_pct` 33.1% (sample 1) and 29.78% (sample 2, band 47), `f_min_mhz` 447.6 to 448.3, `f_max_mhz` 2118 to 2123, `fine_step_mhz` 0.367 to 0.3757. The other four of the row's six samples were not run here. CI runs them.

## Crossings

Each crossing ran the shortest bench of the block once, outside CI, with a scratch configuration of kind models (not in the tree) that lists the same cells and benches as `signoff/krinor.toml` and has its own corners:

| Crossing | process | vdd | temp | resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_bcs (passives against transistors) | ss | 1.14 V | 125 C | bcs |
| fast_wcs (passives against transistors) | ff | 1.26 V | -40 C | wcs |

The rows are those of the locked limits: `dco_low` (f_min_mhz at most 750), `dco_high` (f_max_mhz at least 1000), `dco_overlap` (overlap_min_pct at least 10) and `glitch_pulse` (min_pulse_pct at least 40). The scratch configurations hold no rows, so each run was judged against those limits by reading its figures.

The runs of 2026-12-23 have the circuits landed at 00:34 (plate pull-ups, bias filter bypass, fine DAC of 0.2 um units). They used `build/work/dco/cross2.toml`, with the command `signoff sim build/work/dco/cross2.toml dco --corner CROSSING --samples 0 -j 1 --out build/work/dco/cross2-dco-CROSSING` from the tree's root and run folder `build/work/dco/cross2-dco-CROSSING/spec/dco/CROSSING`. The run of 2026-12-22 at slow_cold had the earlier circuits (floating plates, no bypass) and `build/work/dco/cross.toml`, whose folders are `build/work/dco/cross-BENCH-CROSSING`.

| Crossing | Bench | Figures | Rows | CPU time | Finished (UTC) |
|---|---|---|---|---|---|
| fast_hot_low | dco | f_min_mhz 514.6, f_max_mhz 2178, overlap_min_pct 46.04 (band 7), band_750 38, band_1000 23, fine_step_mhz 0.3876, power_mw 0.9551, push_mhz_per_10mv 12.91 | dco_low, dco_high, dco_overlap met | 8.2 min | 2026-12-23 01:01 |
| slow_bcs | dco | f_min_mhz 352.3, f_max_mhz 1526, overlap_min_pct 30.52 (band 15), band_750 20, band_1000 10, fine_step_mhz 0.4061, power_mw 0.6993, push_mhz_per_10mv 16.21 | dco_low, dco_high, dco_overlap met | 7.7 min | 2026-12-23 01:09 |
| fast_wcs | dco | f_min_mhz 552.8, f_max_mhz 2808, overlap_min_pct 31.08 (band 55), band_750 43, band_1000 28, fine_step_mhz 0.3397, power_mw 1.301, push_mhz_per_10mv 13.45 | dco_low, dco_high, dco_overlap met | 8.0 min | 2026-12-23 01:17 |
| slow_cold, earlier circuits | dco | f_min_mhz 299.7, f_max_mhz 1531, overlap_min_pct 20.48 (band 15), band_750 16, band_1000 8, fine_step_mhz 0.4221, power_mw 0.6299, push_mhz_per_10mv 25.01 | dco_low, dco_high and dco_overlap met, from a reconstructed table (below) | 7.9 min | 2026-12-22 20:31 |
| slow_cold, earlier circuits | glitch | none: no operating point | glitch_pulse unmet, the bench did not run | 7.7 min | 2026-12-22 20:31 |

Every `dco` row holds at the three crossings with the landed circuits. The passives matter here because the band bank is MIM capacitors: with bcs capacitors at slow the band step is smaller against the fine range, so the overlap (30.52%) is far above the slow corner's 10.95%. With wcs capacitors at fast it is 31.08%, against 46.98% at fast. The `dco` bench was not rerun at slow_cold with the landed circuits, and the `glitch` bench is run at the crossings with the landed circuits in `runs/crossings.md`.

The `dco` run at slow_cold exited non-zero, because two slots (band 26 at fine 127 and band 40 at fine 0) were written as missed. In both, the first timed crossing fell within one time step of the slot's start, and ngspice's `meas` with `td` then interpolates a crossing just before `td`, which the bench's check read as a stale value. Each of the two groups was run again alone at slow_cold with the same time step and slot (`build/work/dco/group3-run` and `group5-run`, 1.1 and 0.8 CPU minutes): no slot was missed, the crossings came 10 ps and 19 ps after the start, and the two codes read 559.7 MHz and 431.72 MHz. The figures above are from the first run's table with those two values put in (`build/work/dco/cross-dco-slow_cold-patched`), so they come from two runs. The bench's check now allows one time step before the start, and every run of 2026-12-23 above had it.

The `glitch` bench at slow_cold found no operating point in that run: gmin and source stepping failed and both transients ended without data. `doc/notes/outmux-glitch-bench-cold-op.md` gives the cause, and the deck now sets a 1 TOhm shunt on every node.

## Runs on the final circuits

With the fine DAC at L = 0.21 um and the `dco` bench's 1 TOhm node shunt (`.option rshunt=1e12`, needed for the operating point at slow_cold), `signoff sim -j 1 build/work/dco/cross2.toml dco --corner CROSSING --samples 0 --out build/coord/dco-CROSSING`, 2026-12-23, schematic. The runs at fast_hot_low, slow_bcs and fast_wcs were made before the shunt was added; it changes nothing else in the deck.

| Crossing | Figures | Rows | Finished (UTC) |
|---|---|---|---|
| slow_cold | f_min_mhz 299.3, f_max_mhz 1562, overlap_min_pct 11.19 (band 55), band_750 16, band_1000 8, fine_step_mhz 0.4512, power_mw 0.6373 | dco_low, dco_high, dco_overlap met | 2026-12-23 02:37 |
| fast_hot_low | f_min_mhz 513.5, f_max_mhz 2178, overlap_min_pct 48.63 (band 0), band_750 38, band_1000 23, fine_step_mhz 0.4207, power_mw 0.9547 | met | 2026-12-23 02:15 |
| slow_bcs | f_min_mhz 351.8, f_max_mhz 1526, overlap_min_pct 36.02 (band 7), band_750 20, band_1000 10, fine_step_mhz 0.4374, power_mw 0.6983 | met | 2026-12-23 02:15 |
| fast_wcs | f_min_mhz 551.6, f_max_mhz 2808, overlap_min_pct 31.59 (band 55), band_750 43, band_1000 28, fine_step_mhz 0.3643, power_mw 1.3 | met | 2026-12-23 02:15 |

The overlap at slow_cold, 11.19 %, is the thinnest of any corner or crossing (`doc/notes/dco-slow-overlap.md`).

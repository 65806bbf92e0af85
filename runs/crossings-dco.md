# DCO, bias and output path: bench time and crossings

Every figure here is from the schematic (transistors with junction areas and estimated wire loads). The runs of 2026-12-22 were made one bench at one corner at a time on a shared machine with a load average of about 8, so CPU times are upper figures.

## The dco bench

The bench now sweeps the band table in eight runs of eight bands and times three periods a code, with the same loads, codes through kit buffers, trapezoidal rule and at least 50 steps a cycle (`doc/notes/dco-bench-time.md`). The new runs had the filtered `kr_bias` (200 kOhm and 2 pF on each output). The old figures are those of the README, from the CI run on a clean clone of 2026-12-22 04:09 with the old bench and the unfiltered bias, which recorded only the worst corner of the range rows. Its CPU time is the 17.5 minutes a run recorded for the block benches on an idle machine.

Command: `signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out build/work/dco/bench-CORNER`, run folder `build/work/dco/bench-CORNER/spec/dco/CORNER`.

| Figure | typical, old | typical, new | slow, old | slow, new | fast, old | fast, new |
|---|---|---|---|---|---|---|
| CPU time of the run | about 17.5 min | 7.2 min | about 17.5 min | 6.5 min | about 17.5 min | 7.1 min |
| f_min_mhz (limit at most 750) | | 441.7 | | 294.8 | 660.9 | 661.4 |
| f_max_mhz (limit at least 1000) | | 2068 | 1497 | 1488 | | 2831 |
| overlap_min_pct (limit at least 10) | | 37.81 (band 0) | 18.5 | 17.41 (band 39) | | 49.95 (band 0) |
| band_750 | 30 | 30 | 15 | 15 | 54 | 54 |
| band_1000 | 18 | 18 | 7 | 7 | 36 | 36 |
| fine_step_mhz | 0.385 | 0.3848 | 0.437 | 0.4376 | 0.323 | 0.3233 |
| power_mw (ring, tap buffer and bias, band_1000, fine 64) | 0.92 | 0.9188 | 0.67 | 0.6678 | 1.32 | 1.322 |
| f_mid_1000_mhz | | 1003 | | 1015 | | 991 |
| push_mhz_per_10mv | | 13.47 | | 16.25 | | 12.94 |
| fine_range_1000_mhz | | 48.87 | | 55.57 | | 41.05 |

The three range rows are met at each corner. `f_max_mhz` at slow and `overlap_min_pct` at slow moved by more than their last digit, and `doc/notes/dco-bench-time.md` gives the reasons. At typical a single run of band 0 at fine 0 for 120 ns (`build/work/dco/band0-run`) settles at 2068.8 to 2069.2 MHz, against 2068.5 MHz from the bench.

The six mismatch samples of `dco_overlap_mismatch` (`--samples 6` at typical) were not rerun with the new bench, because the CPU share of this work did not leave the 45 minutes they need. The last figure is the README's 36.8 % (sample 4, old bench, unfiltered bias). CI runs them.

## Crossings

Each crossing ran the shortest bench of the block once, outside CI, with a scratch configuration `build/work/dco/cross.toml` (not in the tree). It is of kind models, lists the same cells and the same `dco` and `glitch` benches as `signoff/krinor.toml`, and has its own corners:

| Crossing | process | vdd | temp | resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

Command: `signoff sim build/work/dco/cross.toml BENCH --corner CROSSING -j 1 --out build/work/dco/cross-BENCH-CROSSING`, run folder `build/work/dco/cross-BENCH-CROSSING/spec/BENCH/CROSSING`. The rows are those of the locked limits: `dco_low` (f_min_mhz at most 750), `dco_high` (f_max_mhz at least 1000), `dco_overlap` (overlap_min_pct at least 10) and `glitch_pulse` (min_pulse_pct at least 40).

| Crossing | Bench | Figures | Rows | CPU time | Date (UTC) |
|---|---|---|---|---|---|
| slow_cold | dco | f_min_mhz 299.7, f_max_mhz 1531, overlap_min_pct 20.48 (band 15), band_750 16, band_1000 8, fine_step_mhz 0.4221, power_mw 0.6299, push_mhz_per_10mv 25.01 | dco_low, dco_high and dco_overlap met, from a reconstructed table (below) | 7.9 min | 2026-12-22 20:31 |
| slow_cold | glitch | none: no operating point | glitch_pulse unmet, the bench did not run | 7.7 min | 2026-12-22 20:31 |
| fast_hot_low | dco, glitch | not run | not judged | | |
| ss_bcs | dco, glitch | not run | not judged | | |
| ff_wcs | dco, glitch | not run | not judged | | |

The `dco` run at slow_cold exited non-zero, because two slots (band 26 at fine 127 and band 40 at fine 0) were written as missed. In both, the first timed crossing fell within one time step of the slot's start, and ngspice's `meas` with `td` then interpolates a crossing just before `td`, which the bench's check read as a stale value. Each of the two groups was run again alone at slow_cold with the same time step and slot (`build/work/dco/group3-run` and `group5-run`, 1.1 and 0.8 CPU minutes): no slot was missed, the crossings came 10 ps and 19 ps after the start, and the two codes read 559.7 MHz and 431.72 MHz. The figures above are from the first run's table with those two values put in (`build/work/dco/cross-dco-slow_cold-patched`), so they come from two runs. The bench's check now allows one time step before the start. The runs at typical, slow and fast above were made before that change and had no missed slot, so their figures stand.

The `glitch` bench at slow_cold found no operating point: gmin and source stepping failed and both transients ended without data. The divider bench met the same failure at this crossing (`doc/notes/counters-bench-cold-op.md`), and `doc/notes/outmux-glitch-bench-cold-op.md` gives the cause and the fix, which has not been run.

The other three crossings of both benches, and the `glitch` bench at slow_cold with the fix, were not run, because the CPU share of this work ran out at 20:30. They stay open.

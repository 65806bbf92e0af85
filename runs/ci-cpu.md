# Bench CPU time at each corner

CPU minutes of one ngspice run (fits and probes included for the command benches). The deck benches print no CPU
count, so their figures are the wall time of each one-thread run, from its deck to its post-processing, with one run
a core; for the command benches that measure agrees with their own count within 0.1 minute. The machine ran other
simulations beside most of these runs, so they are upper figures. The budget is the sum over all runs divided by
the 8 cores of CI.

| Bench | typical | slow | fast | Other runs | Sum | Source |
|---|---|---|---|---|---|---|
| dco | 7.7 | 8.2 | 7.8 | 6 mismatch samples at typical, 7.2 to 7.9 each | 70.0 | clean-clone `.ci/run` of 151aec1, 2026-12-23 |
| nor | 3.4 | 3.2 | 3.9 | 125 C at each corner (3.4, 3.2, 4.1), 6 samples at typical (3.3 to 3.5 each) | 41.7 | the same run; slow runs twice, since its own temperature is 125 C |
| fallback | | | | 125 C at each corner: 4.4, 3.8, 4.9 | 13.1 | the same run |
| divider | 18.1 | 18.1 | 18.5 | | 54.7 | the same run |
| glitch | 16.1 | 16.5 | 16.1 | | 48.7 | the same run |
| tdc | 9.9 | 9.2 | 11.1 | | 30, not run in CI | `doc/notes/tdc-offset.md`, 2026-12-22; signoff runs no bench that no row reads, and no row reads `tdc` |
| ldo_powerup | 0.36 | 0.35 | 0.38 | | 1.1, not run in CI | `runs/ldo.md`, 2026-12-26, GNU `time` user, one run at a time |
| model | 13.6 | 13.7 | 14.2 | | 41.5 | clean-clone `.ci/run` of 151aec1, the command's own count |
| settle | 19.8 | 17.5 | 25.5 | | 62.8 | the same run, fits included |
| loop | 26.3 | 21.3 | 29.0 | | 76.6 | the same run, the command's own count (`runs/loop-cpu.md`) |
| logic | 0.9 | | | no corners | 0.9 | the same run |
| reset | under 0.1 | | | no corners | 0.02 | the same run |
| nor, drawn counter alone (`signoff/kr_presc_nor.toml`) | | | | 125 C at each corner: 3.7, 3.4, 4.4 | 11.5 | the same run |
| logic fault (`logic_band_shift_sign`) | 1.0 | | | | 1.0 | the same run |
| TDC fault (`kr_tdc_stage_length`, `model` bench) | 9.1 | 9.1 | 9.7 | | 27.9 | `runs/faults.md`, 2026-12-24, the command's own count; the bench ends early because the loop never locks |
| static counter fault (`kr_presc_static_nand_input`, `fallback` bench) | | | | 125 C at each corner: 0.4, 0.4, 0.4 | 1.2 | `runs/faults.md`, 2026-12-24; the search stops after its first run |
| flow | 26.9 | | | no corners; two threads, 14.2 minutes of wall time | 26.9 | `signoff sim signoff/krinor.toml flow --corner typical`, 2026-12-24 (`runs/flow.md`), not yet in a CI run |

Without the two circuit faults the sum is about 423 CPU minutes, about 53 minutes on 8 cores at best, against CI's aim of 30 and its limit of
120. The transistor loop run is the largest share, 21 to 29 CPU minutes a corner, and the `divider` bench the
next, 18 a corner. The two circuit faults add about 29 CPU minutes, almost all of it the TDC fault's three
model runs, which redo the block fits at every corner.

The clean-clone `.ci/run` of 2026-12-22 20:58 took 64 minutes of wall time: about a minute of build and 378 tests,
then 62 minutes for the sign-off benches of `signoff/krinor.toml` on 8 cores. Its settle runs stopped at the
command's 28-minute budget and its loop runs at their budget, so both benches used their whole allowance there.

The clean-clone `.ci/run` of commit f9deb91 (2026-12-23 02:39, empty HOME, `shared/` beside the clone) took 84
minutes of wall time and 460 CPU minutes: a minute of build and 405 tests, then the two configurations, for which
signoff reported 4913 s on the spec items of `signoff/krinor.toml`. One `make loop` run shared the machine with it for its
first 40 minutes. Its settle runs took 18 to 28 CPU minutes a corner and its loop runs 34 to 38.

The clean-clone `.ci/run` of commit 3d9a3db (2026-12-23 08:33, empty HOME, `shared/` beside the clone) took 67
minutes of wall time: a minute of build and 418 tests, then the two configurations, for which signoff reported
3844 s on the spec items of `signoff/krinor.toml` and 61 s on the logic fault. Signoff ran the deck benches
first and the command benches (settle, loop, model) after them, whatever their order in the configuration, so
the loop runs started about 33 minutes in and ended the run.

The clean-clone `.ci/run` of commit 36d656e (2026-12-23 15:53, empty HOME, `shared/` beside the clone), the first with the extracted NOR counter, ended with exit 1 after 76 minutes. `signoff/kr_presc_nor.toml` passed whole (drc, lvs, pex, `nor_drawn_high` at every corner, the layout fault caught by lvs; SIGNOFF PASS). In `signoff/krinor.toml` 20 of 33 spec items passed (4148 s on the spec items): every `nor`, `loop`, `dco`, `divider`, `fallback`, `glitch`, `logic` and `reset` row held, and the `settle` run at typical and the `model` runs at typical and fast gave no value, because a DCO fit and a divider fit found no operating point (`doc/notes/fit-operating-point.md`). The `nor` bench took about 3 CPU minutes a run over its 12 runs there, and the loop 28.3 / 23.2 / 31.3 minutes at typical / slow / fast. The fix to the fit decks has not yet been through CI.

The clean-clone `.ci/run` of commit 151aec1 (2026-12-23 23:14, empty HOME, `shared/` beside the clone, the
environment reduced to PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, HOME, CI and LANG) ended with exit 0 after 68.5
minutes of wall time and 422 CPU minutes. The Python first on PATH had no pytest or matplotlib, and `make deps`
installed both with pip (pytest 9.2.0, matplotlib 3.11.2). Build and 431 tests took about 2 minutes.
`signoff/kr_presc_nor.toml` passed whole (SIGNOFF PASS, 270 s on its spec item). `signoff/krinor.toml` ended
SIGNOFF OPEN with 30 of 33 spec items met in 3696 s, the three flow rows open, and the logic fault caught in 57 s.
The deck benches started 6 minutes in and the command benches between 22 minutes in (`settle` at typical) and 43
(`model` at fast), and the fast loop run ended the run. The table above is from this run.

## Set-up on a clean clone

The set-up was tried as a new user would on 2026-12-24 at 01:49, on a clean clone of commit 6845181 with an empty
HOME and an environment of only PATH, PDK_ROOT, FLOW_HOME and LANG. PATH held the folder of the EDA tools ahead of
the distribution's own folders. The tools' folder holds no `python3`, so the distribution's externally managed
Python 3.13.5, which has numpy but no pytest or matplotlib, came first. In the same environment, `make deps` on
commit 2a709f4 stopped with exit 2, because pip refused to install into that Python.

| Command | Result | Wall time | CPU time |
|---|---|---|---|
| `make deps build test` | exit 0: `build/venv` made and the pinned packages installed, logic built and linted, layout drawn, 431 tests passed | 76 s | 81 s |
| `signoff sim signoff/krinor.toml reset`, `build/venv/bin` first on PATH | `logic_reset` met, 0 unknown bits, at typical (`build/signoff/krinor.sim.reset/spec`) | 1.0 s | 1.6 s |
| `signoff run signoff/kr_presc_nor.toml --only faults -j 1`, the same PATH | `kr_presc_nor_cki_via` caught by lvs; its build in signoff's copy of the tree ran with the Python of `build/venv` | 3.1 s | 3.5 s |

Of the 76 s, about 10 s went to making the environment and installing the packages, and 64 s to the tests. The
whole `.ci/run` was not run in this environment.

## Gain trim rework (2026-12-24)

Runs made for the new parameter sets of the logic bench and the least-squares gain trim, each alone on one
thread beside other simulations on the machine. CPU is the user time of the whole `signoff sim` command.

| Command | Run folder | Corner | CPU (min) | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml logic -j 1`, new parameter sets, old trim (f83af66) | `build/work/logic/before` | no corners | 1.1 | 0 failed cases of 57 |
| the same with the `trim_spread` cases added, old trim | `build/work/logic/trim-before` | no corners | 0.9 | the four trim cases missed, 23 of their 64 starts (`doc/notes/logic-trim-resolution.md`) |
| the same, new trim (94b5731) | `build/work/logic/after` | no corners | 1.1 | 0 failed cases of 61 |
| `signoff sim signoff/krinor.toml settle --corner typical -j 1`, first form of the new trim (c3d9db5) | `build/work/settle/typical` | typical | 38.6 (deck 33.9, fits 4.6) | nor_cycles 16, lock_drops 0, hold_error_ps 30.9; first lock after 190 reference cycles |
| the same, new trim (94b5731) | `build/work/settle/typical2` | typical | 43.9 (deck 38.2, fits 5.5) | nor_cycles 16, lock_drops 0, hold_error_ps 36.4; 113 cycles in acquisition, 74 in the trim, first lock after 206 cycles, NOR switch after 220 |
| `signoff sim signoff/krinor.toml model --corner slow -j 1`, first form of the new trim (c3d9db5) | `build/work/model/slow` | slow | 13.4 | lock 17.97 us, bandwidth 1.658 to 1.793 MHz, peaking 0.75 dB, jitter 10.37 ps, flag drop 2.17 periods, holdover 0.003 % |
| `signoff sim signoff/krinor.toml model --corner slow -j 1`, new trim (94b5731) | `build/work/model/slow2` | slow | 15.8 | lock 17.71 us, bandwidth 1.626 to 1.788 MHz, peaking 0.78 dB, jitter 10.39 ps, flag drop 2.17 periods, holdover 0.003 % |
| `python3 -m krinor.logic bench` on a copy with `tests/faults/logic_band_shift_sign.patch` applied | a copy outside the tree | no corners | 1.4 | four cases missed (`drift_lock` at every set, `t3_preset_rail` at slow) |

The settling run at typical took 19.8 CPU minutes in the clean-clone CI of 151aec1 and 43.9 with the new trim,
because the trim takes 74 cycles in place of 12 and waits for a steady integral, about 120 more reference
cycles at 7 to 10 CPU seconds each.

## Clean-clone CI of 2c44088 (2026-12-24)

`.ci/run` was started at 04:51 on a clean clone of commit 2c44088 with `../shared` beside it, an empty HOME and an
environment of only PATH (the EDA tools' folder ahead of the distribution's, so the externally managed Python 3.13.5
came first), PDK_ROOT, FLOW_HOME, PYTHON_EXE, LANG and CI. `make deps` made `build/venv` from that Python and the
build and tests passed. The kit's block benches ran as before. The settling run at typical was stopped by its
45-minute limit at 3.23 us of simulated time, short of its last NOR cycles, so the run cannot pass: the 74-cycle
gain trim had doubled that run's CPU time (43.9 CPU minutes alone, in the table above), and the limit had not been
raised with it. Commit a3bd934 raises it to 90 minutes. It has not yet been through a CI run.

Figures that the run had printed by 06:23, each from its run folder `build/signoff/krinor/spec/BENCH/CORNER`:

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| settle | slow | lock drops 0, hold error 25.2 ps, switch error 18.6 ps | |
| settle | typical | stopped by the time limit | |
| settle | fast | stopped by the time limit | |
| model | slow | jitter 10.39 ps | 17.0 min |
| model | typical | jitter 13.15 ps | 16.9 min |
| loop | slow | NOR periods 4, pulse 48.3 %, power 2.46 mW, model error 5.16 % | |
| logic | no corners | 0 failures | |
| reset | no corners | 0 unknown outputs | |
| flow | no corners | 0 route violations, setup at slow -0.477 ns, hold at fast +0.187 ns, 10022 cells, 127,859 um2 | 31.6 min on two threads, 18.1 min of wall time |
| loop | typical | NOR periods 4, pulse 46.9 %, power 2.95 mW, model error 9.12 % | |
| loop | fast | NOR periods 4, pulse 46.8 %, power 3.65 mW, model error 9.05 % | |

Signoff's spec check ended as ERROR after 5272 s with 28 of 33 items met: the four settling rows had no value at typical and fast, and `flow_setup` missed. The faults and the verdict had not ended when this record was written.

## Settling run shortened (2026-12-24)

Each run alone on one thread, `signoff sim signoff/krinor.toml settle --corner CORNER -j 1 --out RUN_FOLDER`, with
the forms of `doc/notes/settle-time-limit.md`. CPU is the run's own figure in `settle.json` (deck, and DCO and
divider fits; the TDC fit adds under a minute).

| Form | Corner | Run folder | Deck CPU (min) | Fit CPU (min) | Figures |
|---|---|---|---|---|---|
| trim loaded at START | fast | `build/work/settle-fast-load` | stopped at 84 cycles | | no lock, error walked to +8 in QUALIFY |
| trim loaded where it would start | slow | `build/work/settle-slow-load2` | 18.8 | 7.2 | 16 NOR cycles, 0 drops, hold error 6.8 ps |
| the same | typical | `build/work/settle-typical-load2` | 28.1 | 7.2 | 16, 0, 3.4 ps |
| the same | fast | `build/work/settle-fast-load2` | 33.3 | 7.1 | 16, 0, 18.2 ps |
| and the ring started settled | slow | `build/work/settle-slow-settled` | 13.8 | 5.7 | 16, 0, 21.9 ps, first lock 0.79 us |
| the same | typical | `build/work/settle-typical-settled` | 18.1 | 6.0 | 16, 0, 9.0 ps, first lock 1.04 us |
| the same | fast | `build/work/settle-fast-settled` | 18.5 | 5.9 | 16, 0, 6.6 ps, first lock 1.04 us |

The last form is the bench as committed. It takes about 20 to 25 CPU minutes a corner, against 44 at typical with
the trim run in full.

## Clean-clone CI of bcdb20a (2026-12-24)

`.ci/run` was started at 10:42 on a clean clone of commit bcdb20a with `../shared` beside it, an empty HOME and the
environment of the run of 2c44088. It ended with exit 0 after 113.2 minutes of wall time and 607 CPU minutes.
`signoff/kr_presc_nor.toml` passed whole (SIGNOFF PASS). `signoff/krinor.toml` ended SIGNOFF PASS: 33 of 33 spec
items in 4842 s, and the three faults caught in 1503 s (`logic_band_shift_sign` by `logic_bench`,
`kr_tdc_stage_length` by `lock_time`, `kr_presc_static_nand_input` by `fallback_high`). The command benches started
about 27 minutes in, behind the deck benches, and the fast loop run ended the spec stage at about 88 minutes. The
fault stage ran the faulted model two corners at a time, so its fast run ended CI. The figures, from the run folders
`build/signoff/krinor/spec/BENCH/CORNER`:

| Bench | Corner | Figures | CPU (min) |
|---|---|---|---|
| settle | slow | 16 NOR cycles, 0 drops, hold error 21.9 ps | 15.0 deck, 7.2 fits |
| settle | typical | 16, 0, 9.0 ps | 18.3 deck, 7.2 fits |
| settle | fast | 16, 0, 6.6 ps | 17.5 deck, 6.0 fits |
| model | slow / typical / fast | lock 17.71 / 15.58 / 17.45 us, bandwidth from 1.626 / 1.565 / 1.533 MHz, jitter 10.39 / 13.15 / 9.92 ps | about 16 a corner |
| loop | slow / typical / fast | model error 5.16 / 9.12 / 9.05 %, power 2.46 / 2.95 / 3.65 mW | |
| flow | no corners | 0 route violations, setup at slow +0.395 ns, hold at fast +0.177 ns, 10433 cells, 133,484 um2 | |

At 113 minutes this CI is close to its 120-minute bound. The faulted model runs (about 16 CPU minutes a corner, of
which the DCO, divider and TDC fits take about 10) are the first place to shorten.

## Shorter benches and the model's new parts (2026-12-24, evening)

CPU (user and system) of single runs, each on one thread with five or six other simulations beside it, so the
figures sit above what an idle machine gives. Before is 38880dc; the run folders are in each bench's note.

| Bench | Corner | Before (CPU min) | After (CPU min) | Commit | Note |
|---|---|---|---|---|---|
| dco | typical / slow / fast | 10.2 / 9.2 / 10.2 | 7.7 / 7.9 / 7.4 | 621db86, 43c7d2a | `doc/notes/dco-bench-time.md`; pushing of `vdd_dco` alone added |
| divider | typical / slow / fast | 23.6 / - / - | 9.5 / 8.3 / 9.8 | 0ccb349 | `doc/notes/counters-bench-time.md` |
| glitch | typical / slow | 19.5 / - | 12.2 / 10.7 | 02bc814 | `doc/notes/outmux-glitch-bench-time.md` |
| DCO fit alone | typical / slow / fast | 7.1 (CI) | 2.4 / 2.1 / 2.1 | 166498d | `doc/notes/loop-dco-fit.md` |
| TDC fit alone, both sweeps | typical / slow / fast | 2.8 (one sweep) | 3.2 / 2.6 / 3.1 | eb76862 | `doc/notes/tdc-offset.md` |
| loop | typical | 26.3 (CI of 151aec1) | 39.8 | ca4cfbb | the model bench's fits added, about 5 minutes of it |

The merged tree (the commit after 5854581) ran the `model` bench at each corner alone beside one `settle` and one
`loop` run (`build/work/m-CORNER`): 10.6, 10.6 and 11.3 CPU minutes at typical, slow and fast, by the bench's own
count, against 15.6 to 17.0 in the CI of bcdb20a. That count holds the block fits, the noise decks run once for
both modes, the cycle-level jitter runs (under a second), the pushing fit and 16 supply-step runs (about half a
minute together).

## Clean-clone CI of dced7b2 (2026-12-24)

`.ci/run` was started at 19:45 on a clean clone of commit dced7b2 with `../shared` beside it, an empty HOME and the
environment of the run of bcdb20a. `signoff/kr_presc_nor.toml` ran beside `signoff/krinor.toml` on three cores.
The deck benches started 2 minutes in, the settling runs 20 minutes in and the loop runs between 28 and 31 minutes
in, and the spec stage of `signoff/krinor.toml` ended 70 minutes in (33 of 33 items, 4079 s). The three faults
then ran from 20:55 (954 s, all three caught: `logic_band_shift_sign` by `logic_bench`, `kr_tdc_stage_length` by
`lock_time`, which the loop missed at typical and slow while it locked at fast, and `kr_presc_static_nand_input` by
`fallback_high`). The run ended with exit 0 after 85.9 minutes of wall time, both configurations SIGNOFF PASS, 540
tests passed in 105 s, and `signoff/pending` held only the `datasheet` key.

| Bench | typical | slow | fast | Source |
|---|---|---|---|---|
| model | 9.7 | 9.0 | 9.4 | the command's own count, fits, noise decks, cycle-level runs and supply steps included |
| settle | 23.1 | 16.6 | 19.9 | `settle.json`, deck and fits |
| loop | 34.6 | 29.9 | 38.5 | the command's own count, the `model` bench's fits included |
| TDC fault (`kr_tdc_stage_length`, `model` bench) | 6.3 | 6.1 | 1.6 minutes of wall time | the wall time of each run folder; the bench ends early because the loop never locks |

## Clean-clone CI of 7b392d1 (2026-12-25)

`.ci/run` was started at 04:12 on a clean clone of commit 7b392d1 with `../shared` beside it, an empty HOME and the
environment of the run of bcdb20a (the distribution's externally managed Python first on PATH). Build and 680
tests took about 4 minutes. `signoff/kr_presc_nor.toml` ran beside `signoff/krinor.toml` on three cores and
passed whole (SIGNOFF PASS, 455 s on its spec items). The spec stage of `signoff/krinor.toml` ended about 71
minutes in (33 of 33 items, 4190 s), and the three faults then ran for 1128 s, all three caught
(`logic_band_shift_sign` by `logic_bench`, `kr_tdc_stage_length` by `lock_time`, which the loop missed at typical
and slow while it locked at fast, and `kr_presc_static_nand_input` by `fallback_high`). `make datasheet` then wrote
`doc/datasheet.md` and the five plots from the run folders. The run ended with exit 0 after 90.6 minutes of wall
time and 470 CPU minutes (GNU `time`), both configurations SIGNOFF PASS, and `signoff/pending` held no row.

CPU minutes of each run in that CI. Command benches give their own count; deck benches give the wall time of their
run folder (from its first file to its last), one run a core, on a full machine.

| Bench | typical | slow | fast | Other runs | Sum |
|---|---|---|---|---|---|
| dco | 9.1 | 9.0 | 8.9 | 6 mismatch samples at typical, 7.0 to 9.2 each | 79.1 |
| nor | 3.5 | 3.3 | 4.2 | 125 C at each corner (3.4, 3.3, 4.4), 6 samples at typical (3.6 to 4.8 each) | 48.8 |
| fallback | | | | 125 C at each corner: 5.6, 4.9, 5.7 | 16.2 |
| divider | 8.5 | 7.9 | 9.4 | | 25.8 |
| glitch | 11.6 | 11.2 | 12.2 | | 35.0 |
| model | 9.5 | 9.1 | 9.4 | | 28.0 |
| settle | 21.0 | 16.4 | 19.6 | deck and fits, `settle.json` | 57.0 |
| loop | 35.9 | 31.1 | 41.0 | the `model` bench's fits included | 108.0 |
| flow | 19.6 wall | | | no corners, two threads | about 35 |
| logic, reset | 1.5 | | | no corners | 1.5 |
| nor, drawn counter alone | | | | 125 C at each corner: 5.6, 5.7, 7.5 | 18.8 |
| TDC fault (`model` bench) | 7.3 | 7.5 | 11.4 | the loop locks at fast, so that run goes on to the whole bench | 26.2 |
| static counter fault (`fallback` bench) | | | | 125 C at each corner: 0.4, 0.4, 0.5 | 1.3 |
| logic fault | 1.5 | | | | 1.5 |

The sum is about 482 CPU minutes, about 60 minutes on 8 cores at best, against CI's aim of 30 and its limit of 120.
The loop run is the largest share, then the `dco` bench's nine runs and the settling runs. The `model` bench now
runs the cold start in both modes and the noise budget at N = 12 too, and its CPU stayed within 0.5 minute of the
run of dced7b2.

## Clean-clone CI of df6104a (2026-12-25)

`.ci/run` was started at 05:50 on a clean clone of commit df6104a, the tree after the datasheet's generator and
template changes, in the environment of the run of 7b392d1. It ended with exit 0 after 82.6 minutes of wall time
and 478 CPU minutes (GNU `time`). Build and 681 tests passed. `signoff/krinor.toml` gave SIGNOFF PASS with 33 of
33 spec items in 4038 s and the three faults caught in 807 s. `signoff/kr_presc_nor.toml` gave SIGNOFF PASS with
its spec items in 427 s and the layout fault caught. `make datasheet` wrote the datasheet and the five plots, and
every figure in them equals that of the run of 7b392d1. `doc/datasheet.md` and `doc/plots/` are drawn from this
run. By the commands' own counts the model runs took 10.4 / 10.7 / 10.6 CPU minutes at typical / slow / fast, the
settling runs 23.6 / 19.0 / 21.9 and the loop runs 36.2 / 31.0 / 37.4. The faulted model took 5.4 / 5.2 / 8.1.

## Bias filter at 30 kHz (2026-12-25)

Runs made for the 30 kHz bias filter and the bias settle of 96 cycles, each alone on one thread beside other
simulations on the machine. CPU is the user plus system time of the whole `signoff sim` command from GNU `time`,
and for the model runs also the command's own count. The drift runs are in `runs/ring-drift.md`.

| Command | Run folder | Corner | CPU (min) | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml model --corner slow` | `build/work/bias/model-slow` | slow | 9.7 (own count 9.6) | lock 18.73 us (bias phase 1.82 us), bandwidth 2.338 MHz, peaking 1.33 dB, jitter 14.71 ps, flag drop 2.17 periods, holdover 0.013 %; `jitter_bias_n12_ps` 0.44, `jitter_bias_n16_ps` 0.33 |
| `signoff sim signoff/krinor.toml model --corner typical` | `build/work/bias/model-typical` | typical | 10.1 (own count 10.0) | lock 17.38 us (bias phase 1.82 us), bandwidth 2.287 MHz, peaking 1.11 dB, jitter 9.10 ps, flag drop 2.17 periods, holdover 0.033 %; `jitter_bias_n12_ps` 1.33, `jitter_bias_n16_ps` 1.06 |
| `signoff sim signoff/krinor.toml model --corner fast` | `build/work/bias/model-fast` | fast | 12.0 (own count 11.9) | lock 18.48 us (bias phase 1.82 us), bandwidth 2.357 MHz, peaking 1.46 dB, jitter 8.78 ps, flag drop 2.17 periods, holdover 0.017 %; `jitter_bias_n12_ps` 0.98, `jitter_bias_n16_ps` 0.78 |
| `signoff sim signoff/krinor.toml logic` | `build/signoff/krinor.sim.logic` | no corners | 2.0 | 0 failed cases of 61; cold starts locked 16.4 to 19.8 us after EN |
| `signoff sim build/work/bias/bias.toml leak --corner CORNER`, five corners | `build/signoff/bias.sim.leak` | typical, slow, fast, two hot corners | under 0.1 each | drops in `doc/notes/bias-filter-settling.md` |

The loop bench, whose init run now starts with the bias settled
(`doc/notes/loop-start-ring-rise.md`), was run at typical only to its probe (`runs/loop-cpu.md`).

## Clean-clone CI of 8cffe4d (2026-12-25, stopped)

`.ci/run` was started at 10:27 on a clean clone of commit 8cffe4d (the 30 kHz bias filter, the band plate ties
and the `vbp` branch on the ring's supply), in the environment of the run of df6104a. Build and 703 tests
passed. The `model` bench at slow exited 1, because its +20 mV supply-step run at N = 16 stopped on the model's
own band-step monitor (`doc/notes/model-band-step-monitor.md`), so the model rows at slow could not pass and
the run could not end green. It was stopped at 11:36, 69 minutes in, while the loop runs were still going, and
its fault stage never ran. What it had read by then:

| Bench | typical | slow | fast |
|---|---|---|---|
| `dco`: range, overlap, fine step near 1 GHz | 439.3 to 1944 MHz, 44.03 %, 0.419 MHz | 293.5 to 1401 MHz, 27.04 %, 0.476 MHz | 657 to 2649 MHz, 56.11 %, 0.352 MHz |
| `dco`: pushing of `vdd_dco`, MHz per 10 mV | 12.22 | 14.83 | 10.10 |
| `dco`: `switch_stress_v`, `switch_stress_run_v` | 1.265, 1.361 V | 1.209, 1.288 V | 1.327, 1.427 V |
| `model`: lock, jitter, `supply_step_held_mv` | 18.40 us, 9.07 ps, 0 | 16.61 us, 14.73 ps, not measured | 18.14 us, 8.81 ps, 0 |
| `settle`: NOR cycles, drops, hold error | 16, 0, 13.6 ps | not ended | 16, 0, 15.2 ps |

The deck benches took 14.7 to 15.6 minutes of wall time a `dco` run, 11 to 13 a `divider` run and 15 to 17 a
`glitch` run on the full machine, and the model runs 12.5 / 11.6 / 11.6 CPU minutes by their own count.

## Clean-clone CI of 427e34f (2026-12-25, lost)

A clean-clone `.ci/run` of 427e34f was started at 11:37 and had reached its loop runs at 12:17, when its machine
was shut down. Nothing of it was kept, and no figure here comes from it.

## Clean-clone CI of 9621e0a (2026-12-25, failed)

`.ci/run` was started at 14:54 on a clean clone of commit 9621e0a (the ring on `kr_ldo` with its kick fixed, the
wider starving devices and band-line capacitors, the TDC's flip-flops reset before each decision, the logic sets
typed in again), with `../shared` beside it, an empty HOME and the environment of the run of df6104a. Build and
754 tests passed. `signoff/kr_presc_nor.toml` gave SIGNOFF PASS (spec items in 422 s, the layout fault caught).
`signoff/krinor.toml` met 27 of 33 spec items in 3679 s and caught all three of its faults in 1218 s, but gave
SIGNOFF FAIL: at fast the `glitch` bench's band search found no ring and the `loop` bench's phase probe stopped
at its start, so `glitch_pulse` and the five `loop` rows had no value at fast
(`doc/notes/fast-benches-regulator-start.md`). The regulator's bench ran beside them at every corner. The run
ended with exit 1 after 83.0 minutes of wall time and 446.8 CPU minutes (GNU `time`), so `make datasheet` did not
run and `doc/datasheet.md` still names an earlier run.

Minutes of each run. The `model` and `loop` benches give their own CPU count; the others give the wall time of
their run folder, one run a core, on a full machine.

| Bench | typical | slow | fast | Other runs | Sum |
|---|---|---|---|---|---|
| dco | 10.6 | 11.2 | 11.0 | 6 mismatch samples at typical, 7.0 to 11.1 each | 94.6 |
| nor | 2.9 | 2.7 | 3.3 | 125 C at each corner (2.8, 2.8, 3.6), 6 samples at typical (2.9 to 3.1 each) | 36.0 |
| fallback | | | | 125 C at each corner: 3.6, 3.2, 4.0 | 10.8 |
| divider | 7.2 | 6.4 | 7.4 | | 21.0 |
| glitch | 10.2 | 9.8 | 10.8 (no figures) | | 30.8 |
| ldo | 9.5 | 8.8 | 10.0 | beside the sign-off, for the datasheet | 28.3 |
| model | 13.8 | 13.5 | 12.5 | | 39.8 |
| settle | 25.3 | 23.8 | 20.7 | | 69.8 |
| loop | 36.9 | 30.4 | 14.5 wall, stopped in the probe | the `model` bench's fits included | 81.8 |
| flow | 16.1 wall | | | no corners, two threads | about 30 |
| logic, reset | 1.3 | | | no corners | 1.3 |

What it read, all from the schematic:

| Bench | typical | slow | fast |
|---|---|---|---|
| `dco`: range, least overlap, fine step near 1 GHz | 413.4 to 1821 MHz, 39.50 %, 0.412 MHz | 268.7 to 1288 MHz, 22.13 %, 0.476 MHz | 633.8 to 2536 MHz, 53.60 %, 0.347 MHz |
| `dco`: pushing of `vdd_dco`, `switch_stress_v`, `switch_stress_run_v` | 0.16 MHz per 10 mV, 1.158, 1.178 V | 0.17, 1.111, 1.114 V | 0.12, 1.213, 1.229 V |
| `ldo`: rejection at 1 MHz, 3 MHz, DC; output noise | 38.31, 38.13, 42.60 dB; 69.4 uV | 39.78, 38.71, 42.98 dB; 93.7 uV | 39.00, 38.89, 41.92 dB; 50.6 uV |
| `model`: lock, `jitter_ps`, `supply_step_held_mv`, TDC width | 16.86 us, 8.80 ps, 20, 0.043 step | 18.73 us, 12.11 ps, 20, 0.065 step | 18.99 us, 6.55 ps, 20, -0.034 step (none) |
| `settle`: NOR cycles, drops, hold error | 16, 0, 13.2 ps | 16, 0, 16.8 ps | 16, 0, 9.6 ps |
| `loop`: count, sign, pulse, power, `model_error_pct` | 0, 0, 49.4 %, 3.91 mW, 17.66 % | 0, 0, 47.1 %, 3.13 mW, 17.03 % | no figures |

The table sums to about 444 minutes without the fault runs, and GNU time counted 446.8 CPU minutes for the whole
run, about 56 minutes on 8 cores at best, against CI's aim of 30 and its limit of 120. The DCO fit's longer bias run (2 us) and the TDC fit took the `model` bench from about 10 to 13 to 14
minutes a corner, and the `ldo` bench adds 28 minutes beside the sign-off.

After it, 37f7810 starts the `glitch` deck's regulator reference at the divider's level and lets the loop probe
run to its end. On that commit, outside CI and one thread each, `signoff sim signoff/krinor.toml glitch --corner
fast --samples 0 -j 1` read `glitch_pulse` 45.51 % (met), duty 49.07 to 49.39 %, in 9.9 CPU minutes, and the `loop`
bench at fast met every row with `model_error_pct` 7.09 % in 41.0 CPU minutes (`runs/loop-cpu.md`). No clean-clone
CI of 37f7810 has been run.

## Clean-clone CI of 3431983 (2026-12-26)

`.ci/run` was started at 02:12 on a clean clone of commit 3431983 (the circuits of 9621e0a with the fixes of
37f7810 to the `glitch` deck and the loop probe, and the power-up wait in the documents), with `../shared` beside
it, an empty HOME, the environment reduced to PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, HOME, CI and LANG, and the
distribution's own `python3` first on PATH. Build and 754 tests passed. `signoff/krinor.toml` gave SIGNOFF PASS (33
of 33 spec items in 4886 s, the three faults caught in 1546 s), `signoff/kr_presc_nor.toml` SIGNOFF PASS (spec
items in 517 s, the layout fault caught), and `signoff/pending` holds no row. `make datasheet` wrote
`doc/datasheet.md` and the plots from its folders. It ended with exit 0 after 108.8 minutes of wall time and 571.6
CPU minutes (GNU `time`, user and system). A first start of the same commit at 02:07, with all of the
distribution's binaries first on PATH, took Debian's Icarus 12 and stopped at `make test` on the two testbenches of
X7 in `doc/design_review.rst`.

Minutes of each run. The `model`, `loop`, `flow` and TDC fault runs give their own CPU count; the others give the
wall time of their run folder, one run a core, on a full machine.

| Bench | typical | slow | fast | Other runs | Sum |
|---|---|---|---|---|---|
| dco | 13.2 | 13.0 | 13.2 | 6 mismatch samples at typical, 8.8 to 13.6 each | 114.7 |
| nor | 3.4 | 3.1 | 3.8 | 125 C at each corner (3.3, 3.2, 4.2), 6 samples at typical (3.4 to 3.6 each) | 41.9 |
| fallback | | | | 125 C at each corner: 4.4, 3.9, 4.9 | 13.2 |
| divider | 8.7 | 7.9 | 9.1 | | 25.7 |
| glitch | 11.6 | 11.0 | 12.7 | | 35.3 |
| ldo | 11.7 | 10.2 | 11.4 | beside the sign-off, for the datasheet | 33.3 |
| model | 15.1 | 14.8 | 15.2 | | 45.1 |
| settle | 28.6 | 27.5 | 23.4 | | 79.5 |
| loop | 46.0 | 38.0 | 49.1 | the `model` bench's fits included | 133.1 |
| flow | 35.8 (19.0 wall) | | | no corners, two threads | 35.8 |
| logic, reset | 1.4 | | | no corners | 1.4 |
| nor, drawn counter alone | | | | 125 C at each corner: 6.5, 6.8, 8.6 | 21.9 |
| TDC fault (`model` bench) | 16.0 | 9.6 | 16.1 | | 41.7 |
| static counter fault, logic fault | | | | 1.0 and 1.4 | 2.4 |

The table sums to about 625 minutes, against the 571.6 CPU minutes that GNU `time` counted, because a folder's wall
time on a full machine exceeds its CPU time. Every bench ran about 10 to 25 % longer than in the CI of 9621e0a, and the
`loop` run at fast now runs whole (49.1 minutes). The faults start only after the spec items, so their 26 minutes
add to the wall time. At 108.8 minutes the run is within CI's limit of 120 by 11 minutes and far over its aim of 30.

Every figure that the two runs share reads the same as in the CI of 9621e0a, to the printed digit: `dco` range 413.4
to 1821 / 268.7 to 1288 / 633.8 to 2536 MHz, lock 16.86 / 18.73 / 18.99 us, `jitter_ps` 8.80 / 12.11 / 6.55 ps,
`supply_step_held_mv` 20, TDC width 0.043 / 0.065 / -0.034 step and `loop_model_agreement` 17.66 / 17.03 % at
typical / slow. The two figures that the earlier run lacked: `glitch_pulse` at fast 45.51 %, and the `loop` bench at
fast with `model_error_pct` 7.09 %, pulse 48.86 % and 5.00 mW, each as in the runs of 37f7810 outside CI.

## Clean-clone CI of e2c7e1b (2026-12-26, past the limit)

`.ci/run` was started at 04:10 on a clean clone of commit e2c7e1b, the tree of 3431983 with documents and records
added, in the same environment. It passed whole: 754 tests, `signoff/krinor.toml` SIGNOFF PASS (33 of 33 spec items
in 5766 s, the three faults caught in 1774 s), `signoff/kr_presc_nor.toml` SIGNOFF PASS, nothing pending, exit 0.
It took 127.5 minutes of wall time and 671.2 CPU minutes, past CI's limit of 120, against 108.8 and 571.6 for the
same work in the CI of 3431983 (`doc/notes/ci-fault-jobs.md`).

From the run folders' first and last file times, in minutes from the start of the first run:

| Phase | Start | End |
|---|---|---|
| `dco`, `nor`, `fallback`, `divider`, `glitch`, with the drawn counter's sign-off and the `ldo` bench beside them | 0 | 37.9 |
| `settle` (three corners) | 24.9 | 60.9 |
| `model` (typical and slow together, fast when typical ended) | 36.3 | 73.8 |
| `loop` (typical, slow, fast) | 32.4 | 96.1 (fast: 60.1 minutes) |
| `flow`, `logic`, `reset` | 56.0 | 82.0 |
| faults: logic and static counter | 96.1 | 97.9 |
| TDC fault, `model` at typical and slow, then fast | 96.1 | 125.7 |

From 8d7bc23 `.ci/run` gives the sign-off nine jobs on eight cores, so the TDC fault runs its three corners at once.

## CI of 26e0d64 (2026-12-26, past the limit)

The project's CI of 26e0d64, the tree of e2c7e1b with nine jobs for the main sign-off, did not end within its 120
minutes. Its log gives the build, 754 tests passed in 85.65 s, and the spec stage of `signoff/krinor.toml`: 21 of 33
items met in 6457 s. The `loop` bench at typical and at one more corner had not ended after signoff's 75 minutes, and
the `model` bench at typical and at one more corner exited 1 with `supply_step_held_mv` not measured, which voided
every `model` row there. The faults, the drawn counter's sign-off and the `ldo` bench had not printed when it was
stopped. The cause and the fix are in `doc/notes/ci-wall-time-limits.md`.

A clean-clone `.ci/run` of 26e0d64 here, started at 06:20 in the same environment as that of e2c7e1b, was stopped
with its session at 07:15, 55 minutes in, while the `model` runs at typical and slow were in their noise decks and
the loop runs were still going. None of its figures is used.

## Shared block fits at typical (2026-12-26)

The three command benches of one corner were started together on the tree of 79ed4a5 before its fit jobs were
raised to four (the model's fits then ran one deck at a time), each `signoff sim signoff/krinor.toml BENCH --corner
typical --samples 0 -j 1 --out build/work/cache-BENCH`, with the fits shared in `build/fits`. Other simulations kept
eight to ten runs on the machine's eight cores, so every CPU figure is about 1.5 to 1.7 times that of the same work
in the CI of 3431983 (the model's DCO fit 8.5 against 5.0 CPU minutes, its noise decks 8.1 against 4.8). CPU is
GNU `time`, user and system, of the whole command.

| Bench | CPU (min) | Wall (min) | Fits | Figures, against the CI of 3431983 |
|---|---|---|---|---|
| model | 26.9 | 26.2 | DCO, divider and TDC fits run here | lock 16.86 us, bandwidth 2.186 MHz, peaking 0.899 dB, jitter 8.795 ps, flag drop 2.167 periods, holdover 0.007932 %, `supply_step_held_mv` 20: the same |
| settle | 46.5 | 45.3 | DCO (without bias), divider and TDC (13 delays) fits run here | 16 NOR cycles, 0 drops, hold error 13.208 ps: the same to the last digit |
| loop | 56.0 | 63.1 | every fit shared, 0 CPU of its own (the DCO and divider fits from `model`, the 13-delay TDC fit from `settle`) | count 0, sign 0, NOR periods 4, pulse 49.39 %, power 3.9075 mW, `model_error_pct` 17.6592 %: the same |

The loop run waited about 14 minutes for the model's one-deck-at-a-time DCO and divider fits before its init run
started. The DCO fit is twelve short decks, so four at once, as in 79ed4a5, should cut that wait to about a third;
that was not run alone.

## Clean-clone CI of 8f2cafe (2026-12-26, stopped)

`.ci/run` was started at 10:40 on a clean clone of 8f2cafe (CPU-time limits, shared fits, the drawn counter's
sign-off and the `ldo` bench held back to the faults, nine jobs) in the environment of the run of e2c7e1b, and was
stopped at 11:33 in its spec stage, so it has no verdict. Build and tests passed. From its run folders' first and
last file times:

| Runs | Start | End |
|---|---|---|
| `dco`, nine runs at once | 10:42 | 10:58 to 10:59 |
| `nor`, twelve runs | 10:58 to 11:04 | 11:04 to 11:11 |
| `fallback`, `divider`, `glitch` | 11:04 to 11:10 | 11:10 to 11:31 and later |
| `settle`, three corners | 11:11 | still running |
| `loop`, three corners | 11:21 to 11:24 | still running |
| `model` | 11:30 | still running |

signoff starts the runs in the order of the rows in `signoff/krinor.limits.toml`, so the loop runs, the longest,
began 40 minutes in, behind every block deck and the settling runs, and would have ended CI about 45 minutes later.
Each bench process that waited on a simulation used about 8 % of a core reading `/proc` five times a second. The
next commit runs two jobs a core with signoff's patience at 2, and looks at `/proc` at most every 2 s.

## Clean-clone CI of a0dac0f (2026-12-26, stopped)

`.ci/run` of a0dac0f (two jobs a core, patience 2) was started at 11:33 and stopped at 12:00, 27 minutes in, with no
verdict. The nine `dco` runs started together at 11:35 and were still running at 12:00, each at half a core, and the
twelve `nor` runs, the `fallback`, `divider` and `glitch` runs held the other seven jobs. No settling, loop or model
run had started, so the loop runs would again have begun about 32 minutes in. The next commit runs three jobs a core
with patience 3.

## Clean-clone CI of de6f998 (2026-12-26)

`.ci/run` of de6f998 (three jobs a core, patience 3, CPU-time limits, shared fits, the drawn counter's sign-off and
the `ldo` bench at the faults) was started at 12:00 on a clean clone in the environment of the run of e2c7e1b.
Build and 765 tests passed in about 3 minutes. `signoff/krinor.toml` met 33 of 33 spec items in 5670 s. From the run
folders' first and last file times:

| Runs | Start | End |
|---|---|---|
| `dco` (nine), `nor` (twelve), `fallback` (three), at once | 12:03 | 12:17 to 12:45 |
| `divider`, `glitch`, `settle` | 12:17 to 12:19 | 12:49 to 13:17 |
| `loop`, three corners | 12:20 to 12:21 | 13:24 / 13:33 / 13:37 (slow / typical / fast) |
| `model`, three corners | 12:22 to 12:24 | 13:02 to 13:03 |
| `logic`, `reset`, `flow` | 12:44 | 12:44 to 13:17 |
| faults, the drawn counter's sign-off and the `ldo` bench | 13:38 | 13:58 |

By the commands' own counts the loop runs took 56.9 / 43.2 / 60.6 CPU minutes at typical / slow / fast (each ran
the DCO, divider and TDC fits that the model runs then took from it), the model runs 10.1 / 14.3 / 10.0 and the
settling runs 32.9 / 32.2 / 27.8 (deck and fits). With 24 runs on eight cores every run's CPU time grew: a loop
init run, 4.5 minutes of wall time in the CI of 3431983, took 20. The loop runs started 20 minutes in, against 40
with one job a core, but ran at a third of a core while the block decks lasted, and the spec stage ended 95 minutes
in, with only the three loop runs left for its last 20 minutes.

Every figure that the run shares with the CI of 3431983 reads the same to the printed digit, among them lock
16.86 / 18.73 / 18.99 us, `jitter_ps` 8.795 / 12.11 / 6.554 ps, `supply_step_held_mv` 20, `loop_model_agreement`
17.66 / 17.03 / 7.09 %, hold error 13.21 / 16.78 / 9.57 ps and `dco_low` 413.4 / 268.7 MHz.

The three faults were caught in 1196 s (`kr_tdc_stage_length` by `lock_time`, whose faulted model runs locked at two
corners and so ran the whole bench), `signoff/krinor.toml` and `signoff/kr_presc_nor.toml` both gave SIGNOFF PASS,
`signoff/pending` holds no row, and `make datasheet` wrote `doc/datasheet.md` and the plots, which are committed
from this run (the static counter's top now reads 2083 MHz, from the `fallback` bench's bisection). The run ended
with exit 0 after 117.3 minutes of wall time and 729 CPU minutes (GNU `time`), inside CI's limit of 120 by under
three minutes. The loop chain (DCO fit, init, probe and run, one after another) and the faults' model runs after it
set that time, so they come first in the next shortening.

# Bench CPU time at each corner

CPU minutes of one ngspice run (fits and probes included for the command benches). The machine ran other
simulations beside most of these runs, so they are upper figures. The budget is the sum over all runs divided by
the 8 cores of CI.

| Bench | typical | slow | fast | Other runs | Sum | Source |
|---|---|---|---|---|---|---|
| dco | 7.2 | 6.5 | 7.1 | 6 mismatch samples at typical, about 7 each | about 63 | `runs/crossings-dco.md`, 2026-12-22 |
| nor | | | | 14 runs (3 corners, 125 C at each, 6 samples) | about 37 | first landing's CI |
| fallback | | | | 3 corners and 125 C | about 12 | first landing's CI |
| divider | | | | 3 runs | about 36 | first landing's CI |
| glitch | 14.5 | 13.6 | 15.1 | | 43 | `signoff sim ... glitch`, 2026-12-23, `build/coord/glitch-CORNER`, wall minutes of one-thread runs |
| tdc | 9.9 | 9.2 | 11.1 | | 30, not run in CI | `doc/notes/tdc-offset.md`, 2026-12-22; signoff runs no bench that no row reads, and no row reads `tdc` |
| model | 14.5 | 14.3 | 15.1 | | 43.9 | clean-clone `.ci/run` of 3d9a3db, 2026-12-23 |
| settle | 20.5 | 18.5 | 25.5 | | 64.5 | clean-clone `.ci/run` of 3d9a3db, 2026-12-23, fits included |
| loop | 26.3 | 23.9 | 30.3 | | 80.5 | clean-clone `.ci/run` of 3d9a3db, 2026-12-23 (`runs/loop-cpu.md`) |
| logic | 0.75 | | | no corners | 0.75 | `signoff sim ... logic`, 2026-12-22 |
| reset | 0.02 | | | no corners | 0.02 | `signoff sim ... reset`, 2026-12-22 |

The sum is about 380 CPU minutes, about 48 minutes on 8 cores at best, against CI's aim of 30 and its limit of
120. The transistor loop run is the largest share, 24 to 30 CPU minutes a corner.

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

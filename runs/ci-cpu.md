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
| glitch | | | | 3 runs | about 34 | first landing's CI |
| tdc | 9.9 | 9.2 | 11.1 | | 30 | `doc/notes/tdc-offset.md`, 2026-12-22 |
| model | 12.9 | 13.5 | 13.2 | | 39.6 | `signoff sim ... model`, 2026-12-22 |
| settle | about 25 | about 25 | not yet timed | | about 75 | `runs/loop-cpu.md` (runs stopped before their end) |
| loop | limit 30 | limit 30 | limit 30 | | at most 90 | `runs/loop-cpu.md` |
| logic | 0.75 | | | no corners | 0.75 | `signoff sim ... logic`, 2026-12-22 |
| reset | 0.02 | | | no corners | 0.02 | `signoff sim ... reset`, 2026-12-22 |

The sum is about 420 CPU minutes, about 53 minutes on 8 cores at best, against CI's aim of 30 and its limit of
120. The settling and transistor runs are most of it, and their length is set by the TDC on transistors
(`doc/notes/loop-settle-run-time.md`). Before another bench is added, the settling run should drop to the 10 to 15
minutes it was planned at.

The clean-clone `.ci/run` of 2026-12-22 20:58 took 64 minutes of wall time: about a minute of build and 378 tests,
then 62 minutes for the sign-off benches of `signoff/krinor.toml` on 8 cores. Its settle runs stopped at the
command's 28-minute budget and its loop runs at their budget, so both benches used their whole allowance there.

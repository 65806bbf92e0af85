# Loop bench CPU time, typical corner

Each row is one run of `cd /work/main && signoff sim signoff/krinor.toml loop --corner typical --samples 0` with every analog block as transistors (schematic) and `kr_ctrl` in d_cosim. The run folder is `build/signoff/krinor.sim.loop/spec/loop/typical`, which every run empties first.

| Date | Settings | ngspice CPU | Result |
|---|---|---|---|
| 2026-12-22 02:04 | sparse solver, settle 16, lock count 8, NOR window 8, hold 20, release delay 0 | 37 min, stopped by hand at 772 ns of simulated time | no figures; past the 25-minute budget, see doc/notes/loop-run-time.md |
| 2026-12-22 02:46 | KLU, settle 8, lock count 4, NOR window 8, hold 20, release delay 0; DCO preset band 18, fine 70 from this corner's DCO runs | 22.6 min, stopped by hand at 552 ns of simulated time | no figures; the loop had closed at 354 ns (ACQUIRE) and had not yet locked |

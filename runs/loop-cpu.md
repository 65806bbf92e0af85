# Loop bench CPU time, typical corner

The machine ran other benches beside every run below, eight to ten single-threaded simulations on eight cores for most of the time, so the times are upper figures.

Each row is one run of `cd /work/main && signoff sim signoff/krinor.toml loop --corner typical --samples 0` with every analog block as transistors (schematic) and `kr_ctrl` in d_cosim. The run folder is `build/signoff/krinor.sim.loop/spec/loop/typical`, which every run empties first.

| Date | Settings | ngspice CPU | Result |
|---|---|---|---|
| 2026-12-22 02:04 | sparse solver, settle 16, lock count 8, NOR window 8, hold 20, release delay 0 | 37 min, stopped early at 772 ns of simulated time | no figures; past the 25-minute budget, see doc/notes/loop-run-time.md |
| 2026-12-22 02:46 | KLU, settle 8, lock count 4, NOR window 8, hold 20, release delay 0; DCO preset band 18, fine 70 from this corner's DCO runs | 22.6 min, stopped early at 552 ns of simulated time | no figures; the loop had closed at 354 ns (ACQUIRE) and had not yet locked |
| 2026-12-22 03:14 | KLU, 20 ps step, release delay 0; band 18, fine 70 from this corner's DCO runs; phase probe first | probe 12.5 min; loop stopped early after 36 min, still acquiring | no figures; the first divider edge came 1159 ps early (doc/notes/loop-start-phase.md) |
| 2026-12-22 04:08 | KLU, 40 ps step (DCO presets at the same step), band 18, fine 59, counters released 997 ps late from a phase probe (first divider edge 1437 ps early, so 440 ps early after the delay) | probe 9.5 min; the loop (run outside signoff with the same header, netlist and preset, folder /tmp/loopC/run) had reached 1.02 µs after 63 min and had not yet switched to the NOR counter when this was recorded | no figures yet |

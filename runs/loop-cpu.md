# Loop runs: CPU time and figures

Every row is schematic (transistors with junction areas and wire estimates) and names its run folder. The machine ran other helpers' simulations beside every run below, six to nine single-threaded ngspice runs on eight cores for most of the time, so the times are upper figures.

## Whole transistor loop, first landing (bench `loop` as it then stood, typical)

Each row is one run of `signoff sim signoff/krinor.toml loop --corner typical --samples 0` with every analog block as transistors and `kr_ctrl` in d_cosim, run folder `build/signoff/krinor.sim.loop/spec/loop/typical`.

| Date | Settings | ngspice CPU | Result |
|---|---|---|---|
| 2026-12-22 02:04 | sparse solver, settle 16, lock count 8, NOR window 8, hold 20, release delay 0 | 37 min, stopped early at 772 ns of simulated time | no figures; past the 25-minute budget, see doc/notes/loop-run-time.md |
| 2026-12-22 02:46 | KLU, settle 8, lock count 4, NOR window 8, hold 20, release delay 0; DCO preset band 18, fine 70 from this corner's DCO runs | 22.6 min, stopped early at 552 ns of simulated time | no figures; the loop had closed at 354 ns (ACQUIRE) and had not yet locked |
| 2026-12-22 03:14 | KLU, 20 ps step, release delay 0; band 18, fine 70 from this corner's DCO runs; phase probe first | probe 12.5 min; loop stopped early after 36 min, still acquiring | no figures; the first divider edge came 1159 ps early (doc/notes/loop-start-phase.md) |
| 2026-12-22 04:08 | KLU, 40 ps step (DCO presets at the same step), band 18, fine 59, counters released 997 ps late from a phase probe (first divider edge 1437 ps early, so 440 ps early after the delay) | probe 9.5 min; the loop (run outside signoff with the same header, netlist and preset, folder /tmp/loopC/run) had reached 1.02 µs after 63 min and had not yet switched to the NOR counter when this was recorded | no figures yet |

## Settling run (bench `settle`), this revision

Each signoff row is `signoff sim signoff/krinor.toml settle --corner CORNER --out build/signoff/settle-CORNER`, run folder `build/signoff/settle-CORNER/spec/settle/CORNER`. CPU is the ngspice CPU of the fits and the run.

| Date | Corner | Settings | CPU | Result |
|---|---|---|---|---|
| 2026-12-22 19:34 | typical | manual run of the settle deck, `build/work/loop/st1`; lock count 32, NOR window 4, ring bridged to the multiplexer from the start | stopped after 19 min at 1.01 us, in lock qualification | no figures; too slow, doc/notes/loop-settle-run-time.md |
| 2026-12-22 19:37 | slow, fast | first signoff runs; both wrote `build/signoff/krinor.sim.settle`, so the fast run emptied the slow run's folder | slow lost in its fits; fast stopped after its fits (about 5 min) to free the cores | no figures |
| 2026-12-22 20:01 | typical, slow | lock count 8, NOR window 4, ring gated until `sel_ring` | about 4 min of fits, then 800 ns in ACQUIRE | stopped at 20:16: with a lock count of 8 the sequencer never leaves ACQUIRE (doc/notes/loop-settle-run-time.md) |
| 2026-12-22 20:16 | typical | lock count 16, NOR window 4, ring gated until `sel_ring`; fits of the ring (bands, near 1 GHz at 10 ps, drift) and of the divider (about 5 min) | still running at 20:40, 24 min in | preset band 18, fine 78 (lock near 73); ACQUIRE to 0.82 us, gain trim, lock at about 1.3 us, on the ring and in the NOR check at 1.39 us; no figures by the time of this record |
| 2026-12-22 20:16 | slow | as above | still running at 20:40, 24 min in | preset band 7, fine 101 (lock near 97 to 100); locked by 1.19 us, in the NOR check at 1.36 us; no figures by the time of this record |
| 2026-12-22 20:42 | typical | `signoff sim signoff/krinor.toml settle --corner typical --out build/coord/settle-typical`, with the refloss and lock-count fixes in `rtl/`, lock count 16, NOR window 4; eight other simulations ran beside it | fits, then the run stopped by the command's own 28-minute budget (22.9 minutes left for the deck) | no figures: at 1.49 us the loop was locked (flag high), in the NOR check (state 9), band 18, fine 73, error within 2 steps. A copy of the deck was started by hand without the budget in `build/work/coord/settle-rerun` |
| 2026-12-22 21:43 | typical | the deck of the 20:42 run (`build/coord/settle-typical`), rerun by hand with ngspice alone in `build/work/coord/settle-rerun` and no time budget, beside the clean-clone CI run; figures from `krinor.loop.settle_measure` on its `settle.txt` | about 33 min of ngspice CPU on a full machine | nor_cycles 19, lock_drops 0, hold_error_ps 49.3, switch_error_ps 33.4: first lock at 1.282 us, switch to the NOR counter at 1.506 us, the run ends at 1.83 us. These meet the four settle rows at typical, but outside the bench: the command's own 28-minute budget stops the same run in CI |

## Transistor run (bench `loop`), this revision

| Date | Corner | Settings | CPU | Result |
|---|---|---|---|---|
| 2026-12-22 20:01 | typical | `--out build/signoff/loop-typical` | stopped in its fits | the init run's snapshot reader could not read ngspice's file with its second time column; fixed before any ngspice time was spent on it |
| 2026-12-22 20:10 | typical | same | fits, init run (36 ns), two phase probes; the loop run was stopped at 20:26 | the init run put the ring at 998.2 MHz in the loop's own deck with the fit's fine 74; the second probe read 1000.14 MHz at fine 71, first divider edge at 17.91 ns. The state was loaded at the first reference edge, one cycle before the first divider edge, so the first update read a TDC code from a cycle with no divider edge (error +16) and moved fine from 71 to 59. The load now comes at the second edge. |
| 2026-12-22 20:27 | typical | the loop deck of the 20:10 run, rerun by hand in `build/work/loop/lm` with the load at the second edge, counters released at 2.0 ns, reference delayed 0.58 ns | about 8 min, stopped at 20:36 at about 55 ns of simulated time | no figures: the TDC read -16 (no ones) in the first two cycles after the load, and the fine code railed to 84. Not yet explained; no waveform was written before the stop. |
| 2026-12-22 20:42 | typical | `signoff sim signoff/krinor.toml loop --corner typical --out build/coord/loop-typical`, state loaded at the second reference edge, reference delayed 2.58 ns by the probe | fits, init run and probe, then the loop deck stopped by the command's budget (14.2 minutes left for it) | no figures: the TDC read -16 (no ones, divider edge more than half the line early) in every cycle to 130 ns, and the tracking loop walked the fine code up from 86, one code a cycle. The start phase that the probe sets is wrong by more than the TDC's reach; not yet explained |

No `loop` row has a figure in this revision, and slow and fast were not run.

## Whole transistor loop (`make loop`)

`make loop` now runs `python3 -m krinor.loop whole`: the typical corner from reset with the fitted DCO preset a few codes off lock, to 18 cycles held in NOR mode, with the same end rule as the settling run. It was compiled but not run in this revision, since the three cores of this work were taken by the settle and loop runs until 20:45.

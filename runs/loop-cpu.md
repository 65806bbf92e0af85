# Loop runs: CPU time and figures

Every row is schematic (transistors with junction areas and wire estimates) and names its run folder, except those under "Extracted NOR counter", where `kr_presc_nor` is its extracted layout. The machine ran other helpers' simulations beside every run below, six to nine single-threaded ngspice runs on eight cores for most of the time, so the times are upper figures.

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
| 2026-12-22 23:38 | typical | timed copy `build/work/settle/base`: the deck of the 21:43 run (its fits and cells) with the registers written during the bias settle, lock count 4 and the preset 2 codes above the fit's code; stopped at 600 ns | 324 s | no figures (timing copy). 19655 time points, 64315 Newton iterations |
| 2026-12-22 23:42 | typical | `t250`: as `base` with a 250 ps largest step | 200 s | every TDC code as in `base`, divider offsets within 2.1 ps of it |
| 2026-12-22 23:48 | typical | `t1n`: as `base` with a 1 ns largest step | 196 s | as `t250` |
| 2026-12-22 23:48 | typical | `full250`: as `t250` to the end | stopped by hand after 550 s at 0.95 us | 0.90 us in 400 s, then 50 to 60 s a reference cycle with the ring in the multiplexer |
| 2026-12-22 23:52 | typical | `tol`: as `t250` with vntol 1e-5 and abstol 1e-10 | stopped by hand at 0.45 us | slower than `t250` beside it; not kept |
| 2026-12-23 00:04 | typical | `cos250` and `cos40`: d_cosim output delay of 250 ps (with a 250 ps step) and 40 ps (40 ps step), the start error corrected for twice the delay, to 1.1 us | stopped by hand after about 12 min each, at 0.99 and 0.91 us | 50 to 60 s a reference cycle with the ring in the multiplexer, as without the delay; not kept |
| 2026-12-23 00:20 | typical | `tdcsweep`: the TDC fit deck with `div` swept over +-300 ps in 6.25 ps steps; largest step 20, 40, 100 and 250 ps, and 250 ps with reltol 3e-3 and trtol 20 or with reltol 1e-2 | 478, 344, 292, 277, 99 and 20 s | TDC offset -3.43, -3.23, +5.65 and +6.13 ps, 0.37, 0.44, 1.02 and 1.04 codes rms off a straight line; the two loosened runs lost most divider edges. The step stays at 40 ps |
| 2026-12-23 00:23 | typical | `micro`: kit buffer, multiplexer and spine with a 1 GHz pulse on `ck`, 100 ns, 250 ps step, then the same with the TDC | 18 s and 132 s | 21629 and 22852 Newton iterations: the TDC adds few time points but makes each iteration about five times dearer |
| 2026-12-23 00:40 | typical | `gate40`: 40 ps step, `ck` into the multiplexer only during the hand-over and two cycles after it, stop after 16 NOR cycles; the ring and bias before the 00:34 landing | 921 s (deck only) | nor_cycles 16, lock_drops 0, hold_error_ps 39.3, switch_error_ps 34.1; 84 reference cycles to 1.346 us |
| 2026-12-23 00:46 | typical | signoff, `--out build/signoff/settle-typical`; the settings of `gate40`, the ring and bias of the 00:34 landing with the fine DAC before 01:11; band 18, preset fine 100 (fit 98) | 20.8 min (deck 15.5, fits 5.3), 23.3 min wall, full machine | nor_cycles 16, lock_drops 0, hold_error_ps 15.9, switch_error_ps 15.9; first lock 1.026 us, NOR switch 1.250 us, 94 reference cycles |
| 2026-12-23 00:53 | slow | as above, `--out build/signoff/settle-slow`; band 7, preset fine 119 (fit 117) | 18.0 min (deck 12.8, fits 5.2), 20.3 min wall | nor_cycles 16, lock_drops 0, hold_error_ps 22.3, switch_error_ps 22.1; first lock 0.834 us, NOR switch 1.058 us, 84 reference cycles |
| 2026-12-23 00:55 | fast | as above, `--out build/signoff/settle-fast`; band 36, preset fine 68 (fit 66); the fitted ring drifts by -1749 ppm with a 0.43 us time constant, so the lock code falls from 66 to 60 during the run | 26.9 min (deck 21.0, fits 5.9), 29.3 min wall | nor_cycles 16, lock_drops 0, hold_error_ps 41.6, switch_error_ps 41.6; first lock 1.634 us, NOR switch 1.858 us, 134 reference cycles, 57 of them in acquisition and 19 in qualification while the error followed the drift at 2 to 5 steps |
| 2026-12-23 01:20 | typical | as above on the fine DAC of 01:20 to 01:32 (L = 0.215 um), `--out build/signoff/settle-typical-2`; band 18, preset fine 90 (fit 88) | 18.0 min (deck 13.1, fits 4.9), 19.5 min wall | nor_cycles 16, lock_drops 0, hold_error_ps 74.9, switch_error_ps 72.1; first lock 0.930 us, NOR switch 1.154 us, 90 reference cycles. After the gain trim the offset stayed near +65 ps (error code 2 to 3) with fine on 86 while the tracking integral crept down, and came to +40 ps only at the end. An early form of `doc/plots/lock_transient.png` was drawn from this run |
| 2026-12-23 01:20 | slow | as above, L = 0.215 um, `--out build/signoff/settle-slow-2`; band 7, preset fine 106 (fit 104) | 17.1 min (deck 12.0, fits 5.1), 18.6 min wall | nor_cycles 16, lock_drops 0, hold_error_ps 13.5, switch_error_ps 13.5; first lock 0.850 us, NOR switch 1.074 us, 85 reference cycles |
| 2026-12-23 01:27 | fast | as above, L = 0.215 um, `--out build/signoff/settle-fast-2` | 28.7 min, 29.9 min wall | no figures: the deck reached its cap of 160 reference cycles (2.56 us) locked and in NOR mode, 12 whole cycles after the switch, so the command failed. Acquisition and qualification waited longer than on the previous DAC for the ring's drift. The cap is now 200 cycles, not yet run |
| 2026-12-23 02:02 | fast | the final fine DAC (L = 0.21 um) and the 200-cycle cap, `signoff sim -j 1 signoff/krinor.toml settle --corner fast --out build/coord/settle-fast`; band 36, preset fine 63 | 23.0 min (deck 18.1, fits 4.9) | nor_cycles 16, lock_drops 0, hold_error_ps 27.5, switch_error_ps 27.5; first lock 1.570 us, NOR switch 1.794 us |
| 2026-12-23 02:39 | typical, slow, fast | clean-clone `.ci/run` of commit f9deb91, final circuits, run folders `build/signoff/krinor/spec/settle/CORNER` | deck 15.4 / 12.8 / 22.5 min, fits 5.5 / 5.1 / 5.5 min | typical 16, 0, 18.2 ps, 18.2 ps; slow 16, 0, 7.5 ps, 7.3 ps; fast 16, 0, 27.5 ps, 27.5 ps (nor_cycles, lock_drops, hold_error_ps, switch_error_ps). Every settle row met at every corner |
| 2026-12-25 03:04 | typical | `signoff sim signoff/krinor.toml settle --corner typical` at 363545a, run folder `build/signoff/krinor.sim.settle/spec/settle/typical`, drawn in a form of `doc/plots/lock_transient.png` since redrawn from the clean-clone CI of 7b392d1; band 18, preset fine 91 | 21.6 min user and system for the whole command (deck 17.8), 21.6 min wall, GNU `time` | nor_cycles 16, lock_drops 0, hold_error_ps 3.0, switch_error_ps 3.0; first lock 1.298 us, NOR switch 1.522 us |

## Transistor run (bench `loop`), this revision

| Date | Corner | Settings | CPU | Result |
|---|---|---|---|---|
| 2026-12-22 20:01 | typical | `--out build/signoff/loop-typical` | stopped in its fits | the init run's snapshot reader could not read ngspice's file with its second time column; fixed before any ngspice time was spent on it |
| 2026-12-22 20:10 | typical | same | fits, init run (36 ns), two phase probes; the loop run was stopped at 20:26 | the init run put the ring at 998.2 MHz in the loop's own deck with the fit's fine 74; the second probe read 1000.14 MHz at fine 71, first divider edge at 17.91 ns. The state was loaded at the first reference edge, one cycle before the first divider edge, so the first update read a TDC code from a cycle with no divider edge (error +16) and moved fine from 71 to 59. The load now comes at the second edge. |
| 2026-12-22 20:27 | typical | the loop deck of the 20:10 run, rerun by hand in `build/work/loop/lm` with the load at the second edge, counters released at 2.0 ns, reference delayed 0.58 ns | about 8 min, stopped at 20:36 at about 55 ns of simulated time | no figures: the TDC read -16 (no ones) in the first two cycles after the load, and the fine code railed to 84. Not yet explained; no waveform was written before the stop. |
| 2026-12-22 20:42 | typical | `signoff sim signoff/krinor.toml loop --corner typical --out build/coord/loop-typical`, state loaded at the second reference edge, reference source delayed by 0.58 ns (pulse start 2.58 ns) and the counters released one ck period later, by the probe | fits, init run and probe, then the loop deck stopped by the command's budget (14.2 minutes left for it) | no figures: the TDC read -16 (no ones, divider edge more than half the line early) in every cycle to 130 ns, and the tracking loop walked the fine code up from 86, one code a cycle |
| 2026-12-22 23:36 | typical | the loop deck of the 20:42 run rerun by hand to 56 ns with `ref`, `div`, `ps`, the counters' controls and the TDC's taps saved, `build/work/loop/diag1` | about 4.5 min | first divider edge at 17.914 ns in both the probe and the loop deck, although the loop deck released the counters 1 ns later; reference edge 2 at 18.738 ns, so the divider edge came 824 ps early and every tap read low. Cause and fix in `doc/notes/loop-start-saturated.md` |
| 2026-12-22 23:48 | typical | corrected phase plan (reference alone moved, here by -0.42 ns), run outside signoff with the typical header and the cells of that time (`build/work/loop/run.sh`, `build/work/loop/typ1`); init 36 ns, two probes, end rule of 6 reference edges with `sel_nor` high | 41.3 min (DCO fit 4.1; init, probes and loop deck 33.5; TDC and divider fits and the model 3.7), 41.6 min wall | start 174.5 ps late against 176.3 ps planned. count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.96, power_mw 2.93, model_error_pct 154.8 (model ring at the fit's frequency, 1 MHz above the probe's). The logic filtered with its acquisition set (`doc/notes/loop-start-unknown-state.md`), so these figures describe a start that the product never makes |
| 2026-12-22 23:48 | slow | as above, slow header, `build/work/loop/slow1` | 37.4 min (DCO fit 3.7; init, probes and loop deck 30.2), 37.7 min wall | start 253.9 ps late against 252.5 ps planned. count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 48.24, power_mw 2.44, model_error_pct 94.8; acquisition set as above |
| 2026-12-23 00:35 | typical, slow | first signoff runs of the corrected command, `--out build/signoff/loop-CORNER` | stopped by hand after a minute in the fits | restarted with the model taking the TDC offset from the run (`krinor.loop.loop_tdc`); no figures |
| 2026-12-23 00:36 | typical | `signoff sim signoff/krinor.toml loop --corner typical -j 1 --out build/signoff/loop-typical`, circuits of the dco landing of 00:34 (fine DAC at L = 0.2 um, before the change of 01:25), bench top with the reset edge, init 22 ns, end four NOR periods after `ps` stops; band 18, fine 97, gain 71/64, start 174.8 ps late (176.3 planned) | 36.8 min (DCO fit 4.9; init, probes and loop deck 28.1), about 38 min wall | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.87, power_mw 2.934, model_error_pct 7.44 (model ring scaled by 0.9986 to the probe's frequency, TDC offset -33.7 ps as the logic read it). All six rows met |
| 2026-12-23 00:36 | slow | the same, `--corner slow --out build/signoff/loop-slow`; band 7, fine 118, gain 57/64, start 253.2 ps late (252.5 planned) | 33.8 min (DCO fit 4.5; init, probes and loop deck 25.6), about 34 min wall | count_errors 1, sign_errors 0, nor_periods 4, min_pulse_pct 48.21, power_mw 2.447, model_error_pct 42.2 (scale 0.9983, TDC offset -45.1 ps). The one count error is the static prescaler's first period after time zero, 17 ns before the load (`doc/notes/loop-start-prescaler-count.md`); `loop_measure` as fixed reads 0 on the same waveforms. The model miss is open (`doc/notes/loop-start-model-slow.md`) |
| 2026-12-23 01:11 | fast | the same, `--corner fast --out build/signoff/loop-fast`, started when the slow run ended, on the DCO of the 00:34 landing; band 36, fine 63, gain 78/64, start 140.0 ps late (140.9 planned) | 36.3 min (DCO fit 4.2; init, probes and loop deck 29.0), about 40 min wall | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.77, power_mw 3.630, model_error_pct 46.2 (scale 0.9989, TDC offset -28.4 ps). The transistor run stalls near +55 ps with the logic reading +5 for the last eight cycles, while the model goes on to 0 ps; not yet explained. The switch came at the tenth cycle after the load, two later than at typical |

Every final run above took more than the 30 CPU minutes a corner that the project allows (33.8 to 36.8 minutes on a machine running eight or more simulations), and the loop deck alone 26 to 29 of them. At typical all six rows are met; at slow and fast `loop_model_agreement` is missed after one recorded attempt each.

| Date | Corner | Settings | CPU | Result |
|---|---|---|---|---|
| 2026-12-23 02:39 | typical | clean-clone `.ci/run` of commit f9deb91, final circuits, `build/signoff/krinor/spec/loop/typical` | probes and loop deck 29.4 min, DCO fit 4.4 min | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.86, power_mw 2.935, model_error_pct 16.5: every row met |
| 2026-12-23 02:39 | slow | the same run, `loop/slow` | fits and probe only | no figures: "the probe's first divider edge at 7.980 ns comes too early for reference edge 2"; the phase plan was mended after CI (`doc/notes/loop-start-early-divider.md`) |
| 2026-12-23 02:39 | fast | the same run, `loop/fast` | probes and loop deck 32.9 min, DCO fit 4.6 min | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.79, power_mw 3.630, model_error_pct 51.9: the model comparison missed again (second attempt at fast) |
| 2026-12-23 03:42 | slow | the mended phase plan, `signoff sim -j 1 signoff/krinor.toml loop --corner slow --out build/coord/loop-slow`, beside the end of the CI run | probes and loop deck 22.3 min, DCO fit 4.6 min | reference delayed 5.52 ns, start 245.6 ps late; count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 48.2, power_mw 2.450, model_error_pct 61.9: every row met but the model comparison (second attempt at slow) |

### Third attempt: a settled ring at the start

Each row is `signoff sim signoff/krinor.toml loop --corner CORNER -j 1 --samples 0 --out build/loop-CORNER`, run from a copy of the project's tree named in the row, loopA to loopD. Each copy is the tree at beb3973 with the row's changes. Those of loopA to loopC were never committed, and loopD holds the bench as committed in 3d9a3db. The rows ran three corners side by side with two to four other simulations on the machine. CPU is the command's own count of ngspice, iverilog and model CPU. The cause of the earlier misses is in `doc/notes/loop-start-ring-rise.md`.

| Date | Corner | Settings | CPU | Result |
|---|---|---|---|---|
| 2026-12-23 06:03 | slow | loopA: init run of 100 ns with its snapshot at 100 ns, without the TDC; model ring scaled to the run's own frequency before the first update; no drift deck in the DCO fit; the NOR counter asked to run from the start | 33.7 min (fits 6.6, init 5.1, probe 2.6, loop deck 19.1) | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 48.22, power_mw 2.45, model_error_pct 3.55: every row met. Probe 1000.10 MHz and run 1000.09 MHz at fine 110 |
| 2026-12-23 06:22 | typical | the same | 36.2 min | 0, 0, 4, 46.88 %, 2.93 mW, model_error_pct 15.0: every row met. The ring slowed by 23 kHz a cycle during the run |
| 2026-12-23 06:22 | fast | the same | 40.3 min | 0, 0, 4, 46.77 %, 3.63 mW, model_error_pct 45.3: the model comparison missed (third attempt at fast) |
| 2026-12-23 06:53 | slow | loopB: as loopA with the counters also left out of the init run (162 ns), the fine step read in the init at two codes 32 apart instead of the DCO fit's near decks, 17 TDC delays, the divider's delays from the run, and the probe without the TDC | 25.0 min | 0, 0, 4, 48.22 %, 2.45 mW, model_error_pct 2.40: every row met. Fine step 0.442 MHz |
| 2026-12-23 06:53 | typical | the same | 29.6 min | 0, 0, 4, 46.87 %, 2.93 mW, model_error_pct 13.1: every row met |
| 2026-12-23 06:53 | fast | the same | fits and init only | no figures: without the TDC the probe's operating point put div high, so the probe stopped at once. The probe keeps the whole netlist since |
| 2026-12-23 07:23 | slow | loopC: as loopB with the bias and the ring enabled together in the init run (as the sequencer does), its snapshot at 300 ns, the probe on the whole netlist, and the load at the second divider edge | 27.5 min | 0, 0, 4, 48.21 %, 2.45 mW, model_error_pct 2.05: every row met. Switch seven cycles after the load |
| 2026-12-23 07:23 | typical | the same | 31.0 min (fits 1.6, init 4.3, probe 2.6, loop deck 22.4) | 0, 0, 4, 46.86 %, 2.93 mW, model_error_pct 4.39: every row met. Fine step 0.396 MHz from the init run |
| 2026-12-23 07:23 | fast | the same | 35.5 min (fits 1.9, init 5.3, probe 2.8, loop deck 25.3) | 0, 0, 4, 46.77 %, 3.63 mW, model_error_pct 2.69: every row met |
| 2026-12-23 07:57 | slow | loopD, the bench as committed: as loopC with the snapshot at 280 ns, the load at the third divider edge, so that the NOR counter already agrees and the switch comes five cycles after the load, and the TDC fit at 13 delays over +-0.3 ns | 23.5 min | 0, 0, 4, 48.21 %, 2.45 mW, model_error_pct 2.48: every row met |
| 2026-12-23 07:57 | typical | the same | 26.0 min (fits 1.4, init 3.1, probe 2.0, loop deck 19.4) | 0, 0, 4, 46.86 %, 2.93 mW, model_error_pct 9.03: every row met. The shorter TDC fit read a step of 22.85 ps against 21.83 ps from 17 delays over +-0.56 ns in loopC |
| 2026-12-23 07:57 | fast | the same | 29.9 min | 0, 0, 4, 46.78 %, 3.63 mW, model_error_pct 3.07: every row met |
| 2026-12-23 08:33 | typical, slow, fast | clean-clone `.ci/run` of commit 3d9a3db, run folders `build/signoff/krinor/spec/loop/CORNER`, all eight cores busy | 26.3 / 23.9 / 30.3 min | typical 0, 0, 4, 46.86 %, 2.93 mW, 9.03 %; slow 0, 0, 4, 48.20 %, 2.45 mW, 2.48 %; fast 0, 0, 4, 46.78 %, 3.63 mW, 3.07 % (count_errors, sign_errors, nor_periods, min_pulse_pct, power_mw, model_error_pct). Every row met at every corner; the fast run is 0.3 CPU minutes over the 30 planned |

With a settled ring the model comparison holds at every corner (third attempt at slow and fast). The bench as committed took 23.5 to 29.9 CPU minutes a corner beside three to five other simulations, and 23.9 to 30.3 in CI with every core busy. The init run (2.6 to 3.7 minutes) and the phase probe (2.0 to 2.8) are the next places to cut at fast.

### Extracted NOR counter

Each row is `signoff sim signoff/krinor.toml loop --corner CORNER -j 1 --out build/signoff/loop-CORNER`, run from loopE, a copy of the project's tree at ccb4757 with the drawn counter's changes that 36d656e committed, with `kr_presc_nor` as the netlist that signoff extracts from `build/layout/kr_presc_nor.gds` (43 devices, 58 fF of wiring) and every other block as its schematic. Slow ran beside the `nor` bench runs, typical and fast side by side with three to five other simulations. CPU is the command's own count.

| Date | Corner | CPU | Result |
|---|---|---|---|
| 2026-12-23 12:58 | slow | 18.7 min (loop deck 17.5) | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 48.25, power_mw 2.46, model_error_pct 5.16: every row met |
| 2026-12-23 13:19 | typical | 24.1 min (loop deck 22.9) | 0, 0, 4, 46.90 %, 2.95 mW, 9.12 %: every row met |
| 2026-12-23 13:19 | fast | 27.4 min (loop deck 26.1) | 0, 0, 4, 46.80 %, 3.65 mW, 9.06 %: every row met |
| 2026-12-23 15:53 | typical, slow, fast | clean-clone `.ci/run` of commit 36d656e, `build/signoff/krinor/spec/loop/CORNER`, all eight cores busy: 28.3 / 23.2 / 31.3 min | figures as in the three rows above, every loop row met at every corner. That CI run failed on the block fits of `settle` and `model` (`doc/notes/fit-operating-point.md`) |
| 2026-12-23 23:14 | typical, slow, fast | clean-clone `.ci/run` of commit 151aec1, `build/signoff/krinor/spec/loop/CORNER`, all eight cores busy: 26.3 / 21.3 / 29.0 min | typical 0, 0, 4, 46.90 %, 2.95 mW, 9.12 %; slow 0, 0, 4, 48.25 %, 2.46 mW, 5.16 %; fast 0, 0, 4, 46.80 %, 3.65 mW, 9.05 %. Every loop row met at every corner, and the `settle` and `model` runs, with the fit decks' shunt, ran to their ends at every corner |

## Whole transistor loop (`make loop`)

`make loop` runs `python3 -m krinor.loop whole`: the typical corner from reset, PRESET with the fitted DCO preset a few codes off lock and SETTLE_CODE 3 (64 cycles of bias settle), to the held NOR cycles of the settling run's end rule. Run folder `build/work/loop-whole`.

| Date | Circuits | ngspice CPU | Result |
|---|---|---|---|
| 2026-12-22 23:32 | filtered bias without its bypass, floating band plates, fine DAC at L = 0.2 um; band 18, fine 78 | 43 min, stopped by hand at 1.47 us of circuit time (copy in `build/work/coord/whole-1`) | no figures: from ACQUIRE at 1.22 us the TDC read +16 and -16 in turns of seven cycles, the ring about 7 % off frequency behind the unsettled bias (`doc/notes/loop-whole-preset-bias.md`). `make loop` exited 2 on the stop. |
| 2026-12-23 02:10 | plate pull-ups, filter bypass, fine DAC at L = 0.21 um, settle-run constants of this revision (preset 2 codes off); band 18, fine 93 | 66 min of CPU in all (fits included), 71 min wall beside the clean-clone CI run; stopped by hand at 1.95 us of circuit time to free a core for CI | no figures, but the PRESET start now pulls in: ACQUIRE from 1.22 us, the TDC out of saturation by 1.39 us and the error down from +11 to +4 steps by 1.95 us, integral from 96.5 to 87.7 codes. `make loop` exited 2 on the stop. At this rate lock and the NOR switch would need about two more hours. |

## Judged comparison on the model bench's own fits

From ca4cfbb the `loop` bench runs the `model` bench's block fits (`fit_blocks`) before its init run, takes its band
table from them, and judges `model_error_pct` on them (`doc/notes/loop-model-own-fits.md`). The re-fitted
comparison prints as `model_refit_error_pct`.

| Date | Corner | Command and run folder | CPU | Result |
|---|---|---|---|---|
| 2026-12-24 17:13 | typical | `signoff sim signoff/krinor.toml loop --corner typical -j 1 --out build/work/loop-typ`, ca4cfbb, `build/work/loop-typ/spec/loop/typical` | 39.8 min user and system (model fits 5.0, init, probe and loop deck 33.5, the loop's own TDC fit, iverilog and both model runs 1.3), 39.9 min wall beside three to five other simulations | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.89, power_mw 2.949, model_error_pct 22.84 (missed), model_refit_error_pct 9.12 |
| 2026-12-25 03:22 | typical | `signoff sim signoff/krinor.toml loop --corner typical`, f5bee59 (each supply's power printed), `build/signoff/krinor.sim.loop/spec/loop/typical` | 34.9 min user and system by GNU `time` (model fits 5.0, init, probe and loop decks 27.8, the command's own count 34.8), 34.9 min wall at a load average of about 2 to 3.5 | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.86, power_mw 2.957, model_error_pct 12.37, model_refit_error_pct 5.26. By supply in mW: power_spine_mw 1.386, power_dco_mw 0.737, power_nor_mw 0.237, power_cnt_mw 0.228, power_bias_mw 0.175, power_tdc_mw 0.113, power_mux_mw 0.081, power_static_mw 0.000006 (the static prescaler stands still in NOR mode); they add up to 2.957 |
| 2026-12-25 10:21 | typical | `signoff sim signoff/krinor.toml loop --corner typical`, f19bafa (30 kHz bias filter, init run starting with the bias settled), `build/signoff/krinor.sim.loop/spec/loop/typical` | about 15 min wall to the start of the loop deck, where it was stopped; no CPU count | no figures. At the init's snapshot (280 ns) `vbn` was 0.9037 V and `vbp` 0.3128 V, their settled levels, with the bypass open. The ring read 1005.21 MHz from 240 to 280 ns at the init's first code and 992.47 MHz 32 codes on (0.398 MHz a code), and the probe read 1000.02 MHz at the chosen code |

The bench took 26.3 CPU minutes at typical in the CI of 151aec1. In the run of 3d9a3db above, the last one with
its split recorded, the fits took 1.4 of 26.0 minutes and the init, probe and loop decks 24.5. Here the fits took 5.0,
so the bench may grow by 3.6 minutes for them, and it grew by 13.5. The decks are those of CI with other `.ic`
values, the same band (18) and the same fine code (87), and took 33.5 minutes. Other simulations ran beside them on
all eight cores, and they were not timed alone, so the rest of the growth is not explained here. The DCO fit, which
this bench now runs, took 2.36 CPU minutes at typical on 166498d.

The fits' TDC offset and divider delays beside those of the run. The typical row is the run above, with the fits of
ca4cfbb, which are the same as those of 166498d for these figures. The slow and fast rows are the clean-clone CI of
bcdb20a, the fits of its `model` bench beside its `loop` run (`build/signoff/krinor/spec/BENCH/CORNER` of that CI).

| Corner | TDC offset, fit / run | ck to div (static), fit / run | ck to ps, fit / run | ck to div on the NOR counter, run |
|---|---|---|---|---|
| typical | -0.2 / -35.5 ps | 162.0 / 159.8 ps | 213.8 / 209.3 ps | 155.0 ps |
| slow (CI) | +3.5 / -48.2 ps | 227.4 / 224.3 ps | 295.0 / 293.7 ps | 218.2 ps |
| fast (CI) | +6.7 / -26.9 ps | 119.5 / 117.4 ps | 155.6 / 150.5 ps | 114.2 ps |

The run's TDC offset is the one that puts the TDC fit's line through the codes its logic read (`loop_tdc`), and its
delays are medians over its own edges (`run_divider`). The model takes the static delay for the NOR counter.

On the merged tree of dced7b2 (the keeper's disable from the `div` pin, the TDC fit driven as the counters drive
it and swept both ways, the wider tracking set with the dithered fine code), `signoff sim signoff/krinor.toml loop
--corner typical -j 1 --out build/work/l-typical` ran beside three `model` runs and one `settle` run: 40.8 CPU
minutes by the command's own count (fits 6.2, the init, probe and loop decks 31.7), `model_error_pct` 12.37 %
(met) and `model_refit_error_pct` 5.26 %. The fits beside the run:

| Corner | TDC offset, fit / run | ck to div (static), fit / run | ck to ps, fit / run | ck to div on the NOR counter, run |
|---|---|---|---|---|
| typical | -4.2 / -12.3 ps | 162.0 / 164.9 ps | 213.8 / 209.3 ps | 160.1 ps |

The gap between the fit's TDC offset and the one the loop's logic read fell from 35.3 ps (1.6 steps) to 8.1 ps
(0.36 step) with the keeper's fix and the fit's new drive. The clean-clone CI of dced7b2 has the slow and fast
corners.

On 48efff2 (the ring on `kr_ldo` with wider starving devices, the regulator's kick fixed and the TDC's flip-flops
reset before each decision), `signoff sim signoff/krinor.toml loop --corner typical --samples 0 -j 1 --out
build/work/loop-typical` ran outside CI beside three `model` runs and one `settle` run, in a copy of the tree:
35.9 CPU minutes by the command's own count, 2154 s of CPU in all (fits 6.5 minutes). Every row was met: count 0,
sign 0, NOR periods 4, narrowest pulse 49.39 %, 3.91 mW, and `model_error_pct` 19.77 % against its limit of 20 %
(`model_refit_error_pct` 3.50 %). The fits beside the run:

| Corner | TDC offset, fit / run | ck to div (static), fit / run | ck to ps, fit / run | ck to div on the NOR counter, run |
|---|---|---|---|---|
| typical | -3.0 / -7.6 ps | 163.5 / 165.7 ps | 213.3 / 210.1 ps | 160.8 ps |

The model fell behind the run's divider edges by about 3 ps a cycle, from 0 at the start to 28 ps after 11 cycles.
The DCO fit's near runs had read the ring before its regulator recovered from the ring's start; with them read
from 50 to 80 ns, the fit at typical and `model.compare` on the same run state read 17.66 %
(`doc/notes/fit-near-runs-regulator.md`). The settling run at typical beside it, `settle-typical`, held 16 NOR
cycles with no lock drop and a hold error of 13.78 ps.

On 37f7810 (the phase probe run to its end, `doc/notes/fast-benches-regulator-start.md`), `signoff sim
signoff/krinor.toml loop --corner fast --samples 0 -j 1 --out build/work/loop-fast` ran outside CI in a copy of the
tree, beside one `glitch` run: 41.0 CPU minutes by the command's own count (GNU `time` 2455 s user). Its probe
started with `div` high, as in the failed CI of 9621e0a, ran to 60 ns and read the first divider rises at 26.2,
42.2 and 58.2 ns. Every row was met: count 0, sign 0, NOR periods 4, narrowest pulse 48.86 %, 5.00 mW and
`model_error_pct` 7.09 % (`model_refit_error_pct` 4.30 %). The fits beside the run:

| Corner | TDC offset, fit / run | ck to div (static), fit / run | ck to ps, fit / run | ck to div on the NOR counter, run |
|---|---|---|---|---|
| fast | +6.5 / -10.5 ps | 122.3 / 121.9 ps | 156.9 / 151.1 ps | 118.8 ps |

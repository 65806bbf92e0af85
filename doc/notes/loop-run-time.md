# Transistor loop run time at the typical corner

The first run of the `loop` bench with every block as transistors (`signoff sim signoff/krinor.toml loop --corner typical --samples 0`, started 2026-12-22 02:04) had simulated only 772 ns after 37 minutes of CPU time and was stopped there, far past the 25 minutes that we allow one corner. The whole run needs about 1.3 µs. It ran with the bench's first settings: a 16-cycle bias settle, an 8-cycle lock count, an 8-cycle NOR window, 20 cycles held after the switch, and the phase error that the counters give when they leave reset, about 1 ns from the stand-in runs.

The cost is set by the ring and by the size of the matrix. A 20 ps maximum step (50 points a DCO cycle) is kept, because a 50 ps step moved the ring's frequency by 0.56 % (5 MHz, about 15 fine steps) in a DCO-only comparison. Every one of those points solves the whole circuit, about 1,400 devices, including the 400 ns before the ring starts, at roughly 50 ms a point with the default sparse solver.

Two changes followed at once. The deck now asks for the KLU solver, which ran a 15 ns piece of the same deck in 37 s of CPU time against 68 s. The sequence is shorter: an 8-cycle bias settle, a 4-cycle lock count and the register writes two cycles earlier, with the NOR window at its 8-cycle minimum and 20 cycles held after the switch. The next step, if that is not enough, is a smaller preset phase error: the counters leave reset about 1 ns late in the stand-in runs, and `--release-delay-ps` can place the first divider edge near a reference edge once the transistor counters' delay has been measured.

The second run, with KLU and the shorter sequence (started 02:46), reached the bias settle at 130 ns, started the ring at 258 ns and closed the loop at 354 ns. With the ring running it advanced about 20 ns of simulated time a minute of CPU, and it was stopped at 552 ns after 22.6 minutes, before lock. At that rate the whole run needs about an hour at typical on this shared machine, past both our 25 minutes and the bench's 60-minute limit. The transistor loop therefore has no figures yet. Past 30 minutes a corner the specification lets two runs stand in: a settling run with a behavioural ring and dividers fitted to their benches, and ten reference cycles on transistors started in lock.

The third run (03:14) kept the 20 ps step and added the phase probe (doc/notes/loop-start-phase.md); it was stopped after 36 minutes, still acquiring. From then on every run of the loop command, the DCO preset runs included, takes its largest step from `MAX_STEP` in `krinor/loop.py`, now 40 ps (25 points a DCO cycle). The ring then runs a few tenths of a percent away from its 10 ps frequency, but the preset is found at the same step, so the loop starts as near lock as before, and a constant offset of that size is what the loop corrects anyway. The step halves the points of the whole run. The run still takes about an hour at typical on a loaded machine, most of it after the hand-over to the ring, where the spine buffer, both prescalers and the counters all switch at the ring's rate. For that reason the whole loop is run at the typical corner only, and the loop rows at slow and fast stay pending until the specification's two shorter runs exist.

The two runs now stand in at every corner, typical included (benches `settle` and `loop`), and the whole transistor loop from reset is kept as `make loop` outside CI. `doc/notes/loop-dco-fit.md` found that the 40 ps step, not the load, moved the ring by about 12 fine codes, so the fits now take the ring near 1 GHz at a 10 ps step.

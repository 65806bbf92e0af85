# CI past its limit: wall-time limits on a full machine

## Seen

The CI of 26e0d64 did not end within its 120 minutes. Its sign-off of `signoff/krinor.toml` met 21 of 33 spec items in 6457 s. The `loop` bench at typical and at one more corner had not ended after signoff's 75 minutes. The `model` bench at typical and at one more corner exited 1 with `supply_step_held_mv` not measured, so none of its rows had a value there. The CI's log gives only these verdicts, not the benches' own logs.

## Cause

The model bench bounded each of its fits, noise decks and model runs by wall time, for example 2 minutes for the ring's pushing fit, which takes about 1 CPU minute alone (0.93 to 1.03 in the CI of 3431983). From 8d7bc23 on, `.ci/run` gave the main sign-off nine jobs and started the drawn counter's sign-off (three jobs) and the regulator's bench (three runs) beside it, so fifteen runs shared eight cores for the first half hour. On such a machine a one-minute fit can pass a 2-minute wall limit. The bench then counts the figure as not measured and exits 1, and signoff voids all of that corner's model rows.

The same load stretched the longest bench. The `loop` run takes 38 to 49 CPU minutes a corner and starts only after the deck benches, about half an hour in. In the CI of e2c7e1b here, with fourteen runs on eight cores at the start, it took 56 minutes of wall time at typical and 60 at fast. On the CI's machine it passed 75.

## Fix

- Every simulation that the benches start is bounded by the CPU time of its process tree (`krinor/runner.py`), never by the clock, at about three times what it takes. A deck still ends on its own stop time or cycle count, and signoff's bench minutes still stop a command that hangs.
- The `model`, `loop` and `settle` benches of a corner share their block fits (`krinor.fit.shared`, in `build/fits`). The first bench to ask runs a fit while the others wait for it, so each fit runs once a corner in place of two or three times.
- The `loop` bench runs its DCO fit four decks at once and its divider and TDC fits beside its init run, which needs only the band table.
- `.ci/run` starts the drawn counter's sign-off and the regulator's bench when the main sign-off reaches its planted faults, which leave most cores idle.
- signoff starts the runs in the order of the rows in `signoff/krinor.limits.toml`, so the settling, loop and model runs, the longest, come after every block deck. With one job a core the loop runs started 40 minutes in, and with two they still waited behind the nine `dco` runs, which hold half a core each for about 30 minutes (`runs/ci-cpu.md`). `.ci/run` now gives the main sign-off three jobs a core, so the loop runs start about ten minutes in and share the cores with the block decks, and `patience = 3` in `signoff/krinor.toml` triples every bench's wall-time limit to match.
- The `model` bench's limit in `signoff/krinor.toml` is 45 minutes, against 30, because a corner whose fits it runs itself takes about 15 CPU minutes.
- The `glitch` bench finds its band in three runs in place of six and ends its main run at 360 ns, and the `fallback` bench bisects between 750 MHz and its ceiling in place of walking up (`outmux-glitch-bench-time.md`, `fallback-bench-time.md`). A shorter `dco` sweep moved the band table by up to 0.2 % and was not kept (`dco-bench-time.md`).

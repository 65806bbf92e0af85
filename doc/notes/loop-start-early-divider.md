# Transistor run refused its own phase plan at slow

## Seen

In the clean-clone CI run of 2026-12-23 (commit f9deb91) the `loop` bench at slow stopped after its phase probe with "the probe's first divider edge at 7.980 ns comes too early for reference edge 2". With the final fine DAC the slow ring starts faster, and its first divider edge came 10 ns earlier than in the session runs on the earlier DAC, where the reference was delayed by +6.5 ns.

## Cause

The plan only moves the reference source. It puts reference edge 2, the load edge, the wanted error ahead of the probe's first divider edge. For an edge at 7.98 ns that needs reference edge 2 at 7.73 ns, so the source would have to start before time zero, and the plan refused.

## Fix

In lock the divider period is one reference period, so any later divider edge of the probe serves as well. The plan now takes the first divider edge that the reference can reach, trying up to two divider periods later (period from the probe's ring frequency at the loaded codes). A divider edge may then come with the reference edge before the load, so `loop_measure` counts the run's cycles from the load edge on. Both are covered by `tests/test_loop.py` (the 7.98 ns case with its known delay). A `loop` run at slow with the fix (`build/coord/loop-slow`, 2026-12-23 03:42, outside CI) delayed the reference by 5.52 ns, started 245.6 ps late and met every row but the model comparison; `runs/loop-cpu.md` records it and the failed CI run.

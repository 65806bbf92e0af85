# CI past its limit: the faults ran on two jobs each

## Seen

The clean-clone `.ci/run` of e2c7e1b passed whole but took 127.5 minutes of wall time, past CI's limit of 120. The CI of 3431983, with the same circuits and benches, had taken 108.8. The second run's CPU time was 668 minutes against 571 for the same work, so the machine itself ran about 17 % slower. Every spec item was done 96 minutes in, and the three planted faults then took another 30 minutes (`runs/ci-cpu.md`).

## Cause

signoff runs each fault as a run of its own with a third of the jobs, which on eight cores is `-j 2` (its `run.log.cmd` in each fault folder). The TDC fault reruns the `model` bench at three corners, 12 to 19 minutes each, so it ran typical and slow together and then fast alone. About 11 minutes of the 30 went on that last run while the rest of the machine stood idle.

## Fix

`.ci/run` gives the main sign-off at least nine jobs, so each fault gets three and the TDC fault's three corners run at once. A start of `signoff run --only faults` with `-j 9` and with `-j 12`, stopped after 25 s, wrote `-j 3` and `-j 4` into the faults' command lines. No bench, row or fault changed. The CI of 26e0d64 that followed passed its limit for other reasons (`ci-wall-time-limits.md`), after which the drawn counter's sign-off and the `ldo` bench run beside the faults and no longer beside the spec items, and the main sign-off runs three jobs a core, so each fault gets eight.

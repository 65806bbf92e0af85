# Pushing fit at slow: the regulator still settling when the step comes

## Seen

The `model` run at slow (`runs/ldo.md`) locked and met the lock, bandwidth, peaking, flag-drop and holdover rows, but printed no `supply_step_held_mv`: the pushing fit refused the response, whose second half after the step moved by 101 % of the step's change. In its deck the unstepped ring's `vdd_ring` fell from 1051.75 mV at 30 ns to 1050.38 mV at 58 ns, and after the 10 mV step at 60 ns the stepped ring's frequency fell from 993.6 to 992.4 MHz by 96 ns, towards the held ring's 992.0 MHz. The held ring sat 0.6 mV lower than the unstepped one, so the regulator's output falls as `vdd_dco` rises at slow, as the AC deck's phase of 180 degrees at 1 kHz said.

## Cause

At slow the regulator recovers from the ring's start with a tail of some tens of ns, slower than at fast, where it was done by about 25 ns. The windows before and after the step (40 to 60 ns and 62 to 96 ns) both lie inside that tail, so neither reads a settled frequency.

## Fix

Not made yet. The step must come after the tail, about 150 ns after the ring's start at slow, or the fit must take the tail out, for example by fitting both rings' tracks to the same decay and the stepped one to a step on top. The deck would then take about twice its present 1 CPU minute.

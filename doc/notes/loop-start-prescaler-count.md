# Transistor run counts a prescaler period from the operating point

## Seen

The signoff run of the `loop` bench at slow (2026-12-23 00:36, `build/signoff/loop-slow`, schematic) printed `count_errors = 1`, which misses the `loop_count` row. The divider held 16 ck periods in every period and the NOR counter 4 in every period. The one miscount was the static prescaler's first period, from 1.03 ns, three ck periods long.

## Cause

The static prescaler runs from the operating point, where its state is whatever the solver settled on, and the run measured every prescaler period from time zero. Its first period ends 17 ns before the load edge and long before the counters use it, so it says nothing about the loop.

## Fix

`loop_measure` now counts prescaler periods from the load edge, as it already did for the divider. Measured again on the same waveforms, the slow run reads `count_errors = 0` and typical is unchanged at 0. A test in `tests/test_loop.py` puts a short period before the load (not counted) and one after it (counted).

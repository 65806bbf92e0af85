# Lock flag raised on the acquisition overshoot

## Seen

The whole transistor loop at typical (the `loop` bench run once with its time limit raised, schematic, N = 16, LOCK_CODE 1) raised the lock flag at 818 ns, after four cycles inside the window on the way through the acquisition overshoot. The flag then fell for five cycles (898 to 978 ns), which the specification's settling row does not allow.

## Cause

The old detector raised the flag after a short run of cycles within 3 steps and dropped it after 4 cycles outside the same window. A passing overshoot gave a short good run, and the same window then dropped the flag again.

## Fix

The flag now rises only after the gain trim, in QUALIFY, after LOCK_CODE consecutive cycles within 3 steps (32 at reset), and falls only after 4 consecutive cycles beyond 10 steps. Errors between the two limits leave it alone. The `logic` bench's `phase_step_8` case holds lock through a step of 8 TDC steps at every parameter set. The `settle` run is the check on the behavioural ring.

# Band step at the rail came too late under drift

## Seen

The first `logic` bench run (`python3 -m krinor.logic bench`, model, typical parameter set, 2026-12-22) lost lock in the `drift_lock` case. With the ring drifting at 500 ppm/us in NOR mode, the integral reached its clamp at fine 127 with the error already at -16 steps, and the band step came 32 cycles later with the loop unlocked. The 64-cycle rule then sent the output to bypass and restarted band search.

## Cause

The band step waited for the integral to sit on the rail itself. With a steady drift the tracking loop runs a few steps of phase error, so the fine code that holds lock is the integral less alpha times that error, and it passes 127 before the integral does. From then on the fine code is clamped and every cycle adds phase error, so the 32 cycles of the rule were spent outside the lock window.

## Fix

The rail now covers the 8 codes next to each end (integral at 120 or above, or below 8). The band steps after 32 cycles there while the fine code still has range to follow the drift. Because the measured band step is far larger than 16 codes at every corner, the shifted integral lands well clear of the other rail zone, so the band does not hunt. The case passes at all three parameter sets.

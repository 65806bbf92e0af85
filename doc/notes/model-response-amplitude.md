# Model bandwidth read through the TDC's dead band

## Seen

The first bandwidth runs of the model modulated the reference phase by 3 TDC steps at every tone. At N = 12 the closed-loop transfer read -0.5 dB with 8 to 10 degrees of lag from 0.1 to 0.5 MHz, and the type II loop fitted to it had almost no integral path (K rho about 1e-5 against the design's 1.5e-3). Its peaking read 0 dB. This was the model with the figures typed into `tests/cases/model/typical.json` and kr_ctrl as it stood at 19:05 (scratch runs in `build/work/model/dev`).

## Cause

The TDC reads zero for any phase error within half a step of its centre. At low tone frequencies the loop follows the reference closely, so the error stays inside that dead band for most of each period and the integral sees almost nothing. A 3-step tone is too small against one step for the loop to behave as its linear model.

## Fix

The bench now modulates by 8 TDC steps below 1 MHz and 5 steps above, where the phase error grows towards the size of the modulation and has to stay inside the lock detector's 10 steps. Each tone settles for 10 us and is measured over at least 16 us of whole periods. With that, the same case read 1.86 MHz and 0.53 dB at N = 12, and the fitted K alpha and K rho (0.126, 0.00145) came within 5% of the filter's design values. The measured points still scatter by about 0.3 dB about the fitted curve, which is the quantization of the real loop. `peaking_db` is the largest measured point, so it reads a little high rather than low.

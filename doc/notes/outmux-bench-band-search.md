# Band search in the glitch bench failed at the slow corner

## Seen

The glitch bench picks the band nearest 1.0 GHz by bisection over short runs. At the slow corner the first run (band 31) did not reach the ninth rise of `ck` within 12 ns, the measure failed, and signoff voided the run.

## Cause

Band 31 runs below 700 MHz at the slow corner, and every run was timed over rises 3 to 9.

## Fix

Each run lasts 14 ns and is first timed over rises 2 to 4, which come in time down to about 300 MHz. Only a ring above 0.8 GHz is timed again over rises 3 to 9, so no measure can fail. With the present `kr_dco` the slow corner picks band 7 (1019 MHz), typical band 18 (1005 MHz) and fast band 36 (992 MHz).

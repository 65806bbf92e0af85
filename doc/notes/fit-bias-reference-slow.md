# DCO fit at slow: the bias settling is read against a ring that is still drifting

## Seen

With the regulator's reference kick fixed and the bias deck run to 2 us (`runs/ldo.md`, ed204c5, schematic), the DCO fit read `bias_settle_us` 1.15 us at typical but 17.9 us at slow, extrapolated with a time constant of 9.3 us. At slow the ring in the bias deck sits 1626 ppm under the drift deck's ring at 0.9 us and 1419 ppm under at 1.93 us. Its own frequency holds 978.07 MHz within 0.02 MHz from 1.0 to 1.9 us, while the drift deck's ring falls from 979.75 to 979.63 MHz between 0.3 and 0.9 us and its fit runs into the top of its grid (20 us).

## Cause

The drift deck starts from an operating point with the bias and the regulator on and the ring off. Copies of both decks that save the bias nodes show `vdd_ring` and the reference within 0.05 mV of each other, and `vbn` within 0.1 mV. `vbp`, though, sits 5.7 mV higher in the bias deck, and in the drift deck it rises by about 1 mV per us once the ring runs. At 125 C the leakage on the `vbp` filter of `kr_bias` is not the same with the ring off as with it running, and the drift deck's filter starts from the ring-off state and settles towards the running one with its own slow time constant. The bias deck gets the running state through the bypass, so at slow it is the reference, not the bias deck, that is still moving. At typical the same gap is 0.84 mV of `vbp` and about 200 ppm.

## Fix

Not made. The regulator is not involved. The fit needs a settled reference for the ring, for example a drift deck long enough for the `vbp` filter to settle, or one whose filter starts from the running ring's leakage, and `kr_bias`'s filter leakage at slow needs its own look. Until then `bias_settle_us` at slow does not measure the bias settling.

## At typical, with the wider starving devices

With the `kr_dco` of b74e37a (wider starving devices), the `model` bench at typical stopped in the DCO fit with "the ring's frequency does not approach its settled-bias value". The bias deck's ring held -210 to -280 ppm from the drift deck's ring from 1.0 to 2.0 us, within a scatter of about 25 ppm, so the exponential fitted from 1.3 us had no falling slope. The same gap as above, now larger than half a fine step (206 ppm), left nothing to extrapolate. The fit now records `bias_offset_at_wait_ppm`, the bias deck's ring against the drift deck's at the end of the 1.536 us wait, every time, and where the tail gives no settling time it records `bias_settle_us` as unread with the reason instead of stopping the bench (`tests/test_fit.py`). No row or datasheet figure reads either.

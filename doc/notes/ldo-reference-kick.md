# Regulator: the ring settles for microseconds after the bias enable

## Seen

In the `model` run at fast with the level taken from `vdd_bias` (`runs/ldo.md`), the DCO fit's deck that enables the bias, the regulator and the ring together read the ring 0.33 % under its settled-bias frequency at 0.3 us and still 0.28 % under at 0.54 us, approaching with a time constant of 1.7 us. The fit extrapolated a bias settling of 4.9 us, where the regulator that followed `vbn` gave 1.06 us at fast. The model's ring takes its start from the deck whose bias is on from the start, so the model's lock times do not contain this tail.

## Cause

The follower `XMFR` is biased from `vbn` through `bt`, so it is off while the regulator is disabled and switches on at `bias_en`. Its source then rises by about 0.7 V and couples charge through its gate capacitance into the 10 pF reference filter, which recovers with its own 23 us. A scratch transient of the enable at typical (the regulator with `kr_bias` and a 2.5 kOhm load, `runs/ldo.md`) read the reference 1.58 mV lower at 0.5 us than before the enable and still 1.44 mV lower at 3 us, and `vdd_ring` 1.5 mV under its settled level. At the ring's 1.6 MHz per mV that is the 0.3 % the fit saw.

## Fix

Not made yet. A try with resistor loads on both followers, so that `XMFR` stays on while the regulator is disabled, cut the rejection at slow to 29 dB at 1 kHz (from 37.5 dB) in the scratch AC deck, so it was not kept. Other ways are a follower current that does not depend on `bias_en`, a smaller follower against a larger filter capacitor, or a bypass of the filter resistor during the bias wait as `kr_bias` has. The fix must be checked with the DCO fit's bias deck at every corner, where the settling must come back to about 1 us.

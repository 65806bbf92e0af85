# Regulator: the ring settles for microseconds after the bias enable

## Seen

In the `model` run at fast with the level taken from `vdd_bias` (`runs/ldo.md`), the DCO fit's deck that enables the bias, the regulator and the ring together read the ring 0.33 % under its settled-bias frequency at 0.3 us and still 0.28 % under at 0.54 us, approaching with a time constant of 1.7 us. The fit extrapolated a bias settling of 4.9 us, where the regulator that followed `vbn` gave 1.06 us at fast. The model's ring takes its start from the deck whose bias is on from the start, so the model's lock times do not contain this tail.

## Cause

The follower `XMFR` is biased from `vbn` through `bt`, so it is off while the regulator is disabled and switches on at `bias_en`. While it is off its source floats up to 0.95 to 1.04 V, and when its sink turns on the source falls to 0.68 to 0.76 V and pulls about 15 fC out of its gate, which was the 10 pF reference filter. The filter recovers with its own 23 us. A scratch transient of the enable (the regulator with `kr_bias` and a 2.5 kOhm load, `kick.py` in `runs/ldo.md`) read `vdd_ring` 1.51, 1.33 and 1.72 mV under its operating point at 1 us at typical, slow and fast, and still 1.40, 1.24 and 1.56 mV under at 3 us. At the ring's 1.6 MHz per mV that is the 0.3 % the fit saw. The `ldo` bench did not see it, because it judged the start against the level over the last 200 ns before its tones, which sat on the same tail.

## Fix

The follower's gate now starts on the divider tap and not on the filter. A one-shot on `vdd_bias` holds it there while the regulator is disabled and for 0.55 to 0.75 us after `en` rises, and for that pulse a small switch also cuts the filter off from its resistor, so the filter keeps the level the divider gave it. The 15 fC then come from the tap, which follows the follower's turn-on with a time constant of about 0.1 us (0.33 MOhm against the gate). When the pulse ends a 5.2 um switch puts the gate on the filter, and a dummy of the same size on the filter, driven the other way, returns the channel charge that the switch takes. The switches and their logic sit on `vdd_bias`. With their wells and logic on `vdd_dco` instead they cost 1.1 to 2.4 dB of rejection at 1 kHz at slow in the scratch deck.

Two things were tried on the way. With the gate on the tap but the filter still joined to it through its resistor, the tap's dip during the pulse drew a seventh of the 15 fC out of the filter, and `vdd_ring` ended 0.2 mV low. A 0.15 um switch in place of the 5.2 um one settled well, but its on-resistance of some tens of kOhm added about 35 nV per root hertz to the output at 1 MHz at typical.

What remains is leakage. The follower's gate current and the switches' junctions flow through the filter resistor in one state and not in the other, so the filter ends a little off the level it will settle to. The resistor was halved to 1 MOhm and the capacitor grown to 17.3 pF, which keeps the corner near 6 kHz and halves that offset.

| Figure (schematic) | typical | slow | fast |
|---|---|---|---|
| `vdd_ring` less its operating point at 1 us, scratch transient, before | -1.51 mV | -1.33 mV | -1.72 mV |
| the same, after | +0.04 mV | -0.05 mV | +0.07 mV |
| `start_tail_mv`, `ldo` bench with the ring, after | +0.036 mV | -0.046 mV | +0.079 mV |
| `bias_settle_us`, DCO fit's bias deck to 2 us, after | 1.15 us | 17.9 us, not the regulator's (`fit-bias-reference-slow.md`) | 0.65 us |

The fit's tolerance is half a fine step (0.19 to 0.25 MHz). Read against the bias deck's own ring over its last 0.3 us instead of the drift deck's, the ring stays within half a fine step from 0.91 / 0.78 / 0.65 us at typical / slow / fast (read by hand from the fit's waveforms, `runs/ldo.md`). At typical and slow the ring still sits 150 to 1400 ppm from the drift deck's ring at 2 us, but there `vdd_ring` and the reference agree within 0.05 mV and the gap is `vbp`'s.

The `ldo` bench now judges the start against the operating point with the regulator on, which holds the filter settled, and prints the remaining offset as `start_tail_mv`. Before the fix it read -1.51 mV at typical and failed its start (`runs/ldo.md`). Its `startup_ns` now reads 550 to 730 ns, set by the end of the pulse: when the gate moves to the filter `vdd_ring` dips by up to 2.5 mV for about 10 ns, well before the sequencer's bias wait ends at 1.536 us. Just before that `vdd_ring` is still 0.4 to 0.8 mV low and rising with the tap's 0.1 us recovery, and the switch-over takes it to its level at once. A PRESET start whose wait is shorter than the pulse sees that step during acquisition, on a supply that is still moving by about a millivolt every 0.1 us. The output noise from 10 kHz to 31.25 MHz rose by about 4 % (66.8 to 69.8 uV at typical in the bench), the noise of the 5.2 um switch.

# Regulator: a capacitive feedback divider settled for microseconds after enable

## Seen

The first form with the level taken from `vdd_bias` compared a filtered divider of `vdd_bias` (0.585 of it) with a divider of `vdd_ring` (0.65 of it, 0.70 and 1.30 MOhm of `rhigh`), each resistor with a MIM capacitor across it in the same ratio so that the divider's own noise was filtered above 17 kHz. In the scratch AC decks it rejected 36 to 55 dB at 1 kHz. The `model` bench at fast (`runs/ldo.md`) stopped in the DCO fit with "too few windows to extrapolate the bias settling": the ring enabled together with the bias and the regulator settled within 0.2 us to a frequency 0.99 % (9.8 MHz) above the ring whose bias and regulator had been on from the start, and stayed there to the deck's end at 0.54 us.

## Cause

A compensated divider holds its ratio only as well as the capacitors match the resistors. The input device's gate (40 um by 2 um) and the MIM capacitors' edges add to the lower capacitor, so right after enable `fb` sits low and the loop sets `vdd_ring` high, here by about 6 mV at the ring's 1.6 MHz per mV. That error decays with the divider's own time constant, 0.46 MOhm times 20 pF, about 9 us, which no bias wait covers. The deck did not save `vdd_ring`, so the 6 mV is inferred from the frequency, and the run folder was not kept. Any such divider has the same trade: a corner low enough to keep its noise off the ring is a time constant far longer than the sequencer's wait.

## Fix

There is no divider on `vdd_ring` now. The reference divider sets 0.904 of `vdd_bias` (1.03 to 1.14 V), is filtered on its own and stays on while the regulator is off, and matched NMOS followers (`XMFR`, `XMFF`) take the reference and `vdd_ring` down by the same gate-source voltage to the pair's common mode, 0.70 to 0.78 V. The level then follows the ratio of `XRR1` and `XRR2` and the followers' offset, about 12 mV, at every corner.

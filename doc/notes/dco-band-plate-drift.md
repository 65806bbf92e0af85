# DCO frequency creeping up for microseconds after enable

## Seen

With the bias and the ring enabled together at fixed codes, the bias drives settle within 0.1 % in 32 to 64 ns, yet the ring's frequency keeps rising for over 2 us: by 616 ppm from 128 ns to 2 us at typical (band 18), 1394 ppm at slow (band 7) and 210 ppm at fast (band 36), still at 149, 287 and 51 ppm/us at the end of the run. The figures are from `benches/dco_drift.sp` on the schematic with the unfiltered bias of that time, run to 2.1 us (2026-12-22, `runs/ring-drift.md`). At typical the window means of `vbn` and VDD minus `vbp` stay within 10 ppm from 64 ns on, so the bias is not the cause.

## Cause

The bottom plate of every band capacitor whose switch is off floats. The plate follows its ring node through the MIM capacitor, so it swings about 1 V peak to peak around the level it had when the ring started (near 0 V). On each negative half cycle the off switch conducts from its source side (its gate is at 0 V and the plate goes below ground) and the plate's junction is near forward bias, so charge is pumped onto the plate and its mean level rises. As the plate rises the pumping current falls exponentially, so the level settles slowly, over microseconds. A higher plate reverse-biases the switch's drain junction further, which lowers the off-state load on the ring node, so the frequency rises.

A run of the same deck to 0.6 us with the bottom plates of node n1 saved (typical, band 18, off bits 0, 2, 3 and 5) supports this: the mean of each off plate rose from 0.08 V at 256 ns to 0.20 V at 400 ns and 0.30 V at 580 ns, and its lowest point rose from -0.27 V to -0.21 V, while the plates of the bits that are on stayed at 0 V. That run already had the filtered `kr_bias` (200 kOhm and 2 pF on each output), so the ring only began to oscillate when `vbn` passed about 0.3 V, near 200 ns, and its swing was still growing, which also moves the plates. The runs with the earlier, unfiltered bias, in which the bias was flat to 10 ppm, are the cleaner evidence that the drift lies in the ring.

Each band change starts the process again on every bit that turns off, so after band search the final band's off plates start from wherever the search left them.

## Fix

While bits 3 to 5 are off, a weak PMOS (0.15 um by 1 um, gate on the band bit, source at VDD) holds each of their bottom plates near VDD. The plate still follows its ring node through the MIM capacitor, but its mean is now set by a real conductance, so it settles within a few tens of nanoseconds (bit 5's plate mean rises with a time constant of about 17 ns after the bit turns off at typical, which puts the PMOS near 110 kOhm), and the switch's junction stays reverse-biased over the whole swing. The top of the swing reaches about VDD + 0.4 V and forward-biases the PMOS drain a little, which only pulls the mean to about 1.09 V at typical (bit 5, read from `v(xdco.bb1_5)`).

Bits 0 to 2 have no pull-up. Their plates are small (4.35 to 17.4 fF), and a PMOS long enough to stay far above their reactance at 1 GHz has more gate capacitance than the plate itself. A first attempt with such devices failed on the band table (`dco-plate-pullup-gate.md`). Their switches hold 7 of the 63 junction units, so the creep they leave is a small share of the old one.

Each pulled-up bit has a lower off-state load than before, because its switch junction sits at about 1 V of reverse bias instead of near 0 V. The band table therefore moved up by up to 1.4% where bits 3 to 5 are off, and the step at each code where bit 3 turns on grew. The band for 1 GHz moved from 18 to 19 at typical and from 7 to 8 at slow, and the slow corner's smallest overlap fell from 17.41% to 10.95% (band 39), against the specification's 10%. From the typical table we estimate that shrinking the MIM of bits 3 to 5 by about 1.4% would give the margin back. It has not been tried.

Figures from `benches/dco_drift.sp` (enable at 1 ns, band flipped in every bit at 1.201 us and back at 1.401 us, fine 64) and the `dco` bench, on the schematic, 2026-12-22/23. The tolerance is one fine step at each corner, taken from the `dco` bench run of the same circuits. Run folders are under `build/work/dco/`, and `runs/ring-drift.md` has the commands. The runs have the fine DAC of that time (0.2 um units), not the 0.215 um units that `spice/kr_dco.spice` has had since 01:11.

| Corner, band | Ring within one fine step of settled, after enable | After the band flips | After it flips back | Back against before | Drift left, 0.6 to 1.2 us |
|---|---|---|---|---|---|
| typical, 18 | 240 ns | 16 ns | 44 ns | -79 ppm | +111 ppm/us |
| slow, 7 | 204 ns | 4 ns | 80 ns | -61 ppm | -61 ppm/us |
| fast, 36 | 196 ns | 28 ns | 12 ns | -19 ppm | +134 ppm/us |

The ring is within one fine step within about 0.25 us of enable at the three corners, and within one fine step at most 80 ns after a band change. The drift that remains is under half a fine step a microsecond. At typical and fast, where bits 0 and 2 (typical) or 0 and 1 (fast) float, it rises as before. At slow, with bits 0 to 2 on, it is slightly negative and is likely the tail of the bias filter.

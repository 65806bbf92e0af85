# DCO frequency creeping up for microseconds after enable

## Seen

With the bias and the ring enabled together at fixed codes, the bias drives settle within 0.1 % in 32 to 64 ns, yet the ring's frequency keeps rising for over 2 us: by 616 ppm from 128 ns to 2 us at typical (band 18), 1394 ppm at slow (band 7) and 210 ppm at fast (band 36), still at 149, 287 and 51 ppm/us at the end of the run. The figures are from `benches/dco_drift.sp` on the schematic with the unfiltered bias of that time, run to 2.1 us (2026-12-22, `runs/ring-drift.md`). At typical the window means of `vbn` and VDD minus `vbp` stay within 10 ppm from 64 ns on, so the bias is not the cause.

## Cause

The bottom plate of every band capacitor whose switch is off floats. The plate follows its ring node through the MIM capacitor, so it swings about 1 V peak to peak around the level it had when the ring started (near 0 V). On each negative half cycle the off switch conducts from its source side (its gate is at 0 V and the plate goes below ground) and the plate's junction is near forward bias, so charge is pumped onto the plate and its mean level rises. As the plate rises the pumping current falls exponentially, so the level settles slowly, over microseconds. A higher plate reverse-biases the switch's drain junction further, which lowers the off-state load on the ring node, so the frequency rises.

A run of the same deck to 0.6 us with the bottom plates of node n1 saved (typical, band 18, off bits 0, 2, 3 and 5) supports this: the mean of each off plate rose from 0.08 V at 256 ns to 0.20 V at 400 ns and 0.30 V at 580 ns, and its lowest point rose from -0.27 V to -0.21 V, while the plates of the bits that are on stayed at 0 V. That run already had the filtered `kr_bias` (200 kOhm and 2 pF on each output), so the ring only began to oscillate when `vbn` passed about 0.3 V, near 200 ns, and its swing was still growing, which also moves the plates. The runs with the earlier, unfiltered bias, in which the bias was flat to 10 ppm, are the cleaner evidence that the drift lies in the ring.

Each band change starts the process again on every bit that turns off, so after band search the final band's off plates start from wherever the search left them.

## Fix

While bits 3 to 5 are off, a weak PMOS ties each of their bottom plates to its own ring node, with its gate on the band bit. The tie conducts while the node is high, so the plate's level is set by a real conductance within a few nanoseconds, and the plate then follows the node through the MIM capacitor, inside the node's own swing. At typical in band 18 the plate of bit 5 on n1 swings from 0.105 to 1.160 V with a mean of 0.632 V (`v(xdco.bb1_5)` in the drift run below), so the switch's junction stays reverse-biased over the whole swing. The ties are weighted with their bits (0.15, 0.3 and 0.6 um wide) and 0.5 um long (`dco-plate-tie-carry.md`).

The first form of this fix pulled the plates to VDD through a PMOS of 0.15 by 1 um. It settled the plates as well, but the top of each plate's swing rode about 0.4 V above VDD and put 1.6 V across the off switch (`dco-band-switch-stress.md`). A pulled-up plate also had less junction load than a tied one, so the band table now lies 0.6 to 7.4 % lower where any of bits 3 to 5 is off, most at band 0, and about 0.3 % lower where all three are on (`runs/dco-plate-tie.md`).

Bits 0 to 2 have no tie. Their plates are small (4.35 to 17.4 fF), and a PMOS long enough to stay far above their reactance at 1 GHz has more gate capacitance than the plate itself. A first attempt with such devices failed on the band table (`dco-plate-pullup-gate.md`). Their switches hold 7 of the 63 junction units, so the creep they leave is a small share of the old one.

The drift deck (`benches/dco_drift.sp`, enable at 1 ns, band flipped in every bit at 1.201 us and back at 1.401 us, fine 64) was run on the ties at typical, band 18, at commit f78d029 (`runs/dco-plate-tie.md`). The tolerance is one fine step near 1 GHz from the `dco` bench of the same commit, 0.4195 MHz. The first pull-up row is the same deck and tolerance on the pull-ups in a copy of the same tree. The other pull-up rows are the runs of 2026-12-22/23 on the circuits of that time (`runs/ring-drift.md`), with a tolerance of 0.3607 MHz. With that tolerance the tie run reads 236 ns after enable and the same figures otherwise.

| Circuit, corner, band | Ring within one fine step of settled, after enable | After the band flips | After it flips back | Back against before | Drift left, 0.6 to 1.2 us |
|---|---|---|---|---|---|
| ties, typical, 18 | 232 ns | 4 ns | 8 ns | -83 ppm | +91 ppm/us |
| pull-ups, typical, 18, the same tree | 232 ns | 12 ns | 48 ns | -84 ppm | +83 ppm/us |
| pull-ups, typical, 18, fine DAC of 0.2 um units | 240 ns | 16 ns | 44 ns | -79 ppm | +111 ppm/us |
| pull-ups, typical, 18, fine DAC of 01:11 (0.215 um units) | 236 ns | 12 ns | 44 ns | -84 ppm | +89 ppm/us |
| pull-ups, slow, 7, fine DAC of 0.2 um units | 204 ns | 4 ns | 80 ns | -61 ppm | -61 ppm/us |
| pull-ups, fast, 36, fine DAC of 0.2 um units | 196 ns | 28 ns | 12 ns | -19 ppm | +134 ppm/us |

With the ties the ring settles after enable as it did with the pull-ups, and its drift rate differs by less than the 20 ppm/us that single windows scatter by. It settles faster after a band change, likely because the shorter ties set a plate that has just turned off within a few cycles. The drift that remains is under a quarter of a fine step a microsecond at typical. It comes from bits 0 to 2, which have no tie, and at slow, where those bits are on, from the tail of the bias filter. The ties were not run in the drift deck at slow or fast.

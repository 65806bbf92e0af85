# DCO frequency creeping up for microseconds after enable

## Seen

With the bias and the ring enabled together at fixed codes, the bias drives settle within 0.1 % in 32 to 64 ns, yet the ring's frequency keeps rising for over 2 us: by 616 ppm from 128 ns to 2 us at typical (band 18), 1394 ppm at slow (band 7) and 210 ppm at fast (band 36), still at 149, 287 and 51 ppm/us at the end of the run. The figures are from `benches/dco_drift.sp` on the schematic with the unfiltered bias of that time, run to 2.1 us (2026-12-22, `runs/ring-drift.md`). At typical the window means of `vbn` and VDD minus `vbp` stay within 10 ppm from 64 ns on, so the bias is not the cause.

## Cause

The bottom plate of every band capacitor whose switch is off floats. The plate follows its ring node through the MIM capacitor, so it swings about 1 V peak to peak around the level it had when the ring started (near 0 V). On each negative half cycle the off switch conducts from its source side (its gate is at 0 V and the plate goes below ground) and the plate's junction is near forward bias, so charge is pumped onto the plate and its mean level rises. As the plate rises the pumping current falls exponentially, so the level settles slowly, over microseconds. A higher plate reverse-biases the switch's drain junction further, which lowers the off-state load on the ring node, so the frequency rises.

A run of the same deck to 0.6 us with the bottom plates of node n1 saved (typical, band 18, off bits 0, 2, 3 and 5) supports this: the mean of each off plate rose from 0.08 V at 256 ns to 0.20 V at 400 ns and 0.30 V at 580 ns, and its lowest point rose from -0.27 V to -0.21 V, while the plates of the bits that are on stayed at 0 V. That run already had the filtered `kr_bias` (200 kOhm and 2 pF on each output), so the ring only began to oscillate when `vbn` passed about 0.3 V, near 200 ns, and its swing was still growing, which also moves the plates. The runs with the earlier, unfiltered bias, in which the bias was flat to 10 ppm, are the cleaner evidence that the drift lies in the ring.

Each band change starts the process again on every bit that turns off, so after band search the final band's off plates start from wherever the search left them.

## Proposed fix

Give each off bottom plate a defined level, so that it settles with a short time constant and the switch junction stays reverse-biased over the whole swing. A weak PMOS from the plate to VDD with its gate on the band bit (on while the bit is low and the switch is off, off while the switch is on) does this. A long, narrow device (about 0.15 um by 1 um) keeps its junction and its current small and settles the plate within a few nanoseconds. The off-state load of each bit then changes, so the band table, the overlap at slow and the drift must be measured again with the `dco` bench and `benches/dco_drift.sp`. This is a circuit change in `kr_dco`, which has not been made or simulated here.

Until it lands, the loop's behavioural ring should drift by the rates in `runs/ring-drift.md`, and the tracking set must hold the phase error while the ring moves by up to about 0.7 fine codes a microsecond at slow after the first microsecond.

# Ring regulator: the wait after power-up before EN

## Seen

Nothing in the datasheet or the register map said how soon after power-up EN may be written, and the comment on the reference in `spice/kr_ldo.spice` said that the reference is settled once `vdd_bias` has been up for about 0.1 ms. From a 10 ns ramp of every supply, `vdd_ring` was still 40, 59 and 13 mV below its level 0.1 ms after the ramp at typical, slow and fast, and 913, 782 and 602 mV below it at 20 us (`benches/ldo_powerup.sp`, schematic, `runs/ldo.md`). At the ring's 1.6 to 2 MHz per mV, an EN written that early starts the band search on a ring that then speeds up by tens to hundreds of MHz through the sequence, so the band it picks is left behind. What the sequencer then does was not simulated here, because no model run starts on an unsettled supply; calibration failing or lock coming after the lock-time row's 25 us are the risks.

## Cause

`kr_ldo` takes its level from a divider of `vdd_bias` into a 17.3 pF filter behind 1.33 MOhm, which charges from power-up. Every bench starts with that filter settled (its operating point, or an `.ic` in the `glitch` deck), so none of them met the charge. The comment's 0.1 ms is about half the time that the filter needs to bring `vdd_ring` within 1 mV of its level (153 to 220 us).

## Fix

The datasheet's start-up section and the register map's EN row state a wait of 0.3 ms from `vdd_bias` reaching its level to the EN write, and the netlist comment says the same. `vdd_ring` came within 0.3 mV of its level (about one fine step of the ring) 230, 255 and 178 us after the ramp. With EN at 0.3 ms it was within 0.12 mV when the band search started and within 0.06 mV 25 us after EN at every corner. The circuit is unchanged. No model or loop run was made with EN at 0.3 ms; the lock times of the datasheet are those of a start on settled supplies.

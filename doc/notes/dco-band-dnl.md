# Band steps uneven at the carries

## Seen

In the first full band table at typical the band step was up to 40% larger where a higher bit switched on and the lower bits off (bands 3 to 4, 7 to 8, 15 to 16 and 31 to 32) than where only bit 0 switched on. The overlap at those carries fell to 7% to 19%, against 40% to 47% elsewhere.

## Cause

The off-state load of a bit, the switch junction and the wire on its bottom plate in series with its capacitor, was not in proportion to the bit. The bit 0 switch was a single finger, with twice the drain junction for each unit that the shared-drain switches of the higher bits had, and the estimated bottom-plate wire was 0.3 fF plus 0.1 fF a unit, so bit 0 carried four times the wire a unit of bit 5.

## Fix

Every switch is built from the same two-finger unit with its drain inside (0.3 um a unit, 2 x 2^b fingers), so the junction on the bottom plate is the same for each unit on every bit. Each bit's capacitor is one `cap_cmim` whose side is solved for 2^b times the unit capacitance, edge capacitance included, and the bottom-plate wire estimate is 0.2 fF a unit.

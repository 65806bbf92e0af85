# nor bench: search stopped early at 800 MHz

## Seen

The first version of the `nor` deck printed `f_min_mhz = 800` at typical. The search log showed that 800 MHz had failed, yet `krinor.post.nor` passed every file, 800 MHz included.

## Cause

The search in the deck counts the out rises as `mean(rise) * length(rise)`. In floating point this came out as 7.99999 for exactly eight rises, so the test `nrise < 8` failed the run. The search then stopped walking down at 800 MHz.

## Fix

The deck now compares with 7.5, and likewise 0.5 for the count of misplaced rises. With that and the present walk, the typical corner passes from the 100 MHz floor up to 3675 MHz (`nor` bench, `build/signoff/nor-typical`, schematic, 2026-12-22). The figures themselves always came from the Python check, so this bug could only make the range look narrower than it was, never wider.

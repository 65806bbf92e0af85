# nor bench: search stopped early at 800 MHz

## Seen

The first `nor` run at typical printed `f_min_mhz = 800`. The search log showed that 800 MHz had failed, yet `krinor.post.nor` passed every file, 800 MHz included.

## Cause

The search in the deck counts the out rises as `mean(rise) * length(rise)`. In floating point this came out as 7.99999 for exactly eight rises, so the test `nrise < 8` failed the run. The search then stopped walking down at 800 MHz.

## Fix

The deck now compares with 7.5, and likewise 0.5 for the count of misplaced rises. The search found the whole sweep from 100 MHz to 2.5 GHz correct at typical after that. The figures themselves always came from the Python check, so this bug could only make the range look narrower than it was, never wider.

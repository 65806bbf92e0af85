# TDC mid-line offset one step early

## Seen

When ref and div reach the pins together the code should be 0 (16 ones). The tdc bench on the schematic put the zero crossing of the fitted transfer at -22 ps at typical, -24 ps at slow and -12 ps at fast, so at zero phase the typical code is +1 (17 ones).

## Cause

The dummy loads on the last offset stage (`o4`) were set from a tap-timing run and the single flip-flop's threshold, measured before the clocked keeper went in. The keeper and its enable gate moved the effective sampling instant about 20 ps later.

## Fix

Not applied yet. Taking about 20 ps out of the div side (three of the eight dummy loads on `o4`) should centre the line at typical, and the sweep must then be run again at every corner. Until then the loop model takes the offset from the bench.

# Calibration that never ends when no band's fine range reaches the target

## Seen

With the parameter sets retaken on 2026-12-23 (`tests/cases/logic/`), the `logic` bench's case `cal_fail_gain` missed at typical and slow (`build/coord/logic`, model): after 2500 reference cycles the sequencer was still in SEARCH (state 2), with no CAL_FAIL. The case scales every band's fine range to 0.4 about fine 64, so the bands no longer overlap, and with the new sets 1.0 GHz fell in the gap between two bands (at typical band 18 ends near 988 ps and band 19 starts near 1005 ps).

## Cause

Band search finds two bands that bracket the target in count, but neither band's fine range reaches it. Acquisition rails the fine code, the band steps after 32 cycles at the rail, the loop loses lock and returns to band search, and the cycle repeats. The architecture asks for the failure flag when calibration can't succeed, and the logic has no count of repeated searches, so this case is never flagged. The product's locked overlap row (at least 10 %) keeps real rings out of this case, which only a DAC or band fault would reach.

## Fix

Not made. The case was rewritten the same day to put the target on a band's fine 64 so that it tests the gain limit alone, and it passes that way. That replaced a failing case with a passing one; the original construction must come back as its own case (a listed miss until the logic counts repeated searches and raises CAL_FAIL), beside the rewritten one.

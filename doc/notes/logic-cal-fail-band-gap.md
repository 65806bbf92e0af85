# Calibration that never ends when no band's fine range reaches the target

## Seen

With the parameter sets retaken on 2026-12-23 (`tests/cases/logic/`), the `logic` bench's case `cal_fail_gain` missed at typical and slow (`build/coord/logic`, model): after 2500 reference cycles the sequencer was still in SEARCH (state 2), with no CAL_FAIL. The case scales every band's fine range to 0.4 about fine 64, so the bands no longer overlap, and with the new sets 1.0 GHz fell in the gap between two bands. From the typical set's straight-line ring, band 18 reaches 999.3 ps at fine 127 and band 19 starts at 1006.2 ps at fine 0.

## Cause

Band search finds two bands that bracket the target in count, but neither band's fine range reaches it. Acquisition rails the fine code, the band steps after 32 cycles at the rail, acquisition runs out its 1024 cycles without lock, and the sequencer returns to band search through BYPASS. The cycle repeats. The architecture asks for the failure flag when calibration can't succeed, and the logic kept no count of repeated searches, so this case was never flagged. The product's locked overlap row (at least 10 %) keeps real rings out of this case, which only a DAC or band fault would reach.

## Fix

The case was first rewritten to put the target on a band's fine 64, so that it tests the gain limit alone. That version stays as `cal_fail_gain`, and the original construction is back beside it as `cal_fail_gap`, with the bands shifted so that 1.0 GHz lies halfway across the gap between two bands at each parameter set.

`kr_seq` now counts the acquisitions that end without lock (`misses`). The count is cleared in IDLE, by a new legal DIV pair and while the lock flag is high. The third miss goes from BYPASS to FAIL instead of back to band search, so the ring is already off the spine when the DCO stops. Three attempts allow two retries of a search upset by drift or a lost edge, while one 1024-cycle acquisition holds about 30 band steps, enough for any reachable target. `doc/registers.md` describes the flag and how it is cleared. A second case, `cal_retry_clear`, fails two attempts, locks, loses lock, fails two more and then writes DIV, and checks that CAL_FAIL never rises.

Run alone on the unmended RTL (model, `build/work/logic/unmended`, 2026-12-23), `cal_fail_gap` missed at the typical and slow sets, still cycling through a fourth search after 6400 cycles with no CAL_FAIL, and passed at the fast set through the trim. After the fix, the `logic` bench passed every case (model, `signoff sim signoff/krinor.toml logic --out build/work/logic/logic`, 2026-12-23, `failures = 0`):

| Set | Gap | CAL_FAIL after | Searches | Cause |
|---|---|---|---|---|
| typical | 6.91 ps | 5377 cycles | 3 | third miss |
| slow | 19.31 ps | 5776 cycles | 3 | third miss |
| fast | 0.17 ps | 1081 cycles | 1 | trim (gain 0.4 of nominal) |

At the fast set the gap is so narrow that the phase slips slowly on the rail, acquisition settles and the trim fails before a second search. The case allows 6400 cycles and checks that the lock flag stays low and the output stays on bypass throughout. The planted fault `tests/faults/logic_band_shift_sign.patch` still applies to the mended RTL and is caught by the bench (four missed cases, run on a patched copy in `build/work/logic/fault-tree`).

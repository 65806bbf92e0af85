# Untrimmed loop gain at the trim's lower limit after the plate pull-ups

## Seen

The gain trim accepts ramp sums of 11 to 27, a loop gain of 0.61 to 1.51 of the design value. With the plate pull-ups in `kr_dco` (`dco-band-plate-drift.md`), the `dco` bench at slow (2026-12-23, `build/work/dco/bench3-slow`, schematic) put 1.0 GHz in band 8, whose fine range is 0.402 ps of period a code, against the 0.437 that the logic bench's slow set had used. With the tdc bench's 30.91 ps step, the untrimmed gain at N = 12 is 12 · 0.402 / 30.91 / 0.256 = 0.61, on the limit. The `logic` bench with the parameter sets retaken from those runs failed its cold start at slow and N = 12: the trim failed, and the lock flag rose only after 48 us.

## Cause

The old slow set had taken the fine step in MHz as if it were in ps at 1.0 GHz, which overstated it by a few percent, and 1.0 GHz sits near the edge of a band at slow, where the fine step differs by about 4 % from band to band. The pull-ups moved 1.0 GHz from band 7 to band 8, the one with the smaller step. The margin to the trim's lower limit was therefore always thin, and the new band placement used it up. At fast the gain at N = 16 is 1.30, so the spread over corners and N is 2.1 times, against the window's 2.5.

## Fix

The fine DAC's unit length went from 0.2 um to 0.21 um, which raises the fine step by about 9 % and centres the spread in the window. A first try at 0.215 um raised it by 13 % and put fast at N = 16 at 1.465, 2.8 % under the top, so it was taken back. The parameter sets in `tests/cases/logic/` are taken from the `dco` bench runs of the final DAC, and the `logic` bench's cold starts at every corner and N pass with them. The gain at each corner, from those runs, is in the README.

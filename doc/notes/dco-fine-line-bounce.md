# Fine range lost to the code buffers

## Seen

With the fine codes driven from ideal sources, band 0 at typical had a fine range of 200 MHz. Driven through `sg13g2_buf_1` cells, as in the loop, it fell to 127 MHz, and to 42 MHz from 49 MHz near 1 GHz. The fine range shrank most at high frequency, so the lowest band overlaps (7% to 20%) were in bands 0 to 3.

## Cause

Each fine capacitor is an NMOS whose gate is the code line and whose channel is on ring node n1. The code buffer has an output resistance of a few kilohms, so at 1 to 2 GHz the gate follows n1 through the channel capacitance and the capacitor looks smaller.

## Fix

Each fine line has an NMOS decoupling capacitor inside `kr_dco` with sixteen times the gate area of that bit's fine capacitors. The fine range through the buffers is now within 4% of the ideal drive (176 MHz against 179 MHz in band 0, 44 MHz against 46 MHz in band 20, typical). The decoupling makes the fine lines heavy (403 fF on `fine6` when it is high, from a small-signal analysis at typical). With a few kilohms of output resistance a `sg13g2_buf_1` then needs a few nanoseconds to settle a change of `fine6`, an estimate that has not been simulated. That is well inside a 16 ns reference period, but a larger buffer on the top fine bits would shorten it.

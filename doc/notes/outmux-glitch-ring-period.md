# Band steps read as narrow pulses

## Seen

The first glitch post script reported 47.4% at a band step in a run where every spine pulse was at least 48.8% of its own ring cycle.

## Cause

Each pulse was judged against the longest ring period that overlapped it in time. Because the spine lags `ck` by the multiplexer and buffer delay (about 0.3 ns), a pulse from the last short cycle before a step overlapped the first long one and was judged against it.

## Fix

The script now shifts the `ck` rising edges by the median lag of the spine behind `ck` and judges each pulse against the ring cycle that contains its midpoint. A test with a 1.0 ns to 1.25 ns step checks it.

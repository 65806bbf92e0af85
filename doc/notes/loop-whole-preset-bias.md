# Whole transistor loop slips cycles after a PRESET start

## Seen

`make loop` (the whole transistor loop at typical from reset, PRESET with band 18 and fine 78 from the fitted DCO, SETTLE_CODE 3, so 64 cycles of bias settle) was started on 2026-12-22 at 23:32 in `build/work/loop-whole` (copy kept in `build/work/coord/whole-1`). It was stopped after 43 ngspice CPU minutes at 1.47 us of circuit time. From ACQUIRE at 1.22 us the TDC read +16 for seven cycles and -16 for the next seven, over and over, and the integral stayed between 74.5 and 78 codes. The error never took a value inside the line.

## Cause

A 14-cycle sawtooth of saturated codes means that the divider edge walks once round the reference period in 14 cycles, about 1.1 ns a cycle, so the ring ran about 7 % off its target. That is where the ring stands about 1.1 us after a bias enable with the filtered `kr_bias` (909 MHz at typical in `runs/ring-drift.md`). PRESET's longest bias settle, 64 cycles or 1 us, does not cover the filter's 3.8 us, and with the error saturated in both directions for equal times the integral cannot find the frequency.

## Fix

The bias must settle within PRESET's settle, as the architecture plans (1 us). `kr_bias` now bypasses its filter resistors for about 250 ns after enable, and the ring is within one fine step of its settled frequency 196 to 240 ns after enable (`bias-filter-settling.md`, `runs/ring-drift.md`), well inside even PRESET's shortest settle of 8 cycles. `make loop` was started again on the repaired circuits and pulled in from the saturated start; it was stopped at 1.95 us, still acquiring, and `runs/loop-cpu.md` has the run.

# Transistor run starts outside the TDC's reach

## Seen

Every `loop` run of 2026-12-22 at typical (`build/work/loop/lm` at 20:27, `build/coord/loop-typical` at 20:42, and the clean-clone CI run) read an error of -16, a TDC code with no ones, in every cycle after the preload, and the tracking filter walked the fine code up by about one code a cycle from 86. The phase probe had asked for a start about 8 TDC steps late and delayed the reference source by 2.58 ns for it.

## Cause

Not found yet. A code with no ones means the divider edge reached the TDC more than half the line ahead of the reference, so the start phase is wrong by over 350 ps. The probe and the loop deck differ in what they preload and when the counters leave reset, and either could move the first divider edge by a ck period or more. The preload itself was first applied one reference cycle early (fixed, see `runs/loop-cpu.md`), and the reference-loss compare could read reset values on such a start (`logic-refloss-start.md`, fixed).

## Fix

Open. The next step is to save `ref`, `div` and the TDC's first taps from the first three cycles of the loop deck and compare the first divider edge with the probe's. The `loop` rows stay in `signoff/pending` until then.

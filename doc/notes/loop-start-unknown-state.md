# Transistor run filters with the acquisition set after the load

## Seen

The first `loop` runs with the corrected start (`build/work/loop/typ1` and `build/work/loop/slow1`, schematic, 2026-12-22 23:48, outside signoff with the corner's header) began 175 ps (typical) and 254 ps (slow) late as planned, and the logic's first update moved the fine code down by 8 codes on an error of 10 steps, with the integral falling by 32/1024 of a code a step. That is the acquisition set (alpha 768/1024, rho 32/1024). The model started from the same state moved the fine code by 4 codes, the tracking set scaled by the trimmed gain. With the model's ring frequency and TDC offset taken from the run (recomputed by hand in `typ1/recompare2` and `slow1/recompare2`), `model_error_pct` read 51 % at typical and 53 % at slow.

## Cause

`kr_ctrl` picks the tracking set only while `after_step` is zero. That counter has an asynchronous reset and is not set by `kr_ctrl_preload_locked`. The bench top declared `rst_n` with an initial value of 0, which gives Icarus no falling edge, and the first reference edge came after `rst_n` had risen, so `after_step` stayed unknown. An unknown `track` sends the filter down its acquisition branch. The model's top resets the logic across four reference edges, so its copy of `kr_ctrl` started with `after_step` at zero.

## Fix

`benches/loop/kr_loop_top.sv` now declares `rst_n` without a value and drives it to 0 at time zero, as `kr_whole_top.sv` does, so every asynchronous reset sees an edge. After the load no signal of `kr_ctrl` is unknown (checked in Icarus on the top alone, with a value-change dump at 20 ns).

# Model bench: a loop that never locked looked like a broken bench

## Seen

A planted TDC fault (`tests/faults/kr_tdc_stage_length.patch`, the delay stage at twice the minimum length) nearly doubles the TDC step. In the model, with the fits of the clean-clone CI run of commit 151aec1 and the fitted step of the faulted TDC, the lock flag never rose at slow and typical at any N from 12 to 16, nor at fast at N = 12 and 13, because the gain trim read the loop gain below its range and calibration failed. The `model` bench then printed none of its six figures and exited with 1. Signoff takes a command that exits non-zero as a bench that could not run, so every model row stood as an error, not as a failed row, and the fault check would not count it as caught. A real loop that fails to lock would have been reported the same way, as a broken bench rather than a missed specification.

## Cause

`krinor/model.py` raised the same `ModelError` for a loop that ran to its end without locking as for a Verilator build or run that broke, and the bench exited non-zero on either.

## Fix

Where a run ends as it should and the loop does not do what a figure measures, the model raises `LoopFailure`: the lock flag never rose, the loop did not lock in its mode, the flag fell under modulation, or it did not fall (or was not high) at a reference loss. The bench leaves those figures out, says which ones the loop failed, and exits with 0, so signoff finds no value for the row and fails it. The jitter figure goes with them when there is no measured loop transfer to weight the noise with. Any other error still exits non-zero. `tests/test_model.py` covers both exits and runs the model with a TDC step three times the typical one, which must end in `LoopFailure`.

With the fault, `signoff sim signoff/krinor.toml model` then left `lock_us` out at every corner and exited with 0 (`runs/faults.md`). The clean bench takes the same path as before, since every figure is measured there.

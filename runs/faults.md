# Planted circuit faults

`signoff/krinor.toml` plants two circuit faults beside the logic fault, and `signoff/kr_presc_nor.toml` has the layout fault. Each patch is applied with `patch -p1` to a copy of the tree, and the fault counts as caught only when its row goes from met to failed.

| Fault | Patch | Row | What goes wrong |
|---|---|---|---|
| `kr_tdc_stage_length` | `tests/faults/kr_tdc_stage_length.patch` | `lock_time` | Both devices of `kr_tdc_stage` drawn at 0.26 um, twice the minimum length. The TDC step nearly doubles, the gain trim reads the loop gain below its range, calibration fails and the lock flag never rises. |
| `kr_presc_static_nand_input` | `tests/faults/kr_presc_static_nand_input.patch` | `fallback_high` | The NAND that feeds the third flip-flop of `kr_presc_static` takes `q2` in place of `q2b`. Divide by 5 becomes divide by 3, so the counter has no correct range. |

We aimed the TDC fault at the model's rows because the model fits its TDC from the transistor line at every corner. The step cannot move a model row within the trim's range, since the trim scales the loop back to its design gain, and the TDC term of the jitter budget is under 3 ps at every corner. A model row therefore fails only when the gain leaves the trim's range. With the stage at twice the minimum length the slow corner reads about 0.32 of the design gain at N = 12, half the lowest gain of the clean corners (0.64).

## Runs

Both faults were run in copies of the tree at commit ea70ef1, one with each patch applied and `make build` done, the static counter's fault with `signoff sim signoff/krinor.toml fallback --corner slow,typical,fast --at temp=125 -j 3` and the TDC fault with `signoff sim signoff/krinor.toml model --corner slow,typical,fast -j 3`, on 2026-12-24. Each row was then run as the fault check runs it, `signoff run signoff/krinor.toml --only =spec --items=ROW -j 3`, and came out as a failed item (not as an error). The clean figures are those of the clean-clone CI run of commit 151aec1 (run folders `build/signoff/krinor/spec/BENCH/CORNER`).

| Fault | Corner | Clean | Faulted | CPU with the fault | Run folder of the copy |
|---|---|---|---|---|---|
| `kr_presc_static_nand_input` | slow, 125 C | f_max 2088.6 MHz | 0 MHz (750 MHz fails, out every 3 ck periods) | 0.4 min | `build/signoff/krinor.sim.fallback/spec/fallback/slow_temp_125.0` |
| | typical, 125 C | 2883.4 MHz | 0 MHz | 0.4 min | `.../typical_temp_125.0` |
| | fast, 125 C | 3841.7 MHz | 0 MHz | 0.4 min | `.../fast_temp_125.0` |
| `kr_tdc_stage_length` | slow | lock 15.89 us, TDC step 31.1 ps | no lock in 60 us, step 61.7 ps | 9.1 min | `build/signoff/krinor.sim.model/spec/model/slow` |
| | typical | 13.98 us, 22.1 ps | no lock in 60 us, 43.8 ps | 9.1 min | `.../typical` |
| | fast | 15.86 us, 16.8 ps | no lock in 60 us, 32.0 ps | 9.7 min | `.../fast` |

The faulted model bench printed none of its six figures at any corner and exited with 0 (`doc/notes/model-loop-failure-exit.md`), so every model row failed. The CPU of the model runs is the command's own count, most of it the DCO fit, and of the fallback runs the wall time of each one-thread run. With the fault the fallback search ends after its first run at 750 MHz, so the bench is ten times shorter than the clean one.

Before the model bench ran, the faulted TDC was fitted on its own (`python3 -m krinor.fit tdc` on the corner netlists of the CI run, with the stage edited) and the model was run on those steps with the CI run's other fits: the lock flag never rose at slow and typical for any N from 12 to 16, nor at fast for N = 12 and 13, and rose at fast for N = 14 to 16. Two other sizes were tried first and not kept. The stage's NMOS at minimum width lengthened the step by only 28 to 38 %, and both devices at minimum width made the slow corner's TDC code depart from a straight line by 3.4 codes rms, so the fit refused it and the bench would have stopped as broken.

## After the gain trim changes

The trim's range decides this catch. The runs above used the trim of this tree, which takes 0.61 to 1.51 of the design gain. A trim that takes a wider range must still refuse about 0.32 of the design gain, or the fault must be run again at slow (`signoff sim signoff/krinor.toml model --corner slow` in a copy with the patch, about 9 CPU minutes) to see whether it still catches it.

# Tracking set and fine-code dither

The tracking set is α = 600/1024 and ρ = 12/1024, both divided by the trim's gain, so K·α is 0.15 at every corner and N and the integral zero sits near 0.2 MHz. In tracking the fine code is dithered: the filter adds the fraction that the last cycle dropped back into the output and truncates, a first-order sigma-delta on the code. The z-domain model gives 2.27 MHz and 0.86 dB at the design gain. The `model` bench measured 2.16 to 2.28 MHz and at most 0.83 dB over N = 12 to 16 in both modes, and a cycle-level jitter of 9.4 ps rms at typical, 10.7 ps at slow and 7.3 ps at fast, against 15 ps.

## Seen

The frequency-domain budget took the two quantizers as white, 4.4 ps for the fine code at typical. A cycle-level run of the loop (`krinor/cycle.py`, `doc/notes/noise-budget.md`) with the old set (482/1024, 6/1024, rounded) and no device noise at all settles into a limit cycle of 6.1 ps rms at typical and 8.5 to 10.1 ps at slow (N = 16 and 12), and with the device noise it reads 13.9 ps at typical and 13.8 ps at slow. The frequency-domain budget of the same runs read 12.4 ps at typical.

## Cause

At lock the code that holds the output frequency lies between two fine codes, and the filter rounds to one of them. The ring then runs a fraction of a code off, and the phase walks at that rate until the TDC reads a step. The proportional term moves the code by α·e, about half a code for one step, and the phase walks back. The TDC step (22 ps at typical, 31 ps at slow) sets the size of the cycle. Neither is random, so the budget's white terms cannot show it.

## Fix

The dither takes the fine code's rounding out of the cycle. The code now averages exactly to the filter's output, and what is left of its error lies at high offsets, where the ring's integration takes most of it out. With the old coefficients the dither alone brings typical from 13.9 to 11.4 ps and slow from 13.8 to 11.6 ps. What remains of the arithmetic's own jitter comes from the TDC's rounding, 1.6 to 4.2 ps over the corners at N = 12 and 16.

With the limit cycle gone, the ring and bias noise are the largest terms, and a wider loop holds them down. We searched the set with the cycle-level run (`python3 -m krinor.cycle FOLDERS --set ALPHA,RHO,DITHER`, about 14 s for eight sets at three corners), and the sets below show the trade. Each figure is the worse of N = 12 and 16, with that N's arithmetic alone in parentheses, in ps rms from 10 kHz to 31.25 MHz. The bandwidth and peaking are the z-domain model's at 0.9, 1.0 and 1.1 times the design gain, which covers the trim's error.

| α, ρ (/1024), fine code | Bandwidth (MHz) | Peaking (dB) | typical | slow | fast |
|---|---|---|---|---|---|
| 482, 6, rounded (the old set) | 1.46, 1.65, 1.86 | 0.72, 0.67, 0.62 | 13.87 (6.09) | 13.75 (8.46) | 10.67 (5.02) |
| 482, 6, dithered | 1.46, 1.65, 1.86 | 0.72, 0.67, 0.62 | 11.44 (4.30) | 11.56 (4.10) | 8.81 (1.65) |
| 600, 12, rounded | 1.99, 2.27, 2.57 | 0.93, 0.86, 0.80 | 11.34 (6.09) | 12.79 (8.29) | 9.07 (5.02) |
| 560, 10, dithered | 1.81, 2.06, 2.32 | 0.88, 0.82, 0.76 | 9.89 (4.29) | 10.91 (4.16) | 7.62 (1.61) |
| **600, 12, dithered** | 1.99, 2.27, 2.57 | 0.93, 0.86, 0.80 | 9.36 (3.73) | 10.69 (4.16) | 7.29 (1.61) |
| 640, 16, dithered | 2.22, 2.53, 2.88 | 1.07, 1.00, 0.93 | 8.89 (4.17) | 10.39 (4.10) | 6.91 (1.61) |
| 680, 16, dithered | 2.37, 2.72, 3.11 | 0.97, 0.90, 0.85 | 8.78 (4.19) | 10.28 (4.11) | 6.78 (1.61) |
| 720, 16, dithered | 2.54, 2.93, 3.36 | 0.89, 0.83, 0.77 | 8.65 (4.23) | 10.18 (6.17) | 6.70 (1.61) |

The typical column uses the fits and noise terms of `build/work/model-typical-before` (38880dc), and the slow and fast columns those of `build/work/model-slow-after` and `build/work/model-fast-after` (302df42). The set was chosen before those two runs, on fits typed from `tests/cases/model/slow.json` and `fast.json` with the typical terms scaled by the old budget's ratios of the ring and bias terms (`build/work/search/slow` and `fast`), and the measured terms keep the order of the sets.

Beyond 600/1024 the jitter at slow falls by 0.5 ps at most up to 720/1024, while the bandwidth approaches the 3.5 MHz that we keep as margin under the specification's 4 MHz. The acquisition set (768/1024, 32/1024, 3.47 MHz at the design gain) also stays more than 1.5 times as wide as tracking only up to about 600/1024 with ρ = 12/1024 (`tests/test_filter_design.py`). We kept 600 and 12. Tracking stays stable for a gain error of 0.5 to 2, the acquisition set is unchanged, and its phase margin is at least 53 degrees over the trim's accepted range.

## Confirmed in the model bench

The `model` bench ran once a corner on commit 302df42 (`signoff sim signoff/krinor.toml model --corner CORNER -j 1 --out build/work/model-CORNER-after`). Figures are from the model with device noise from the schematic, and the jitter is an estimate.

| Corner | Bandwidth, N = 12 to 16, both modes | Peaking | Lock time | Flag drop | Holdover | Jitter N = 12 / 16 (arithmetic alone) | Budget at N = 16 |
|---|---|---|---|---|---|---|---|
| typical | 2.162 to 2.229 MHz | 0.82 dB | 15.58 us | 2.17 periods | 0.0021 % | 9.33 (2.78) / 9.36 (3.73) ps | 9.66 ps |
| slow | 2.190 to 2.279 MHz | 0.83 dB | 17.71 us | 2.17 periods | 0.0030 % | 10.69 (4.16) / 10.67 (4.20) ps | 8.77 ps |
| fast | 2.169 to 2.282 MHz | 0.81 dB | 17.45 us | 2.17 periods | 0.023 % | 7.25 (1.66) / 7.29 (1.61) ps | 7.66 ps |

At typical the budget by source at N = 16 is 5.29 ps from the ring, 6.68 from the bias, 2.09 from the TDC and 4.03 from the fine code. The same bench on 38880dc at typical gave 1.649 to 1.699 MHz, 0.62 dB and a budget of 12.39 ps, with 6.57 ps from the ring and 9.36 from the bias. `doc/plots/phase_noise.png` shows a later typical run at N = 16.

## Runs

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml model --corner typical -j 1` on 38880dc, with the noise budget of 302df42 already in the tree | `build/work/model-typical-before` | typical | 19.2 min (1157 s user and system), of which 5.7 min in the two noise budgets | every row met, jitter 12.39 ps (frequency-domain budget), bandwidth 1.649 to 1.699 MHz |
| `signoff sim signoff/krinor.toml logic -j 1` on 302df42 | `build/work/logic-after` | the three parameter sets | 1.3 min (77.5 s) | 0 failed cases |
| `signoff sim signoff/krinor.toml reset -j 1` on 302df42 | `build/work/reset-after` | | 1.3 s | 0 unknown outputs |
| `signoff sim signoff/krinor.toml model --corner slow -j 1` on 302df42 | `build/work/model-slow-after` | slow | 12.8 min (768 s), of which 2.4 min in the noise decks and under 1 s in the cycle-level runs | every row met, jitter 10.69 ps |
| `signoff sim signoff/krinor.toml model --corner typical -j 1` on 302df42 | `build/work/model-typical-after` | typical | 14.9 min (896 s), of which 2.6 min in the noise decks and 0.9 s in the cycle-level runs | every row met, jitter 9.36 ps |
| `signoff sim signoff/krinor.toml model --corner fast -j 1` on 302df42 | `build/work/model-fast-after` | fast | 15.0 min (904 s), of which 2.7 min in the noise decks and 0.6 s in the cycle-level runs | every row met, jitter 7.29 ps |
| `SIGNOFF_DIR=build/work/flow-1 python3 flow/run.py` on 9a630a5 (the RTL of 302df42) | `build/work/flow-1` | slow and fast libraries | 39.2 min on two cores, 21.2 min of wall time | 0 route violations, worst setup slack +0.396 ns at slow, worst hold slack +0.165 ns at fast, 10949 cells, 138,756 um2 |
| `python3 -m krinor.cycle` over the sets of the table | `build/work/search` | the three above | 14 s | the table above |

The dither adds a 10-bit register input and one adder on registers alone ahead of the output sum, so the half-cycle path from the TDC capture keeps one product of the error. Through the stock flow the worst setup slack at slow stayed at +0.396 ns (+0.395 ns before), and the logic grew by 516 cells and 3.9 %.

## Not done

- The TDC is taken as memoryless in the cycle-level run. Its boundaries are 1.1 to 1.4 steps wide (`doc/notes/tdc-hysteresis.md`), which will widen what the TDC's rounding leaves, and the run takes `width_steps` from the TDC fit once the fit gives it.
- The `settle` and `loop` benches were not run with the new set. Both start from the preload, which now also sets the carried fraction to one half.
- A finer TDC would be the next lever on the slow corner, where the arithmetic alone still leaves about 4 ps.

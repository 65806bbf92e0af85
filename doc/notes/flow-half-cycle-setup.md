# Setup at slow misses on the half-cycle paths

## Seen

`make flow` on commit 287bbc1 (2026-12-24, run folder `build/flow`) routed `kr_ctrl` with no violation and met hold at the fast library by 0.165 ns, but its worst setup slack at the slow library (1.08 V, 125 C, 5 % derate) is -3.317 ns, with 61 failing endpoints and a total of -69.4 ns. Every failing path starts at `tdc_capture.q_held`, which is clocked on the falling edge of `ref_clk`, and ends on the next rising edge.

| Endpoints | Worst setup slack at slow |
|---|---|
| `filter.fine` | -3.317 ns |
| `filter.integral` | -1.499 ns |
| `seq` (state, count, enables) | -0.968 ns |
| `trim.inverse`, `trim.gain`, `trim.trimmed` | -0.607 ns |

The same routed database has +0.828 ns at the typical library and +1.628 ns at the fast one, so only the slow corner fails. The flow's own repair after the clock tree took the worst path from -3.12 to -2.69 ns and stopped there (RSZ-0062).

## Cause

The TDC code is taken on the falling edge, and every register that reads `error` updates on the rising edge, so the ones count of 32 bits, the PI update and the lock and trim decisions must all fit in half a period (8 ns). The PI update is a product with rho, a clamped sum of three terms, a product with alpha, and a rounded and clamped sum. We timed the parts in scratch syntheses outside the tree, with the flow's Yosys script, its ABC script on the typical library, and OpenSTA at the slow library with the 5 % derate and no wires (2026-12-24):

| Part | Delay at slow |
|---|---|
| ones count of `q_held` | 3.59 ns |
| `kr_filter`, from `error` to the `fine` register | 8.32 ns |
| ones count, one 6 by 13 bit multiply-add and the output clamp | 8.51 ns |

So even a filter with one merged product does not fit after the ones count. Lowering ABC's delay target from 16 ns to 6 or 4 ns changed neither the synthesised worst slack (-2.97 ns for both) nor the area by more than 0.1 %.

## Fix

The code must still be taken on the falling edge, because in lock the TDC samples on the div edge that lines up with the rising edge of `ref_clk`. The filter's arithmetic must also stay exactly as it is, since the loop model, the coefficient sets and the loop runs depend on it, so only the structure of the logic can change. Four forms were first taken through `make flow` in copies of the tree on 2026-12-24, each with the gain trim of the logic bench's `trim` cases, and each timed at slow with the 5 % derate. The fifth form was then taken through `flow/run.py` on a copy of the working tree (run folder `build/runs/r1`), and on its commit through `make flow` (`build/flow`) and `signoff sim signoff/krinor.toml flow` (`build/signoff/krinor.sim.flow/spec/flow/typical`):

| Form | Worst setup slack at slow | Cells, area | Flow run |
|---|---|---|---|
| The ones counted ahead of the falling-edge capture, so the capture holds the 6-bit error (the TDC code is budgeted at 2.5 ns after ref, its last bit having settled 1.6 ns after the div edge at slow in the loop bench's TDC fit of the CI run of 151aec1), and the filter's output sum formed beside the integral's clamp (commit e0c0d70) | -0.279 ns, 23 endpoints in `filter.fine` and `filter.integral` | 9950, 126,623 um2 | 16.4 min, 30.7 CPU min |
| As above, with rho kept to 7 bits and the unclamped output as one product with alpha + rho (4a6d8cb) | -0.619 ns | 10455, 132,912 um2 | 19.4 min, 36.4 CPU min |
| As the second, with the flow's setup margin at 0.6 ns in place of 0.1 | -0.515 ns | 10390, 131,275 um2 | 20.6 min, 39.0 CPU min |
| As the second, with the radix-4 partial products of the next error taken on the falling edge beside it, so that the half-cycle path holds only their sum, and the margin at 0.6 ns | -1.009 ns, through a chain of 45 buffers that the flow's repair put between a partial product and the integral | 11177, 141,701 um2 | 24.2 min, 44.8 CPU min |
| As the first, with every sum on the half-cycle path formed as one product of the error added to a base of registers alone, and the three output codes rounded and clamped before the integral's clamp selects one (da32cbe, run on the working tree before the commit, which differed in comments only) | +0.395 ns on the `ps` counter, +0.445 ns on the half-cycle paths (into `filter.integral`) | 10433, 133,484 um2 | 20.9 min, 39.0 CPU min |
| The same, `make flow` on da32cbe | +0.395 ns, as above | 10433, 133,484 um2 | 21.6 min, 40.3 CPU min |
| The same, `signoff sim ... flow` on da32cbe | +0.395 ns, as above | 10433, 133,484 um2 | 21.3 min, 39.7 CPU min |

The fifth form is kept. In the first form the half-cycle path still held two carry chains and two comparisons in series: the integral sum (integral, product with rho and shift), then the output sum added to it, the integral's clamp selecting among the output sums, and the output's own clamp behind that selection. The second form took the single product with alpha + rho for the unclamped output, but kept the three-term integral sum and the clamp behind the selection, so it gained nothing. The fifth form removes both. The integral and the band step shift are added into a base that depends on registers alone and has the whole period. The integral sum is then the base less the product with rho, the unclamped output the base plus one half less the product with alpha + rho, and the two clamped outputs a constant less the product with alpha. Each of the three outputs is rounded and clamped to a 7-bit code on its own, and the integral's clamp, decided from the sign and top bits of the integral sum, only selects one code.

We compared the two forms first in scratch syntheses with the flow's own synthesis step and OpenSTA at slow with the 5 % derate, ideal clocks and no wires. The worst path from the capture went from -0.494 ns (the first form, as committed in 2c44088) to +1.083 ns. After routing, the half-cycle paths keep +0.445 ns, and the worst setup path at slow is the `ps` counter at +0.395 ns. The flow's settings were not changed.

Every form gave the same 61 verdicts and figures in the `logic` bench as the capture of the whole code. For the fifth form the bench's logs at the three corners are the same as those of the tree before the change (5ec4d29) to the byte, apart from the path of the bench file in the last line, and `logic_reset` is met. A scratch testbench outside the tree also ran the old and the new filter side by side for two million reference cycles, with the error over all 64 codes, random loads, holds, trims, shifts and gains, and found no difference in any output or register. `krinor:spec:flow_setup` is therefore removed from `signoff/pending`.

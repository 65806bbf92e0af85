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

Open. It takes a change to the logic and the loop, not to the flow. The code must still be taken on the falling edge, because in lock the TDC samples on the div edge that lines up with the rising edge of `ref_clk`. One way is to register `error` on the next rising edge (the ones count fits in the half period) and give the filter and the decisions a whole period after it. That raises the loop delay from 1.5 to 2.5 cycles, so the coefficient sets, the model and the loop runs must be redone. Until then `krinor:spec:flow_setup` stays in `signoff/pending`.

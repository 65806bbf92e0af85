# Logic through the stock flow

`flow/run.py` takes `kr_ctrl` (every file of `rtl/`) through OpenROAD-flow-scripts' ihp-sg13g2 platform from synthesis to detailed routing and fill, then times the routed database in OpenSTA at one library corner a session. Wires are extracted with the platform's OpenRCX rules, and the 5 % derate is applied early and late on cells and nets at both corners. Every figure below is from the extracted layout of the routed logic.

## Runs

The run of record is `make flow` on commit da32cbe, started 2026-12-24 at 09:37 UTC, run folder `build/flow`, with NUM_CORES = 2 on a machine that ran other simulations beside it. The bench run `signoff sim signoff/krinor.toml flow -j 1`, started on the same files at the same time (run folder `build/signoff/krinor.sim.flow/spec/flow/typical`), gave the same figures to the last digit, and so did `flow/run.py` on a copy of the working tree before the commit, which differed from it in comments only (09:12 UTC, `build/runs/r1`). Signoff judged `flow_routing`, `flow_setup` and `flow_hold` met.

| Run | Wall time | CPU time | route_violations | setup_slack_ns (slow) | hold_slack_ns (fast) |
|---|---|---|---|---|---|
| `make flow` | 21.6 min | 40.3 min | 0 | 0.395 | 0.177 |
| `signoff sim ... flow` | 21.3 min | 39.7 min | 0 | 0.395 | 0.177 |
| `flow/run.py` on the working tree | 20.9 min | 39.0 min | 0 | 0.395 | 0.177 |

Detailed routing takes three quarters of the time (16.7 min of wall time, 32.5 CPU minutes with both runs side by side), and global routing with its timing repair 2.1 min. The router started from 3829 violations and had none left after five iterations. The antenna check after routing found no net or pin violation.

## Timing

The libraries are the platform's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`. The project's own slow and fast corners are at 1.14 V and 1.26 V, so both libraries are a little beyond them. The typical column is an extra session of `flow/sta.tcl` on the same database with `sg13g2_stdcell_typ_1p20V_25C` and is not a row.

| Worst slack | slow | typical | fast |
|---|---|---|---|
| setup | +0.395 ns | +1.216 ns | +1.691 ns |
| hold | +0.419 ns | +0.268 ns | +0.177 ns |

The worst setup path at slow is now the `ps` counter, timed at 2.6 ns (a quarter of the slow corner's top band, 1.5 GHz, a schematic figure of the `dco` bench in `runs/crossings-dco.md`). The half-cycle paths from the TDC capture on the falling edge of `ref_clk` into the filter keep +0.445 ns (`doc/notes/flow-half-cycle-setup.md`). The crossings are well inside their bounds at slow (+2.05 ns from ps to ref, +7.17 ns from ref to div, +7.25 ns from div to ref).

## Area

| Figure | Value |
|---|---|
| Cells after routing, without fill | 10433 |
| Cell area after routing, without fill | 133,484 um2 |
| Cells after synthesis | 10774 |
| Cell area after synthesis | 129,957 um2 (24 % in 637 flip-flops) |
| Die | 605.0 um by 605.0 um, 41 % of the core in cells after routing |

The routed count includes the clock trees and the buffers of timing repair and hold repair, less the buffers of synthesis that the repair removed. Both counts will move when the logic changes.

The earlier record, `make flow` on commit 287bbc1, had -3.317 ns of setup slack at slow with the TDC code decoded behind the falling-edge capture. In the clean-clone CI of 2c44088 (2026-12-24, run folder `build/signoff/krinor/spec/flow/typical`), with the ones counted ahead of the capture, the `flow` bench gave 0 route violations, -0.477 ns of setup slack at slow, +0.187 ns of hold slack at fast, and 10022 cells in 127,859 um2 without fill, in 18.1 minutes and 31.6 CPU minutes.

# Logic through the stock flow

`flow/run.py` takes `kr_ctrl` (every file of `rtl/`) through OpenROAD-flow-scripts' ihp-sg13g2 platform from synthesis to detailed routing and fill, then times the routed database in OpenSTA at one library corner a session. Wires are extracted with the platform's OpenRCX rules, and the 5 % derate is applied early and late on cells and nets at both corners. Every figure below is from the extracted layout of the routed logic.

## Runs

The run of record is `make flow` on commit 287bbc1, started 2026-12-24 at 02:22 UTC, run folder `build/flow`, with NUM_CORES = 2 on a machine that ran other helpers' simulations beside it. The bench run `signoff sim signoff/krinor.toml flow --corner typical` on the same files (2026-12-24, 02:50 UTC, run folder `build/signoff/krinor.sim.flow/spec/flow/typical`) gave the same figures to the last digit, and so did `make flow` on commit 39d3c87, which changed no setting of the flow. Signoff judged `flow_routing` and `flow_hold` met and `flow_setup` missed there.

| Run | Wall time | CPU time | route_violations | setup_slack_ns (slow) | hold_slack_ns (fast) |
|---|---|---|---|---|---|
| `make flow` | 14.5 min | 27.4 min | 0 | -3.317 | 0.165 |
| `signoff sim ... flow` | 14.2 min | 26.9 min | 0 | -3.317 | 0.165 |
| `make flow` on 39d3c87, 2026-12-24 03:03 UTC | 15.6 min | 29.4 min | 0 | -3.317 | 0.165 |

Detailed routing takes two thirds of the time (9.7 min of wall time, 18.7 CPU minutes), global routing with its timing repair 2.2 min, and clock tree synthesis with its repair 1.1 min. The router started from 2495 violations and had none left after iteration 11. The antenna check after routing found no net or pin violation.

## Timing

The libraries are the platform's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`. The project's own slow and fast corners are at 1.14 V and 1.26 V, so both libraries are a little beyond them. The typical column is an extra session on the same database and is not a row.

| Worst slack | slow | typical | fast |
|---|---|---|---|
| setup | -3.317 ns | +0.828 ns | +1.628 ns |
| hold | +0.413 ns | +0.253 ns | +0.165 ns |

The setup misses are all on the half-cycle paths from the TDC capture on the falling edge of `ref_clk` (`doc/notes/flow-half-cycle-setup.md`). The `ps` counter, timed at 2.6 ns (a quarter of the slow corner's top band, 1.5 GHz), has +0.27 ns of setup slack at slow. Timed at 1.39 ns (a quarter of the fast corner's 2.87 GHz) in an extra session at the fast library, it keeps +0.42 ns. Both top bands are schematic figures of the `dco` bench (`runs/crossings-dco.md`). The crossings are well inside their bounds at slow (+2.04 ns from ps to ref, +7.43 ns from ref to div, +7.19 ns from div to ref).

## Area

| Figure | Value |
|---|---|
| Cells after routing, without fill | 8043 |
| Cell area after routing, without fill | 103,434 um2 |
| Cells after synthesis | 7367 |
| Cell area after synthesis | 91,806 um2 (30 % in 558 flip-flops) |
| Die | 514.1 um by 514.1 um, 45 % of the core in cells after routing |

The routed count includes the clock trees and the buffers of timing repair and hold repair. Both counts will move when the logic changes.

In the clean-clone CI of 2c44088 (2026-12-24, run folder `build/signoff/krinor/spec/flow/typical`), with the gain trim of the logic bench's trim cases and the TDC capture of `doc/notes/flow-half-cycle-setup.md`, the `flow` bench gave 0 route violations, -0.477 ns of setup slack at slow, +0.187 ns of hold slack at fast, and 10022 cells in 127,859 um2 without fill, in 18.1 minutes and 31.6 CPU minutes.

# Logic through the stock flow

`flow/run.py` takes `kr_ctrl` (every file of `rtl/`) through OpenROAD-flow-scripts' ihp-sg13g2 platform from synthesis to detailed routing and fill, then times the routed database in OpenSTA at one library corner a session and reports its power in lock at the same corner. Wires are extracted with the platform's OpenRCX rules, and the 5 % derate is applied early and late on cells and nets at every corner. Every figure below is from the extracted layout of the routed logic.

## Runs

The run of record is `signoff sim signoff/krinor.toml flow --corner typical` on commit 91a594b, started 2026-12-25 at 03:07 UTC on its parent 919156d, which differs only in `flow/sta.tcl`. The script was changed at 03:13, before the timing sessions began at about 03:26, so every file that the run read is that of 91a594b. The run folder is `build/signoff/krinor.sim.flow/spec/flow/typical`, with NUM_CORES = 2 on a machine that ran other work beside it. It took 18.6 minutes of wall time and 34.7 CPU minutes by the script's own count (GNU `time`: 18.6 minutes, 34.8 CPU minutes). Signoff judged `flow_routing`, `flow_setup` and `flow_hold` met. The router started from 3743 violations and had none left after five iterations, and the antenna check after routing found no net or pin violation.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns (slow) | 0.396 |
| hold_slack_ns (fast) | 0.165 |
| cells | 10949 |
| cell_area_um2 | 138756.24 |
| logic_power_typical_mw, logic_internal_typical_mw, logic_switching_typical_mw | 5.4619, 4.2007, 1.2594 |
| logic_leakage_typical_uw | 1.8585 |
| logic_power_slow_mw, logic_internal_slow_mw, logic_switching_slow_mw | 4.3449, 3.3611, 0.9756 |
| logic_leakage_slow_uw | 8.2082 |
| logic_power_fast_mw, logic_internal_fast_mw, logic_switching_fast_mw | 6.8258, 5.2186, 1.603 |
| logic_leakage_fast_uw | 4.2049 |

The routed design is the same as in the run on 9a630a5 recorded in `doc/notes/loop-tracking-set.md` (same slacks, cells and area), since the RTL, constraints and flow settings have not changed since.

## Timing

The libraries are the platform's `sg13g2_stdcell_slow_1p08V_125C`, `sg13g2_stdcell_typ_1p20V_25C` and `sg13g2_stdcell_fast_1p32V_m40C`. The project's own slow and fast corners are at 1.14 V and 1.26 V, so the slow and fast libraries are a little beyond them. The typical column is not a row.

| Worst slack | slow | typical | fast |
|---|---|---|---|
| setup | +0.396 ns | +1.219 ns | +1.693 ns |
| hold | +0.404 ns | +0.250 ns | +0.165 ns |

The worst setup path at slow is the `ps` counter, timed at 2.6 ns (a quarter of the slow corner's top band, 1.5 GHz, a schematic figure of the `dco` bench in `runs/crossings-dco.md`). The half-cycle paths from the TDC capture on the falling edge of `ref_clk` into the filter keep +0.442 ns (`doc/notes/flow-half-cycle-setup.md`), and the ps to ref crossing +2.10 ns against its bound.

## Power

The power is that of the routed logic on `vdd_dig` in lock, in NOR mode, with the wires extracted, as OpenSTA's `report_power` gives it at each library's own supply and temperature. Both `ref_clk` and `div` run at 62.5 MHz. The static prescaler stops in NOR mode, so `ps` is given a period of 1 ms and its tree stays still. Every net outside the clock trees is given 0.1 transitions a reference cycle, the still `ps` counter's outputs included. In lock about 40 register bits change a cycle (the integral and its four-cycle history, the dither, the fine code, the captured error and a few counters), which is 0.06 of the 637 flip-flops, an estimate read from the RTL.

| Library | Total | Internal | Switching | Leakage |
|---|---|---|---|---|
| typical, 1.20 V, 25 C | 5.46 mW | 4.20 mW | 1.26 mW | 1.86 uW |
| slow, 1.08 V, 125 C | 4.34 mW | 3.36 mW | 0.98 mW | 8.21 uW |
| fast, 1.32 V, -40 C | 6.83 mW | 5.22 mW | 1.60 mW | 4.20 uW |

At typical the clock trees take 2.49 mW (46 %), the flip-flops 2.16 mW (40 %) and the rest of the logic 0.81 mW (15 %). Most of the flip-flops' share is their own clock load, which does not depend on the chosen activity. In a scratch OpenSTA session, two `sg13g2_dfrbp_1` clocked at 62.5 MHz drew 83 % of their power at this activity with no data activity at all. So the figure is set mainly by the reference rate and the 637 flip-flops, and a wrong activity moves only the rest.

OpenSTA can also propagate activity from the register outputs through the logic. We tried this in a scratch session on the globally routed database of the same run, without wire parasitics, with the registers and the TDC code at 0.1 transitions a cycle and the other inputs still. It gave 8.33 mW at typical against 5.08 mW for the single activity on the same database. The difference is almost all in the logic between registers (3.89 mW against 0.63 mW), where the propagation treats every input as independent and puts up to 57 transitions a cycle on XOR gates deep in the arithmetic, and over 3 on 420 nets. Real glitching lies somewhere between the two, so the arithmetic may draw more than the table shows, by up to about 3.3 mW at typical. Only a gate-level simulation of lock with the routed delays would settle it, and none was run.

## Area

| Figure | Value |
|---|---|
| Cells after routing, without fill | 10949 |
| Cell area after routing, without fill | 138,756 um2 |
| Cells after synthesis | 11415 |
| Cell area after synthesis | 135,619 um2 (23 % in 637 flip-flops) |
| Core | 336,455 um2, 41 % in cells after routing |

The routed count includes the clock trees and the buffers of timing repair and hold repair, less the buffers of synthesis that the repair removed. Both counts will move when the logic changes.

## Earlier records

`make flow` on commit da32cbe (2026-12-24, run folder `build/flow`) gave 0 route violations, +0.395 ns of setup slack at slow and +0.177 ns of hold slack at fast, with 10433 cells in 133,484 um2, in 21.6 minutes and 40.3 CPU minutes. `signoff sim signoff/krinor.toml flow` on the same commit and `flow/run.py` on its working tree gave the same figures in 21.3 and 20.9 minutes (39.7 and 39.0 CPU minutes). Those runs timed the slow and fast libraries only and reported no power.

The earlier record, `make flow` on commit 287bbc1, had -3.317 ns of setup slack at slow with the TDC code decoded behind the falling-edge capture. In the clean-clone CI of 2c44088 (2026-12-24, run folder `build/signoff/krinor/spec/flow/typical`), with the ones counted ahead of the capture, the `flow` bench gave 0 route violations, -0.477 ns of setup slack at slow, +0.187 ns of hold slack at fast, and 10022 cells in 127,859 um2 without fill, in 18.1 minutes and 31.6 CPU minutes.

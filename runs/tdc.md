# TDC: runs and CPU time

Every figure here is from the schematic with estimated wire loads. CPU is the user time of GNU `time -v`, one ngspice process on one thread, with two to four other single-threaded runs on the machine.

## TDC fit alone

The fit is `krinor.fit.tdc` called by a small driver in `build/work/` (not in the tree), `tdcfit.py CORNER FOLDER [NETLIST] [short]`, with the corner headers of the `model` bench runs (`header.spice` of `build/work/model-typical/spec/model/typical` and `build/work/model2-{slow,fast}/spec/model/CORNER` in a copy of the tree, copied to `build/work/hdr/`) and the kit's OSDI models in a `.spiceinit` of the run folder. The short form is the one the `model` bench runs (21 delays up from -260 to +270 ps and 20 back, 5 ns cycles, q read 3 ns after div). The loop form is `fit.tdc_loop`, which the slow row below ran as the driver's default before it had that name (67 delays 8.0 ps apart each way, 16 ns cycles, q read on the falling edge of ref). A try's netlist is a copy of `spice/kr_tdc.spice` in `build/work/var/`. Widths are in steps, with the fit's resolution beside them.

| Circuit | Form | Run folder | Corner | CPU | Step | Offset, mean (up, down) | Width (resolution) |
|---|---|---|---|---|---|---|---|
| eb76862, before the reset (the `model` bench's own fit) | short | `build/work/model-typical/spec/model/typical` | typical | 2.0 min (the bench's count) | 22.68 ps | -4.16 (+0.90, -9.23) ps | 0.447 |
| the same | short | `build/work/model2-slow/spec/model/slow` | slow | 2.0 min (the bench's count) | 31.84 ps | -3.61 (+8.47, -15.69) ps | 0.759 |
| the same | short | `build/work/model2-fast/spec/model/fast` | fast | 2.3 min (the bench's count) | 16.90 ps | +9.15 (+17.09, +1.21) ps | 0.940 |
| c4e5984, reset of `x` | short | `build/work/fit-x1/typical-a` | typical | 163.4 s | 23.57 ps | -8.89 (-8.37, -9.41) ps | 0.044 (0.173) |
| the same | short | `build/work/fit-x1/slow-a` | slow | 157.9 s | 33.17 ps | -12.66 (-11.49, -13.84) ps | 0.071 (0.094) |
| the same | short | `build/work/fit-x1/fast-a` | fast | 137.0 s | 17.62 ps | +4.83 (+5.53, +4.13) ps | 0.079 (0.118) |
| c4e5984 with three offset loads (`var/l3.spice`) | short | `build/work/fit-var/l3-fast` | fast | 137.4 s | 17.43 ps | +15.04 (+14.38, +15.70) ps | -0.076 (0.149) |
| c4e5984 with the clock driver at 3.4u/5.1u (`var/ck34.spice`) | short | `build/work/fit-var/ck34-fast` | fast | 137.0 s | 17.03 ps | +17.12 (+17.03, +17.22) ps | -0.011 (0.176) |
| the same | short | `build/work/fit-var/ck34-slow` | slow | 128.8 s | 32.12 ps | +15.97 (+17.44, +14.51) ps | 0.091 (0.095) |
| the same | short | `build/work/fit-var/ck34-typical` | typical | 133.0 s | 22.80 ps | +5.39 (+5.21, +5.57) ps | -0.016 (0.132) |
| the same with five loads and two trims (`var/ck34l5t2.spice`) | short | `build/work/fit-var/ck34l5t2-fast` | fast | 147.1 s | 17.37 ps | +2.77 (+3.41, +2.14) ps | 0.073 (0.160) |
| the same | short | `build/work/fit-var/ck34l5t2-typical` | typical | 139.6 s | 23.38 ps | -8.22 (-8.23, -8.20) ps | -0.001 (0.163) |
| 800f2a1, five loads and one trim (`var/ck34l5t1.spice`, the committed circuit) | short | `build/work/fit-var/ck34l5t1-typical` | typical | 130.0 s | 23.12 ps | -3.04 (-2.54, -3.54) ps | 0.043 (0.149) |
| the same | short | `build/work/fit-var/ck34l5t1-slow-short` | slow | 120.9 s | 32.65 ps | -4.09 (-3.02, -5.16) ps | 0.065 (0.108) |
| the same | short | `build/work/fit-var/ck34l5t1-fast` | fast | 145.3 s | 17.08 ps | +6.54 (+6.26, +6.83) ps | -0.034 (0.164) |
| the same | loop | `build/work/fit-var/ck34l5t1-slow` | slow | 778.4 s (13 min wall) | 32.25 ps | -6.67 (-4.78, -8.57) ps | 0.118 (0.055) |
| 784b1c9, the same circuit, `SIGNOFF_HEADER=... SIGNOFF_NETLIST=spice/kr_tdc.spice python3 -m krinor.fit tdc_loop .` | loop | `build/work/fit-loop/fast` | fast | 772.0 s | 17.32 ps | +5.51 (+5.32, +5.69) ps | -0.022 (0.082) |
| the same | loop | `build/work/fit-loop/typical` | typical | 806.7 s | 22.99 ps | -5.33 (-6.09, -4.57) ps | -0.066 (0.085) |

Failed and stopped runs: the first two driver runs of `fit-x1` failed in about 1 s, once without the tree on the Python path and once without a `.spiceinit` (ngspice then knows no PSP model). A loop-form run of `ck34l5t1` at typical was stopped by its id after a few seconds, because the short form was wanted there, and its folder was reused for the short run.

## The tdc bench

`PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/krinor.toml tdc --corner slow --samples 0 -j 1 --out build/work/RUNtdcff/tdc-slow`, at 800f2a1.

| Run folder | Corner | CPU | step_ps | offset_ps (up, down) | width_steps | range_ps | dnl_max_lsb | power_uw | hold_fail_cycles | settle_max_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| `build/work/RUNtdcff/tdc-slow` | slow | 816.2 s (13.6 min wall) | 31.8 | -6.38 (-5.52, -7.24) | 0.054 | 972.3 | 0.25 | 121.38 | 134 | 1.812 |

The bench was run at slow only. It is monotonic with no bubble cycle. Before the reset the same bench at slow read 97.75 uW, 42 hold-fail cycles and 1.979 ns (`doc/notes/tdc-offset.md`). The widths of the fit and the bench at slow, on the same circuit, side by side:

| Source | Cycles, spacing | Width (resolution) |
|---|---|---|
| `tdc` bench | 16 ns, 12 ps | 0.054 |
| TDC fit, short form | 5 ns, 26.5 ps | 0.065 (0.108) |
| TDC fit, loop form | 16 ns, 8.0 ps | 0.118 (0.055) |

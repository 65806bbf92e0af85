# TDC flip-flop: threshold depends on the last sample, and slow settling

## Seen

A single sampling flip-flop was characterised in a scratch deck at typical, with the data rising through a line stage and the clock from the TDC's clock driver. The data time at which q changes from 1 to 0 was found with q holding 0 from the cycle before, and again with q holding 1. With the first sizing (0.15u data NMOS, 0.3u evaluation devices, an always-on keeper of 0.15u/0.5u) the two thresholds were 45 ps and 75 ps after the clock, so a tap near the edge keeps its old value over 30 ps, about 1.5 steps. The full-line sweep cannot show this, because it only moves one way.

A flip-flop caught near its threshold also took over 2 ns to reach a rail. In the slow-corner sweep with a weaker 2u keeper, one q bit sat near 0.4 V until 9 ns after the div edge, which is where the logic reads it.

## Cause

When the data rises inside the aperture, node `b` is left part way down. The output stage then fights the keeper on `x`, and the keeper wins for the old state over a wide range of `b`. A weak keeper cuts the hysteresis but leaves nothing to regenerate a middle level.

## Fix

The first stage is faster (data NMOS 0.45u), `b` evaluates faster (0.6u), and the output stage is stronger (0.6u). The keeper is now a full-strength clocked inverter (0.3u/0.45u at minimum length) that is switched off for seven stage delays after each rising `ck` by a NAND of `ck` and its delayed complement. The decision is made with no keeper, and the keeper then regenerates `x`. In the scratch characterisation the worst settling fell to 0.7 ns after the clock and the hysteresis was 11 ps to 18 ps, depending on the length of the off window. The data NMOS loads every tap, so the launch trims were set again afterwards.

Some hysteresis remains, and in the whole TDC it is larger than the single flip-flop showed. We swept div downwards in scratch decks of the bench (21 cycles from +134 ps, 12 ps earlier each cycle, `build/work/blocks/diag/down_CORNER`, schematic, 2026-12-22 and 23) and compared each code boundary with the one in the bench's upward sweep at the same corner (`build/work/blocks/r2/tdc-CORNER-rshunt`). Going down, every boundary sits lower:

| Corner | Step | Boundaries compared | Width, each | Width, mean | In steps |
|---|---|---|---|---|---|
| typical | 21.76 ps | 12 | 21.5 to 34.5 ps | 26.1 ps | 1.2 |
| slow | 30.91 ps | 9 | 33.4 to 46.7 ps | 36.8 ps | 1.2 |
| fast | 15.66 ps | 16 | 9.6 to 22.4 ps | 16.8 ps | 1.1 |
| slow_cold (ss, 1.14 V, -40 C) | 29.97 ps | 9 | 33.3 to 46.8 ps | 40.8 ps | 1.4 |

With 12 ps between sweep points each boundary is known to 6 ps either way, so a single width to 12 ps, and the mean is the better figure. In lock the code therefore moves only after the phase has passed the last boundary by about a step more than a memoryless TDC would need, and the phase error can wander over about two steps with no change of code. That is well inside the lock detector's 3 steps. The `settle` and `loop` benches run the TDC as transistors and include it. The loop model and the noise budget treat the TDC as memoryless, with a wander of one step, so their TDC terms are optimistic by about a factor of two.

In the `tdc` bench the q outputs reach a rail at most 1.18 ns after the div edge at typical and fast and 1.98 ns at slow (`build/work/blocks/r2/tdc-CORNER-rshunt`), because about 0.5 ns of that is the offset delay that centres the line. This misses the 1 ns aim, so the bench's `hold_fail_cycles` counts 22, 42 and 1 cycles that are not steady 1 ns after the div edge, but more than 6 ns are left before the logic reads q.

# Keeper disable from the div edge

## Seen

The keeper was switched off by a NAND of `ck` and `ck` delayed through seven bare inverters, driving `keep` and, through a kit `inv_2`, `keepb`, each with 20 fF of wire and 32 gates. At fast, `keep` was below mid-supply for only 105 ps, from 139 ps after `ck`, and `keepb` never crossed mid-supply, so the PMOS half never switched off (`doc/design_review.rst`, V9). Every flip-flop therefore decided against a keeper that was fully on or still turning off, which is where the boundary widths of 1.1 to 1.4 steps in the table above come from.

## Cause

The pulse started at `ck` itself, so the keeper could not be off before the decision, and seven unloaded stages gave too short a pulse for the slow NAND and `inv_2` to pass into 20 fF lines.

## Fix

The disable now comes from a buffer on the `div` pin (`Xks0`, `Xks1`), about 470 ps ahead of `ck` at typical, and ends five loaded line stages after `ck` rises (`Xkd1` to `Xkd5`, each a line stage with a tap load, so the window tracks the line over the corners). A NAND of the two drives `keepb` directly and `keep` through one more inverter, each through a 2.4u/3.6u inverter (`kr_tdc_invk`) sized for its line. A first try started the pulse from `o1` through a tap-sized inverter and counted twelve stages from there. It was too slow at typical: `keep` fell 14 ps after `ck`, because `o1` leads `ck` by only 365 ps and the small gates on the way took 180 ps of it.

The keeper's clocked devices now sit next to `x` (`MN7` and `MP7` gated by `keep` and `keepb`, `MN8` and `MP8` by `q`). With the keeper off, `x` then sees the same load whatever `q` holds, where before the stack node on the `q` side was connected to `x` or not depending on the old state.

Both keeper halves are fully off (`keep` below 10 % and `keepb` above 90 % of the supply) over these windows around the rising `ck`, in four-cycle scratch runs of the fit's deck with the final circuit (`build/work/kscan/run_CORNER`, schematic, at fa28fd5):

| Corner | div to ck | Off from | Off until | keepb back on (50 %) | keep back on (50 %) |
|---|---|---|---|---|---|
| typical | 471 to 477 ps | 175 to 199 ps before ck | 380 to 381 ps after ck | 402 to 405 ps after | 454 to 457 ps after |
| slow | 653 to 657 ps | 257 to 262 ps before | 536 to 542 ps after | 558 to 563 ps after | 632 to 637 ps after |
| fast | 339 to 347 ps | 115 to 146 ps before | 275 to 298 ps after | 296 to 307 ps after | 334 to 345 ps after |

## Result

The memory is smaller but not gone. The fit now sweeps up and back down over the same delays and gives the boundary width directly (`tdc-offset.md`). At eb76862 it reads 0.447 steps (10.1 ps) at typical, 0.759 (24.2 ps) at slow and 0.940 (15.9 ps) at fast, against 1.1 to 1.4 steps in the down-sweeps above. The aim of 0.3 step is met at no corner.

We also measured the memory directly in a scratch deck at typical (`build/work/kscan/mem_typical_r2`, keeper from `div` with the swapped stack and six offset loads). Each delay was read twice, once after a cycle at -250 ps (every flip-flop near the boundary holding 0) and once after one at +250 ps (holding 1), 4 ps apart from -44 to +8 ps. The boundary from 15 to 16 moved from about -31 ps coming from below to below -44 ps coming from above, and the one from 16 to 17 from about -6 ps to about -16 ps. That is about 10 ps (0.45 step), as the fit reads at typical.

We have not found the remaining cause. The likeliest is the output stage. When `ck` rises, `x` starts to fall through `MN4` and `MN5` while `b` is still precharged, and it recovers only if `b` then falls. A flip-flop that held 0 starts with `x` high, so `x` dips and pulls `b` down through the gate-to-drain capacitance of `MP4` and `MN5`, which helps `b` fall and keep the old 0. A flip-flop that held 1 starts with `x` low and has no dip. A 2.3 fF gate capacitor on `b` (`build/work/kscan/mem_typical_cap`) did not reduce the memory and moved the line's centre by about two codes, so it was not kept. Setting `x` to one level in the part of the keeper window before `ck` would remove the dip's dependence on the old state, at the cost of a pulse on `q` before each sample. That is now done, and the widths are within the fit's resolution (`tdc-memory-reset.md`).

The loop model now takes the fitted width as a hysteresis (`model/kr_tdc_model.sv`, `+tdc_width_steps`). A tap whose reference edge lies within half the width of its sampling instant keeps its last value, so a code moves only once the phase has passed a boundary by half the width in the direction of travel. Its test ramps the delay up and down in 1 ps steps and finds each boundary half a width either side of the memoryless one (`tests/test_tdc_model.py`).

## Runs

All runs are schematic with estimated wire loads, one ngspice process on one thread. The scratch scripts (`kscan.py`, `memory.py`) run the fit's deck with extra saves and are not committed. They use the corner headers that signoff writes (`build/work/kscan/CORNER.spice`, the same text as signoff's `header.spice`). The fits and model runs are listed in `tdc-offset.md`.

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `python3 kscan.py typical` (keeper from `o1`, twelve stages) | `build/work/kscan/run_typical`, since reused | typical | 18.9 s | `keep` fell 14 ps after `ck` and `keepb` rose 20 to 29 ps before it, fail |
| `python3 kscan.py CORNER` (keeper from `div`, seven stages) | `build/work/kscan/run_typical`, since reused | typical | 20.9 s | off from 184 ps before `ck` to 459 ps after |
| `python3 kscan.py CORNER` (five stages, six offset loads) | `build/work/kscan/run_CORNER`, since reused | typical, fast, slow | 26.9, 25.2, 21.7 s | off from 205, 127 and 282 ps before `ck` to 402, 278 and 515 ps after |
| `python3 memory.py typical r2 -20` | `build/work/kscan/mem_typical_r2` | typical | 199 s | about 10 ps of memory at both boundaries crossed |
| `python3 memory.py typical cap -20 6` (2.3 fF on `b`) | `build/work/kscan/mem_typical_cap` | typical | 143 s | no less memory, not kept |
| `python3 kscan.py CORNER` (final circuit) | `build/work/kscan/run_CORNER` | typical, slow, fast | about 25 s each | the table above |

# kr_counters: divider bench far over its time budget

## Seen

The first cut of `kr_counters` had about 830 transistors: seven kit `sg13g2_dfrbp_1` flip-flops for the mode control (two-stage synchronisers on `run_nor` and `sel_nor`), kit `sg13g2_mux2_1` load multiplexers, and ck-clocked copies of `pn` and `ps` for the agreement check. A scratch deck with both prescalers simulated 600 ns at 1 GHz in about 15 minutes at typical, with every node saved. The prescalers alone take about 25 s for 200 ns, so nearly all of the time went into the counters.

## Cause

The PSP model costs about the same for every transistor at every time point, and the divider needs about 60 points a ck period. The bench covers N = 12 to 16 in both modes and both switches at two frequencies, about 800 ck periods in all, so the run time follows the transistor count of the counters.

## Fix

- One flip-flop on each of `run_nor` and `sel_nor` instead of two. The logic behind it has a whole divider period to settle, which is ample for a kit flip-flop.
- The NOR wish, the static stop and the "NOR running" flag are gates on the remaining flip-flops instead of three more flip-flops. The "both prescalers running" flag `c2` comes from two ck-clocked TSPC stages and never changes near the edge that clocks the mode control, so it can be read there directly.
- `pn` XOR `ps` is sampled directly: both outputs have settled by the next ck edge, which is the same condition that the retiming flip-flop needs.
- Pass-gate load multiplexers into the counter flip-flops instead of kit multiplexers.
- The bench saves only the vectors that the post script reads.

This took the counters to about 610 transistors, and one corner of the bench to between 13 and 15 minutes on a loaded machine (814 s at typical in a scratch run of the same deck). That is still well over the five minutes aimed at for one corner. The schedule already holds each N for only two divider periods in each mode, so a shorter run needs fewer transistors in the counters (the kit AND, OR and XOR cells, which are most of what is left) or a shorter schedule.

## Shorter schedule, KLU and a coarser step

In the clean-clone CI of 151aec1 the bench still took about 18 CPU minutes a corner (`runs/ci-cpu.md`), and 23.6 at typical on the loaded machine of 2026-12-24 (`build/work/div-ref-typical`, commit 38880dc). Three changes bring it to 9.5 CPU minutes on the same machine.

- Each N is now held for one divider period instead of two, except the first N = 12 (in which `run_nor` rises) and N = 16 around each switch, where one period runs in the old mode and one in the new. Every N from 12 to 16 is still checked in both modes at both ck rates, with the same code steps (up by one, 16 to 12 and the final 12, 13, 15, 14), and each code still changes in mid-period. What is no longer checked is a second period at the same N for 13 to 15 in either mode. Reset is released at ck edge 8.5 instead of 20.5, three whole divide-by-4 cycles earlier, so the first div edge comes at ck edge 23 and the schedule runs from 39 to 277 (17 periods a run, 34 in all, against 25 and 50).
- The deck sets `.option klu`. On a 60 ns window of the old deck KLU took 78 s against 107 s for the default solver, with the same time points and the same waveforms.
- The step limit is 50 ps instead of 20 ps (and 26.7 ps at 750 MHz). The corners of the ck source are breakpoints, so the steps stay short at each ck edge and grow only later in the period. On the 60 ns window this took 53 s against 78 s, and moved the crossings of `xcnt.dr` by about 8 ps and of `div` by about 2 ps. Without a step limit the time did not drop further (54 s), because the breakpoints then set the steps.

A ck source without breakpoints (the same trapezoid with its corners rounded, as a behavioural source) took 41 s at 50 ps but moved the `xcnt.dr` crossings by about 17 ps, and 74 s at 20 ps. Tightening `trtol` to 1 with no step limit kept every crossing within 0.5 ps of the old deck but took 90 s. Neither is used.

| Figure | Before (20 ps, two periods each) | After (50 ps, one period each) |
|---|---|---|
| ratio_errors | 0 | 0 |
| cycles_checked | 50 | 34 |
| delay_static_ps | 310.1 | 316.9 |
| delay_nor_ps | 411.0 | 420.3 |
| ck_to_div_ps | 169.5 | 173.9 |
| ck_to_div_step_ps | -3.5 | -3.7 |
| power_mw | 0.232 | 0.2339 |

Both columns are from the schematic counters with the extracted NOR counter at typical. The path delays and the ck-to-div delay read 4 to 10 ps later. These runs change the schedule and the step together, but the 60 ns windows below show the same shift from the step alone, and it errs on the side of a longer path. At the other corners the new deck gave these figures (schematic counters with the extracted NOR counter, commit 0ccb349).

| Corner | ratio_errors | cycles_checked | delay_static_ps | delay_nor_ps | ck_to_div_ps | ck_to_div_step_ps | power_mw | CPU |
|---|---|---|---|---|---|---|---|---|
| slow | 0 | 34 | 432.6 | 584.6 | 229.8 | -4.9 | 0.2052 | 497 s |
| fast | 0 | 34 | 253.0 | 315.3 | 130.4 | -2.0 | 0.2686 | 587 s |

The old deck was not run at slow or fast with the extracted NOR counter, so the shift at those corners is not known. The last slow figure on record, 504 ps on the NOR path (`counters-nor-path-delay.md`), had the counter as a schematic. The 584.6 ps is 15 ps inside the 0.6 ns allowed for that path at slow, and about 10 ps of it may be the coarser step. The 6 minutes aimed at are not reached. A 20 ps step with the shorter schedule and KLU would keep the old figures and should take about 12 CPU minutes on this machine, which was not run.

### Runs

Each run was alone on one thread, with the other clones' simulations on the machine. CPU is user plus system time of the whole command.

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml divider --corner typical -j 1` (38880dc) | `build/work/div-ref-typical` | typical | 1417 s | as "Before" above |
| `ngspice -b` on the old deck cut to 60 ns, default solver, 20 ps | `build/work/exp-div` (A) | typical | 107 s | 3723 time points |
| the same with KLU | `build/work/exp-div` (B) | typical | 78 s | 3723 time points, crossings as A |
| KLU, 50 ps | `build/work/exp-div` (C) | typical | 53 s | `xcnt.dr` +7.6 ps, `div` +1.8 ps against A |
| KLU, 100 ps | `build/work/exp-div` (D) | typical | 54 s | `xcnt.dr` +13 ps |
| KLU, 50 ps, rounded ck source | `build/work/exp-div` (E) | typical | 41 s | `xcnt.dr` +17 ps, `div` +7.3 ps |
| KLU, no step limit, `trtol=1`, rounded ck source | `build/work/exp-div` (F) | typical | 90 s | within 0.5 ps of A |
| KLU, 20 ps, rounded ck source | `build/work/exp-div` (G) | typical | 74 s | `xcnt.dr` +2.3 ps |
| `signoff sim signoff/krinor.toml divider --corner typical -j 1`, new deck | `build/work/div-new-typical` | typical | 569 s | as "After" above |
| the same | `build/work/div-new-slow` | slow | 497 s | as in the corner table |
| the same | `build/work/div-new-fast` | fast | 587 s | as in the corner table |

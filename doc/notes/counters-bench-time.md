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

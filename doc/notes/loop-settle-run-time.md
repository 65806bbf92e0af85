# Settling run slowed by the TDC and the bridged ring

## Seen

The first settling run at typical (2026-12-22 19:34, `build/work/loop/st1`, TDC, output multiplexer and spine buffer on transistors, fitted ring and divider in d_cosim) simulated about 130 ns a minute before the ring started and about 30 to 50 ns a minute after. It had reached lock qualification at 1.01 us after 19 minutes and was stopped, because the whole run needs about 1.6 us.

## Cause

Three copies of the same deck, each run for seven minutes beside each other, split the cost:

| Deck | Simulated in 7 min |
|---|---|
| as above | about 420 ns |
| ring not bridged to the multiplexer | 674 ns |
| TDC replaced by resistors on `q`, ring bridged | 2194 ns |

The TDC sets most of the cost. Every reference edge runs four 32-stage lines and every divider edge clocks 32 flip-flops, and each of those time points solves the whole matrix. The ring's edges, bridged out of Icarus at 2 GHz, add their own time points to that matrix. A larger largest step (250 ps with `trtol=1`) changed nothing, since the TDC's edges set the step.

## Fix

- The bench top passes `ck` to the transistor multiplexer from the first low phase after `sel_ring` rises. Before that the multiplexer only resynchronises a low `sel_ring` in the `ck` domain, so its state is the same with or without the edges.
- The register writes start one cycle earlier, and the run uses a lock count of 16 (LOCK_CODE 2) and a 4-cycle NOR window. A lock count of 8 cannot be used, because `kr_lockdet` stops counting good cycles at the lock count and the sequencer leaves ACQUIRE only once the loop has been good for 16 cycles (seen in the 20:01 runs at typical and slow, which sat in ACQUIRE for 800 ns with the error at one step).
- The settling run fits only the ring and the divider, and takes the TDC's nominal line to place its start. Its bias is a preset voltage, already settled, so the fit skips the 1.5 us bias run.

The run still takes longer than the 10 to 15 minutes we aimed at. `runs/loop-cpu.md` has the times.

# Phase probe without the TDC started from a different operating point

## Seen

To save CPU, the transistor run's phase probe was tried on a copy of `kr_pll` without the TDC, with its two input inverters left on `ref` and `div`. At typical it found the first divider edge within 0.01 ps of the whole netlist's and took 70 s against 147 s (`build/work/coord/probecost`, schematic). At fast, in the run of 06:53 on 2026-12-23 (loopB, a copy of the tree at beb3973 with changes never committed, `runs/loop-cpu.md`), its operating point had `div` high at time zero, so the probe's stop condition fired at once. The bench failed on a probe with fewer than two samples.

## Cause

The counters and prescalers are not in the init run's snapshot. They start from the operating point of the deck they are in, and with the counters held in reset that point is not unique. Taking the TDC out of the matrix was enough to send the solver to another state. A probe whose counters start elsewhere than the run's no longer tells where the run's first divider edge comes.

## Fix

The probe keeps the whole netlist, so that it and the run share one operating point and differ only in the reference delay. Only the init run, whose counters play no part, is cut down.

# Output NAND shortened the high phase

## Seen

With a 50% stand-in ring the spine duty was 48.5% at typical, so the multiplexer alone took 1.5 points of the duty budget.

## Cause

The output NAND had 2 um pull-ups against two 2 um pull-downs in series. Its falling edge was faster than its rising edge, and the gate before it (clock NAND) is nearly balanced, so the high phase was cut by about 15 ps.

## Fix

The pull-ups of the output NAND are 2.6 um (P/N 1.3). In the glitch bench the path from `ck` to the spine now adds between 0.1 and 0.5 points of duty at the three corners, and the spine duty follows the ring's own duty.

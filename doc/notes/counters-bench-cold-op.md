# divider bench: no operating point at ss and -40 C

## Seen

At the slow-and-cold crossing (ss, 1.14 V, -40 C, resistors and capacitors wcs) the `divider` bench stopped before its first time step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, ngspice reported "Transient op failed, timestep too small" with trouble at node `ck`, and both transients (1.0 GHz and 750 MHz) ended with no data (`signoff sim -j 1 build/work/blocks/crossings.toml divider --corner slow_cold`, 2026-12-22 19:30, 3.0 CPU minutes). At slow, typical and fast the same deck had run.

## Cause

At -40 C the off transistors of the ss corner leak so little that the dynamic nodes of the counters' TSPC stages, which nothing drives at time zero, are left without a defined voltage. The matrix is then nearly singular and none of the stepping methods can find the operating point. A scratch `op` of the same netlist (`build/work/blocks/divop`) ran for 6.7 CPU minutes without a result.

## Fix

The deck sets `.option rshunt=1e12`, a 1 TΩ shunt from every node to ground. The scratch `op` then converged in 3.6 s. The shunt draws at most 1.3 pA, which moves a 1 fF node by 1.3 mV in a 1 ns ck period, so it changes none of the bench's figures by a visible amount.

## Result

With the shunt, the slow-and-cold crossing gave no ratio errors in 50 periods, 414.1 ps on the static path, 492.3 ps on the NOR path and 220.9 ps from ck to div (`build/work/blocks/cross/divider-slow_cold`, 2026-12-22, 15.6 CPU minutes). The bench was started again at typical and slow with the shunt, and not at fast. `runs/crossings.md` records those runs.

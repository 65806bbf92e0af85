# glitch bench: no operating point at ss and -40 C

## Seen

At the slow-and-cold crossing (ss, 1.14 V, -40 C, resistors and capacitors wcs) the `glitch` bench stopped before its first time step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, ngspice reported "Transient op failed, timestep too small", and every transient of the band bisection and the main run ended with no data (`signoff sim build/work/dco/cross.toml glitch --corner slow_cold -j 1`, scratch configuration with the crossing corners, 2026-12-22, 7.7 CPU minutes). The same deck runs at typical, slow and fast.

## Cause

The bench holds `kr_counters` in reset on the ring's `ck`, as the divider bench does, and that bench failed at the same crossing for the same reason: at -40 C the ss devices leak so little that the undriven dynamic nodes of the TSPC stages have no defined voltage at time zero, so the operating point matrix is nearly singular (`counters-bench-cold-op.md`).

## Fix

`benches/glitch.sp` sets `.option rshunt=1e12`, as the divider bench does. A 1 TΩ shunt on every node draws at most about a picoampere and moves no figure of the bench visibly. With it, an operating-point run of the same deck at slow_cold converged in 9.4 CPU seconds (`build/work/blocks/r2/glitchop-slow_cold-rshunt`, 2026-12-23).

## Result

The bench then ran to its figures at slow_cold and at the other crossings (`runs/crossings.md`). At slow_cold and fast_hot_low it misses `glitch_pulse` on a pulse that the reset trims, not on the operating point (`outmux-reset-cut.md`).

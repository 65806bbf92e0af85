# dco bench slowed by the counters as ck load

## Seen

With the real next stages on `ck` (both prescalers, the output multiplexer and `kr_counters` held in reset), each of the 128 short runs of the `dco` bench took about 35 s instead of 5 s at typical, because every operating point needed ngspice's source stepping. The band table would have taken over an hour a corner.

## Cause

`kr_counters` holds many true-single-phase-clocked loops whose state is not defined at the operating point with `ck` parked, so the solver has to step its way in on every run.

## Fix

The `dco` bench keeps the real prescalers and the real output multiplexer on `ck`, and stands in for the counters' ck input (14.4 fF, measured) with an inv_4 and an inv_2. The `glitch` and `divider` benches keep the real counters, so the ring is loaded by them there.

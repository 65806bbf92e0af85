# Model bench stopped by its own band-step monitor after a 20 mV supply step

## Seen

In the clean-clone CI of 8cffe4d the `model` bench at slow exited 1, because its supply-step run at
N = 16, +20 mV stopped on the monitor in `model/top/kr_model_top.sv`: "band 6 to 7 in lock, fine 111 for 0
cycles near a rail". The step had thrown the loop out of NOR mode, the reference-loss path had kept the
output on the ring (RECOVER, then START with the band kept), and the acquisition then stepped the band by
one. Every other model row at slow had been read (lock 16.61 us, jitter 14.73 ps).

## Cause

The monitor counted the cycles in which the output fine code sat within 16 codes of a rail, while
`kr_filter` steps the band once the integral has sat in its 8-code rail zone for 32 cycles. After a large
phase error the proportional term stands between the two: the integral was in its zone while the output
code read 111, one code outside the monitor's zone, so the monitor saw a step with no rail dwell.

## Fix

The monitor reads the zone on the integral (`ctrl.integral`), still 16 codes deep, so any step that the
filter's rule allows passes it and a step without rail dwell still stops the run. Rerun on the fits of
that CI's slow corner (a scratch driver of `krinor.model.supply_run`), the four 20 mV runs ran to their
ends and read "not held", as `supply_step_held_mv` expects.

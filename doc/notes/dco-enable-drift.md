# DCO frequency drifting for 40 ns after enable

## Seen

In the first enable scheme the starving gates were cut from `vbn` and `vbp` by pass gates and parked at the rails while `en` was low. After `en` rose, the period fell from 1454 ps to 987 ps over 35 cycles and was still moving at 40 ns (band 20, typical). A bench that times 16 cycles per code could not wait that long at 128 codes.

## Cause

The starving gates are large (3 x 12 um NMOS, 3 x 32 um PMOS at 0.26 um, about 100 fF and 250 fF). Connecting them to the 0.5 pF filter capacitors shared charge and pulled the bias by up to 0.3 V, and the bias outputs (20 uA diodes) took tens of nanoseconds to recover.

## Fix

- The starving gates take `vbn` and `vbp` directly. The ring is stopped like a NAND ring: a series NMOS on `en` in stage 1's pull-down path and a PMOS on `en` that holds n2 high. With `en` low the ring parks at n2 high, n3 low, n1 high, so `ck` is low. A small NMOS on the inverted `en` holds n3 low when the bias is off as well.
- The bias output branches run at 60 uA instead of 20 uA, which shortens their recovery from the ring's coupling through the starving gates.

With the bias of that time the period was within 0.3% of its final value from the fifth cycle and within 0.1% after about ten. The bias now has a 200 kOhm and 2 pF filter on each output, and the ring still reads up to 1.2 % fast over its first ten periods after release (band 0 at fine 0, typical, 2026-12-22, `build/work/dco/band0-run`), so the `dco` bench now waits fifteen periods after release before it times anything (`dco-bench-time.md`).

# kr_presc_nor: slow internal clock in the first cut

## Seen

The first cut of `kr_presc_nor` divided correctly at typical, but its ck-to-out delay at 1 GHz was 212 ps. Of that, 101 ps went from the `ck` pin to the internal clock `cki`, whose 10-90% rise took 85 ps.

## Cause

`cki` drives the clocked gates of all three flip-flops (about 8 µm of gate, near 20 fF with the wire), and the gate's 2 µm PMOS was too weak for it. The `ck` inverter in front of it was sized 1 µm / 0.5 µm.

## Fix

The `ck` inverter went to 2 µm / 1 µm and the gate's PMOS to 4 µm, with the NMOS stack at 3 µm. The delay at 1 GHz dropped to 177 ps at typical. This adds about 3 fF at `ck` (6 fF in all), which the DCO tap buffer drives easily. At the slow corner `ck` to `cki` still takes about 110 ps, which is the largest part of the 255 ps delay there.

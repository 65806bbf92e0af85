# kr_presc_nor: slow internal clock in the first cut

## Seen

The first cut of `kr_presc_nor` divided correctly at typical, but most of its ck-to-out delay went from the `ck` pin to the internal clock `cki`, whose rising edge was slow.

## Cause

`cki` drives the clocked gates of all three flip-flops (8.3 µm of gate), and the gate's 2 µm PMOS was too weak for it. The `ck` inverter in front of it was sized 1 µm / 0.5 µm.

## Fix

The `ck` inverter went to 2 µm / 1 µm and the gate's PMOS to 4 µm, with the NMOS stack at 3 µm. The larger inverter adds gate load at `ck`, which the DCO tap buffer drives easily.

## Result

With the `nor` bench's clock (an `sg13g2_inv_1` and an `sg13g2_inv_2`, see `nor-bench-range.md`), `ck` to `cki` still takes about half of the ck-to-out delay at 1 GHz, because the clock edge at the pin is itself slow:

| Corner | ck rise to `cki` rise | ck rise to `out` rise |
|---|---|---|
| slow | 165.1 ps | 312.7 ps |
| typical | 118.5 ps | 224.8 ps |
| fast | 86.6 ps | 166.1 ps |

These are raw runs of the bench's circuit (`build/work/blocks/nor/CORNER_1000_4`, schematic, 2026-12-22). The first cut was not run again, so no figure is given for it.

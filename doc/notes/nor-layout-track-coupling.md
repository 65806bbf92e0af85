# kr_presc_nor layout: coupling between long channel tracks

## Seen

The first drawing of `kr_presc_nor` that passed DRC and LVS put every signal net on a Metal3 track in the channel, at the minimum pitch of 0.42 µm. Its extraction gave 71.8 fF of wiring in all, and 22.1 fF on `cki` alone, where the schematic had estimated 3 fF. Most of it was coupling between neighbouring tracks, for example `cki` to `enb` 6.3 fF, `cki` to `q2` 4.0 fF, `q2` to `q3` 4.3 fF and `q3` to `en` 6.6 fF.

## Cause

The block is one row of 31 device slots, 42.9 µm long. `cki`, `en`, `enb` and `q3` each run most of that length, and `q2` over a third of it, so neighbouring tracks ran side by side for tens of micrometres with 0.22 µm between them. Metal3 is thick enough that this sidewall coupling outweighs the capacitance of the track to the substrate.

## Fix

Reordering the Metal3 tracks alone, so that `cki` and `qb2` had only the static `en` and `enb` beside them, took `cki` only to 20.9 fF, since coupling to a quiet net still loads it. The long switching nets therefore moved up. `q2`, `q3`, `qb2` and `ckb` run on Metal4 and `cki` on Metal5, each above a track that Metal3 leaves free, with a via stack at every drop. `qb2`, which sets f_max, lies between `en` and `enb`, so no clock runs beside it. The block kept its size (667.13 µm² in `signoff run signoff/kr_presc_nor.toml --only drawn`).

## Result

Sum of the capacitors on each net in `build/extracted/kr_presc_nor.spice` (`signoff extract signoff/kr_presc_nor.toml`, extracted layout, 2026-12-23):

| Net | All on Metal3 | As drawn now |
|---|---|---|
| cki | 22.1 fF | 16.5 fF |
| q3 | 14.9 fF | 6.0 fF |
| q2 | 9.9 fF | 4.0 fF |
| qb2 | 8.2 fF | 8.5 fF |
| all wiring | 71.8 fF | 58.0 fF |

`qb2` gained a little from its via stacks. The rest of `cki` is its twelve Metal2 drops and the Metal5 trunk itself, which is set by the length of the row.

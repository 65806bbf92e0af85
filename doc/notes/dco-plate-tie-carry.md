# Equal plate ties that narrowed the carry into bit 5

## Seen

The first form of the plate ties (`dco-band-switch-stress.md`) gave band bits 3 to 5 the same PMOS as the old pull-ups, 0.15 um by 1 um, with its source moved from VDD to the plate's ring node. The `dco` bench then read a smallest overlap of 10.13 % at slow (band 31), against 20.22 % with the pull-ups (band 15), and 31.07 % at typical (band 31), against 36.19 % (band 55). The limit of 10 % still held, by 0.13 points. The other carries moved the other way. At slow the overlap at the carries into bit 3 (bands 7, 23, 39 and 55) rose by about 20 points, at those into bit 4 (15 and 47) by about 4 points, and at the carry into bit 5 (31) it fell by 16.6 points, from 26.7 %. The runs are schematic `dco` bench runs at commit 405cbdd (`runs/dco-plate-tie.md`).

## Cause

A tie conducts while its node is high, and its gate then loads the node through the channel. Every tied bit that is off adds the same load, whatever its size, so the off-state load of bits 3 to 5 was no longer binary. Each tied bit's step shrank by the same amount. A carry into bit 3 loses one tie's load and gains overlap. At a carry into bit 4 one tie replaces another. At the carry into bit 5, bits 3 and 4 turn off as bit 5 turns on, so the load of one more tie is added to the band step and the overlap falls.

The lower mean level of the tied plates also raises the junction load of each off switch, in proportion to its size. That part keeps the binary weights and widened every carry's overlap by about 4 points at slow.

## Fix

The ties are weighted with their bits (0.15, 0.3 and 0.6 um wide), so their load follows the binary weights, and they are 0.5 um long, which halves the gate of each unit. A probe at slow (kr_bias and kr_dco alone with codes through kit buffers and an inv_4, an inv_2 and 25 fF on ck, 60 ns a code, not in the tree) read the overlap at band 31 as 11.0 % with the equal ties, 46.4 % with weighted ties 1 um long and 36.4 % with weighted ties 0.5 um long. The last form is in `spice/kr_dco.spice`, and the `dco` bench with it reads its smallest overlap as 27.04 % at slow (band 1), 44.01 % at typical (band 0) and 56.09 % at fast (band 0) (`runs/dco-plate-tie.md`).

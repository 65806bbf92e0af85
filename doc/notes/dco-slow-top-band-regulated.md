# DCO top band under 1250 MHz at slow on the regulated supply

## Seen

With the ring on `vdd_ring` (1.040 V at slow, 0.915 of `vdd_bias`) and the bottom plates of band bits 3 to 5 tied to their ring nodes, the `dco` bench at slow read `f_max_mhz` (band 0, fine 0) as 1206 MHz at f990824 (schematic, `runs/dco-regulated.md`). The `dco_high` row, at least 1000 MHz, passed, but the schematic must keep 1250 MHz at slow, so that a drawn ring with its wiring still covers 1 GHz. 1.0 GHz sat in band 3.

## Cause

The bench last read the top band at slow on the regulator as 1320 MHz (b1c3763, `runs/ldo.md`). Two changes since then took that margin together:

- The plate ties replaced the pull-ups to VDD. A tie that conducts puts its gate and its plate's junction on the ring node, which cost band 0 about 6 % at slow on `vdd_dco` (1402 against 1499 MHz, `runs/dco-plate-tie.md`).
- The regulator's level at slow fell from 1.046 to 1.040 V when it moved from `vbn` to `vdd_bias`.

A scratch probe of band 0 at slow (below) shows that the ties' gate is most of their cost. The ring ran at 1204 MHz with the ties, 1274 MHz with them removed, and 1150 and 1057 MHz with ties 1 and 2 um long.

## Fix

The starving devices are wider, at the same lengths. The PMOS go from 32 to 40 um (ten fingers), the NMOS from 12 to 16 um, and the enable device in series with the first stage's NMOS follows its starving device to 16 um. The band bank and its ties stay as they are, because their carry into bit 5 and the plates' settling were tuned and run at those sizes.

The scratch probe (the `dco` bench's netlist at slow with `kr_dco` swapped, band 0, fine 0, read over 40 to 60 ns) gave these tries:

| Change from f990824 | Band 0 at slow |
|---|---|
| none | 1204 MHz |
| inverter PMOS 8 to 10 um | 1218 MHz |
| NMOS starving 12 to 16 um | 1237 MHz |
| PMOS starving 32 to 40 um | 1244 MHz |
| PMOS starving 32 to 48 um | 1271 MHz |
| PMOS starving 40 um, NMOS starving 16 um | 1278 MHz |
| the same with the enable device at 16 um (the fix) | 1284 MHz |
| ties 0.13 um long | 1248 MHz |
| ties 0.13 um long, PMOS starving 40 um | 1290 MHz |

A wider inverter PMOS does little, because it loads the stage before it as much as it speeds its own. Shorter ties would work as well, but they change the ties' conduction, which sets the carry into bit 5 (`dco-plate-tie-carry.md`).

With the fix the `dco` bench at slow reads 1287 MHz (a31c197, which also holds the band line capacitors of `dco-band-line-kick.md`). Every band runs 7 to 9 % faster at every corner, 1.0 GHz moves from band 3 to 4 at slow, 12 to 15 at typical and 28 to 33 at fast, the fine step near 1 GHz falls from 0.455 to 0.412 MHz at typical, 0.486 to 0.476 MHz at slow and 0.379 to 0.347 MHz at fast, and the power near 1 GHz rises by 0.4 % at slow, 3.6 % at typical and 4.3 % at fast (`runs/dco-regulated.md`). The loop model with the wider devices and the regulator's kick fixed (b74e37a, `runs/jitter-sources.md`, outside CI) locked at every corner with the gain trim passing and read `jitter_ps` 9.94 / 15.78 / 9.37 ps at typical / slow / fast; with the TDC's reset of 48efff2 it read 8.79 / 12.17 / 6.56 ps. The drift deck at typical settles after enable and after band changes as it did before the change (768 against 772 ns, `runs/dco-regulated.md`), and it has not been run at slow or fast.

# Plate pull-ups that loaded the band bank

## Seen

The first version of the plate pull-ups (`dco-band-plate-drift.md`) gave every band bit its own PMOS to VDD, with lengths chosen so that the plate's time constant stayed near 20 ns: 8 um for bits 0 to 2, then 4, 2 and 1 um, all 0.15 um wide. The creep was gone, but the `dco` bench at typical (`build/work/dco/bench3-typical-v1`, schematic, 2026-12-22) read `f_max_mhz` 1845 against 2068 before, a fine range at 1 GHz of 25.3 MHz against 48.9, and an overlap of -381% at band 0, so `dco_overlap` was missed.

## Cause

A PMOS that is on carries its whole gate capacitance on its channel, and half of it sits on the plate. An 8 um by 0.15 um gate is about 1.2 um2, which is several times the 4.35 fF plate of bit 0. The small bits then loaded their ring node almost as if they were on, the band table lost its binary weights, and the fine DAC's share of the node capacitance fell.

## Fix

Only bits 3 to 5 have a pull-up, each 0.15 um by 1 um. Its gate is small against those plates (35 to 139 fF), and the creep that bits 0 to 2 leave is small because they hold 7 of the 63 junction units. The `dco` rows hold at the three corners with this version (`runs/crossings-dco.md`).

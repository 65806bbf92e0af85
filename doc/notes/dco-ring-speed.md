# DCO ring too slow at the slow corner

## Seen

The first ring used inverters with both devices at twice the minimum length (0.26 um), single-finger devices, and starving devices biased at 0.8 V. It ran at 430 MHz in band 0 at typical, far below the 1070 MHz needed at the slow corner. Without band bank, fine DAC or starving, a ring of 0.26 um inverters still reached only 1330 MHz at slow (ss, 1.14 V, 125 C) and 1880 MHz at typical, which leaves no room for the bank's off-state load.

## Cause

The PMOS is weak in this process. At L = 0.26 um and |Vgs| = 1.2 V it carries about 90 uA/um at typical, against 300 uA/um for the NMOS, and about 27 uA/um at |Vgs| = 0.8 V. Wide single-finger devices also put their full drain junctions on the ring nodes.

## Fix

- The inverter PMOS is at minimum length (8 um, 0.13 um), the inverter NMOS stays at 0.26 um for flicker. The starving devices are both at 0.26 um.
- The starving gates sit near 0.9 V from the rails (light starving), set by the bias block.
- Every wide device is split into fingers with shared drains.

Band 0 at the slow corner now runs at 1497 MHz with the full bank and fine DAC.

# Band code lines kicked above the ring's supply at a code change

## Seen

With the band and fine code buffers on `vdd_ring`, the `dco` bench at fast read `switch_stress_run_v` as 1.305 V at f990824 and 1.310 V at 5d47a67, on the switch of bit 0 on n3 (`xmb3_0`), gate above plate, in the run of bands 0 to 7 (schematic, `runs/dco-regulated.md`). The figure every cycle stayed at 1.208 and 1.213 V. A scratch run of that group at fast showed the line `band0` peaking at 1.253 V at a code change, `band1` at 1.233 V and `band2` at 1.210 V, while `vdd_ring` stayed between 1.143 and 1.153 V.

## Cause

When the kit buffer's output falls, its output stage's input rises first, and the output devices' gate-drain capacitance lifts the output before the NMOS pulls it down. The kick goes with that capacitance against the line's load. The line of bit 0 carries only its three switch gates, 0.3 by 0.13 um each (about 0.12 um2), so it rose 0.1 V above the buffer's supply. At the same moment the plate of an on switch dips about 0.06 V below ground through the switch's on-resistance (`dco-band-switch-stress.md`), and the two add to 1.31 V for a few tens of picoseconds.

## Fix

Each of the lines of bits 0 to 2 has a 4 by 0.5 um NMOS capacitor (2 um2) to ground. The same scratch run with 0.5, 1 and 2 um2 on each line read the peak of `band0` as 1.202, 1.184 and 1.169 V, and with 2 um2 `band1` and `band2` peak at 1.167 and 1.165 V. A buffer with a slower output stage would also do, but the kit's `buf_1` is what both the bench and `kr_pll` place. With the capacitors the `dco` bench reads `switch_stress_run_v` as 1.178, 1.113 and 1.229 V at typical, slow and fast (a31c197, `runs/dco-regulated.md`), and the figure every cycle is unchanged.

The line of bit 3 carries 1.16 um2 of switch and tie gate, near the 1 um2 case above, and bits 4 and 5 carry more, so they have no capacitor. The bench holds bits 3 to 5 still inside each of its runs, so their kick is not in `switch_stress_run_v`. A scratch run at fast toggled them from band 0 every 4 ns with bits 0 to 2 at 0 and fine 0. The line `band3` peaked at 1.188 V, `band4` at 1.171 V and `band5` at 1.161 V, and the largest voltage on their switches and ties was 1.207 V, gate above plate on the bit-3 switches of n2 and n3 (a31c197, `runs/dco-regulated.md`).

# Band switches above their rating with the plates pulled to VDD

## Seen

With band bits 3 to 5 off, a weak PMOS held each bottom plate near VDD while the MIM capacitor coupled the ring node's swing onto it. The plate rode up to about VDD + 0.4 V, so the off switch, a 1.2 V NMOS with its gate at 0 V, saw about 1.7 V from drain to gate every cycle. The plates on n3 start at VDD while n3 is parked low, so in the first cycles after the ring's release they went higher still. The `dco` bench with the stress figure below, run on the pulled-up circuit at fast, read 1.71 to 1.72 V every cycle on the off switches of bits 3 to 5 on n1 and n2, and 1.75 to 1.98 V on those of n3 (1.61 to 1.62 V and 1.66 to 1.90 V at typical). Over the whole sweep the bit-5 switch on n3 saw 2.26 V (`runs/dco-plate-tie.md`). Thin-oxide devices must stay within 1.26 V, the highest supply of the corners.

## Cause

A DC path to a fixed rail sets the plate's mean, and the MIM adds the node's swing to it. With the mean near VDD, the top of the swing lies above VDD by about half the swing that the MIM passes. A tie to any fixed level does the same beyond that level, so a mid-supply tie would keep the plate inside the rails only while the swing stays under the supply.

## Fix

The PMOS's source moves from VDD to the plate's own ring node, and its gate stays on the band bit. While the bit is off, the PMOS conducts when the node is high and sets the plate to the node's top, and the plate then follows the node down through the MIM. The plate therefore stays inside the node's own swing, and the off switch sees at most the node's top from drain to gate. While the bit is on, the gate is at VDD and neither terminal is above it, so the tie is off. The ties are weighted with their bits and 0.5 um long, because equal ties upset the carry into bit 5 (`dco-plate-tie-carry.md`).

A high-value resistor from each plate to its node was tried first, in a probe at fast (kr_bias and kr_dco alone, codes through kit buffers, an inv_4, an inv_2 and 25 fF on ck, 25 ns a code, not in the tree). A 0.5 by 44 um `rhigh` (about 130 kOhm) held the off plates inside the rails as well, but its own capacitance, about 2 fF at each end, sits on the node and on the plate. Band 0 at fine 0 fell from 2839 MHz with the pull-ups to 2424 MHz (-15 %), and band 36 from 1021 to 968 MHz. A PMOS tie of the pull-up's size gave 2677 and 999 MHz in the same probe.

## Measured

The `dco` bench saves the band plates and the code lines and, for each of its eight runs, takes the signed extremes between every pair of terminals of every band switch, plate tie, fine-DAC device and fine-line capacitor. `switch_stress_v` is the largest of them over the settled part of every slot, so it is the stress that repeats every cycle at a code. `switch_stress_run_v` takes the whole run, with the start from the parked ring and every code change. The run folder's `dco_stress.csv` gives each device's worst. The figures below are from the schematic, at commit f78d029 (`runs/dco-plate-tie.md`), with the ring and the code buffers still on `vdd_dco`.

| Every cycle | typical | slow | fast |
|---|---|---|---|
| off switch of bits 3 to 5, plate above gate | 1.183 V | 1.129 V | 1.236 V |
| off switch of bits 0 to 2, plate above gate | 1.092 V | 1.051 V | 1.133 V |
| on switch of bits 3 to 5, gate above plate | 1.246 V | 1.187 V | 1.309 V |
| on switch of bits 0 to 2, gate above plate | 1.265 V | 1.209 V | 1.327 V |
| plate tie, any pair | 1.207 V | 1.143 V | 1.266 V |
| fine-DAC device | 1.187 V | 1.126 V | 1.240 V |
| fine-line capacitor | 1.223 V | 1.161 V | 1.286 V |
| `switch_stress_v` | 1.265 V | 1.209 V | 1.327 V |
| `switch_stress_run_v` | 1.361 V | 1.288 V | 1.428 V |

The off switches of bits 3 to 5 stayed within 1.26 V at every corner.

On `vdd_dco` the figure every cycle read 1.265 V at typical and 1.327 V at fast, above 1.26 V, for two reasons that the ties do not touch:

- An on switch holds its plate at 0 V only through its on-resistance. On each falling edge of the node the MIM pulls the plate below ground by up to about 65 mV at fast, while the gate sits at the code line's supply. Every bit's switch has the same on-resistance against its capacitor, so every on switch sees this, most of all at the fastest bands. The tie of an on bit sees the same from its gate to the node.
- The fine code lines follow n1 a little through the fine-DAC gates, so a line at its supply rises above it (`dco-fine-line-bounce.md`).

## On the regulated supply

The ring, its band bank and the band and fine code buffers now run from `vdd_ring` (`ldo-design.md`), 1.094, 1.040 and 1.148 V at typical, slow and fast, so every gate and plate sits about 0.1 V lower against the 1.26 V rating. Both mechanisms remain, but now on top of the ring's own supply. At a code change each kit buffer also kicks its line above its supply, which reached 1.31 V across the bit-0 switches at fast until the lines of bits 0 to 2 got their own capacitors (`dco-band-line-kick.md`). With those capacitors and the wider starving devices of `dco-slow-top-band-regulated.md`, the `dco` bench reads (schematic, a31c197, `runs/dco-regulated.md`):

| Largest voltage | typical | slow | fast |
|---|---|---|---|
| on switch of bits 0 to 2, gate above plate, every cycle | 1.158 V | 1.111 V | 1.213 V |
| off switch of bits 3 to 5, plate above gate, every cycle | 1.081 V | 1.034 V | 1.129 V |
| plate tie, any pair, every cycle | 1.139 V | 1.088 V | 1.194 V |
| fine-line capacitor, every cycle | 1.113 V | 1.060 V | 1.169 V |
| `switch_stress_v` | 1.158 V | 1.111 V | 1.213 V |
| `switch_stress_run_v` | 1.178 V | 1.113 V | 1.229 V |

Both figures are within 1.26 V at every corner, with 47 mV left at fast every cycle and 31 mV over the whole run. The on switches' plate dip on top of `vdd_ring` sets both at fast, so the margin shrinks one for one with a higher regulated level. Over the whole run the switches of bits 0 to 2 also see their floating plates pushed below ground when a bit turns off while its node is high, and the gate rising again before the switch has pulled the plate back to 0 V.

The bench changes only bits 0 to 2 inside each of its runs, so a code change of bits 3 to 5, which band search makes, is not in the run figure. A scratch run at fast that toggled them read at most 1.207 V on their switches and ties (`dco-band-line-kick.md`).

# kr_presc_nor: NOR-type 4/5 counter

`kr_presc_nor` is the synchronous 4/5 counter of "A NOR-type High-Speed Dual-Modulus Prescaler" (section III.1, Fig. 4 and 6). It has three flip-flops. D1 and D3 are ratioed NOR flip-flops, where the NOR gate is merged into the flip-flop's input stage as parallel NMOS against a clocked PMOS load. D2 is a ratioed TSPC D flip-flop. With `sel4` high only D1 and D2 take part in the count and it divides by 4. With `sel4` low all three do and it divides by 5.

## Ports

| Port | Dir | Function | Input capacitance (typical, measured) |
|---|---|---|---|
| ck | in | clock from the DCO tap buffer | 6.0 fF |
| sel4 | in | high divides by 4, low by 5 | 1.7 fF |
| en | in | low parks the counter, high runs it | 9.5 fF |
| out | out | divided clock, high for two ck cycles | drives one TSPC clock input |
| VDD, VSS | supply | | |

The capacitances are charge over swing for a 50 ps edge from an ideal source, scratch runs at the typical corner.

## Counter

The next states are q1' = NOR(q2, q3), q2' = q1 and q3' = NOR(qb2, sel4), so q3' = q2 and not sel4. `out` is q2, taken through its own inverter from `qb2`, so that the load on `out` stays off the D2-to-D1 loop. Counting ck rising edges from the one that makes `out` rise (E0):

| Edge | q1 q2 q3 after it, sel4 high | q1 q2 q3 after it, sel4 low |
|---|---|---|
| E0 | 1 1 0 | 1 1 0 |
| E1 | 0 1 0 | 0 1 1 |
| E2 | 0 0 0 | 0 0 1 |
| E3 | 1 0 0 | 0 0 0 |
| E4 | 1 1 0 (next E0) | 1 0 0 |
| E5 | | 1 1 0 (next E0) |

`out` is high for two ck cycles in both moduli and low for two or three, as in section III.1.3 of the paper. Only the sample of `sel4` taken at E2 matters. At E1 the NOR in D1 sees q2 high anyway, and at E3 and E4 q2 is low. Every unused state of the three bits leads into the count within two edges.

## Flip-flops

Each flip-flop is three stages on one clock, `cki`:

1. Ratioed input stage. A 0.5 µm PMOS clocked by `cki` is the load, and 1.0 µm NMOS on each input pull down in parallel. While `cki` is low the node is the NOR of the inputs. While `cki` is high the PMOS is off and the node can only fall.
2. Precharged stage (PMOS precharge, NMOS stack of the input node and `cki`). It samples the input node on the rising edge.
3. Output stage (PMOS from the precharged node, NMOS stack of `cki` and the precharged node). It holds while `cki` is low.

D2 has one input and adds an inverter from its stage-3 node `qb2` to `q2`. As section III.1.4 suggests, D1 and D2 were sized for the divide-by-4 loop, D3 is a second copy of D1, and D2's output stage is a little larger (1.5 µm and 1.0 µm against 1.0 µm and 0.8 µm) because it carries three loads.

The ratioed stage must pull its node well under the next stage's threshold while `cki` is low and an input is high (section III.2 and IV). With the NMOS at twice the PMOS width, V_OL is 0.09 V at typical and slow and 0.11 V at fast, against an NMOS threshold near 0.4 V. The paper's Table 1 gives NOR widths of about 1.25 times the PMOS at 5 V. We kept the wider NMOS because the extra input load costs nothing we need here.

## Park and start

A NAND of `en` and the inverted `ck` makes `cki`, so `cki` follows `ck` with two gate delays while `en` is high and is held high while `en` is low. With `cki` high every ratioed PMOS is off, and small park devices set the state: the input nodes of D1 and D3 go low and their precharged nodes high, so q1 = q3 = 0. D2's precharged node goes low, so qb2 = 1 and q2 = out = 0. No park device fights a conducting path, so the ratioed stages draw no static current while parked. Parked with `ck` running at 1 GHz the block draws 20 µW at typical (the `ck` inverter and the gate's input), and 22 µW at fast and 125 C.

The timing that kr_counters needs:

| Item | Value |
|---|---|
| First `out` rise after `en` rises | follows the second ck rising edge after `en` rises |
| `en` setup to the first of those edges | 100 ps. The start slipped by one edge at 60 ps (slow), 35 ps (typical) and 29 ps (fast), and did not at 70, 46 and 40 ps. An `en` rise 1 ps after a ck edge counts from the next edge. |
| Edge that samples `sel4` | E2, the edge that makes `out` fall, two edges after E0 |
| `sel4` steady around E2 | from 100 ps before to 200 ps after E2 |
| ck to `out` rise at 1 GHz | 184 ps typical, 255 ps slow, 135 ps fast |
| ck to `out` fall at 1 GHz | 246 ps typical, 341 ps slow, 183 ps fast |

The simplest use is to launch `en` from a flip-flop on the ck rising edge. The first `out` rise then follows the second ck edge after the launching one. `sel4` changed on the `out` rising edge must settle within 2T minus the ck-to-out delay minus 100 ps, which is 1.24 ns at 1.25 GHz at the slow corner.

The `en` and `sel4` windows come from scratch sweeps of the `nor` bench's circuit at 1 GHz, with `en` moved in 10 ps steps and `sel4` in 5 ps steps at slow, typical (en only) and fast. A change from divide by 4 to divide by 5 (`sel4` falling) is still taken at E2 up to 51 ps after it at slow (28 ps at fast), and a change back (`sel4` rising) up to 147 ps after it (74 ps at fast). The ratioed stage passes a late-rising input to its node while `cki` is high, and this is why the second is longer. Across those apertures every output period held 4 or 5 cycles and nothing else. The fall delays come from scratch runs of the same circuit at 1 GHz. The rise delays are the bench's `delay_ps`.

## Low-frequency limit

The appendix of the paper (Fig. A-1 to A-3) shows its ratioed D flip-flop failing below 440 MHz, because new data reaches the dynamic node while the clock is still high and discharges it. In this design the precharged stage follows an input node that can only fall while `cki` is high, so a flip-flop's output changes once per clock edge. What is left at low frequency is leakage from the dynamic nodes during a long half period. In a scratch run at the fast corner and 125 C, which leaks most, the counter divided correctly in both moduli at 50, 20 and 10 MHz. At 5 MHz divide by 4 still passed and divide by 5 failed, and at 2 MHz both failed. That is far below the 500 MHz that the specification asks for. The bench's sweep stops at 100 MHz, so `f_min_mhz` prints 100 at every corner.

At the top, a scratch run at the slow corner (125 C, 1.14 V) divided correctly at 3.0 and 3.5 GHz and failed at 4.0 GHz. The bench's sweep stops at 2.5 GHz, so `f_max_mhz` prints 2500.

## Bench

`benches/nor.sp` drives `ck` through `sg13g2_inv_2` and `sg13g2_inv_4` (in place of the DCO tap buffer), `en` and `sel4` through `sg13g2_buf_2`, and loads `out` with two `sg13g2_inv_1` and 2 fF of wire, standing for a TSPC clock input of kr_counters. The block has its own supply source for the power figure. `en` rises a quarter period after the third ck edge.

The deck searches for the ends of the correct range around 1 GHz. It walks from 1 GHz in 200 MHz steps up to 2.5 GHz and down to 100 MHz, then bisects to 25 MHz. Each frequency is run in both moduli for 7 + 9N ck cycles with a step of one fiftieth of a period. The deck's own check only steers the search. `krinor.post.nor` judges every run again. A run passes when the first `out` rise follows the second ck edge after `en`, and when, after one skipped period, at least 8 output periods each hold exactly N ck rising edges and swing to within 10% of both rails. `f_min_mhz` and `f_max_mhz` are the ends of the unbroken run of passing frequencies around 1 GHz. `power_mw` (supply power of the block over whole output periods) and `delay_ps` (ck rise to `out` rise at the pins) are taken at 1 GHz and are the larger of the two moduli. One corner takes about 75 s.

## Results

Schematic with estimated wire loads, `signoff sim signoff/krinor.toml nor -j 1 --out build/signoff/nor-CORNER`, runs in `build/signoff/nor-CORNER/spec/nor/` (the mismatch samples in `nor-mismatch`, the two crossings in `nor-slow-cold` and `nor-fast-hot-low`).

| Corner | f_min_mhz | f_max_mhz | power_mw | delay_ps |
|---|---|---|---|---|
| typical | 100 | 2500 | 0.212 | 183.6 |
| typical, 125 C | 100 | 2500 | 0.210 | 192.3 |
| slow | 100 | 2500 | 0.157 | 255.3 |
| slow, 125 C | 100 | 2500 | 0.157 | 255.3 |
| fast | 100 | 2500 | 0.300 | 134.8 |
| fast, 125 C | 100 | 2500 | 0.288 | 149.2 |
| typical, 6 mismatch samples | 100 | 2500 | 0.211 to 0.216 | 181.6 to 186.2 |
| slow at -40 C (crossing) | 100 | 2500 | 0.161 | 242.1 |
| fast at 1.14 V, 125 C (crossing) | 100 | 2500 | 0.214 | 174.7 |

100 and 2500 are the ends of the sweep, not the ends of the correct range. The power is far under the 2.0 mW planned for the prescaler.

## Open points

- Layout is not drawn. The specification's range rows are for the extracted layout. The wire loads here are estimates of 0.2 fF to 3 fF a node.
- The hold race inside each flip-flop has no margin figure of its own. An input that rises soon after the edge pulls the ratioed node down and can cut the precharged node's discharge short. It is covered only in that the bench passes at every corner and in six mismatch samples, and in the `sel4` sweeps.

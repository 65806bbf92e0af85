# kr_presc_nor: NOR-type 4/5 counter

`kr_presc_nor` is the synchronous 4/5 counter of "A NOR-type High-Speed Dual-Modulus Prescaler" (section III.1, Fig. 4 and 6). It has three flip-flops. D1 and D3 are ratioed NOR flip-flops, where the NOR gate is merged into the flip-flop's input stage as parallel NMOS against a clocked PMOS load. D2 is a ratioed TSPC D flip-flop. With `sel4` high only D1 and D2 take part in the count and it divides by 4. With `sel4` low all three do and it divides by 5.

Every figure below is from the schematic with estimated wire loads, taken on 2026-12-22 from one set of runs:

- the `nor` bench, `signoff sim -j 1 signoff/krinor.toml nor --corner CORNER --samples 0 --out build/signoff/nor-CORNER` (slow, typical, fast), and
- raw ngspice runs of the same bench circuit at one frequency and modulus, with the inner nodes written out, in `build/work/blocks/nor/` (files `CORNER_FREQUENCY_MODULUS`).

## Ports

| Port | Dir | Function |
|---|---|---|
| ck | in | clock from the DCO tap buffer |
| sel4 | in | high divides by 4, low by 5 |
| en | in | low parks the counter, high runs it |
| out | out | divided clock, high for two ck cycles, drives one TSPC clock input |
| VDD, VSS | supply | |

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

The ratioed stage must pull its node well under the next stage's threshold while `cki` is low and an input is high (section III.2 and IV). With the NMOS at twice the PMOS width, the low level of D1's input node in the middle of the `cki`-low phase at 1 GHz is at most 75 mV at slow, 79 mV at typical and 102 mV at fast, against an NMOS threshold near 0.4 V. D2's input node sits 10 mV lower. The paper's Table 1 gives NOR widths of about 1.25 times the PMOS at 5 V. We kept the wider NMOS because the extra input load costs nothing we need here.

## Park and start

A NAND of `en` and the inverted `ck` makes `cki`, so `cki` follows `ck` with two gate delays while `en` is high and is held high while `en` is low. With `cki` high every ratioed PMOS is off, and small park devices set the state: the input nodes of D1 and D3 go low and their precharged nodes high, so q1 = q3 = 0. D2's precharged node goes low, so qb2 = 1 and q2 = out = 0. No park device fights a conducting path, so the ratioed stages draw no static current while parked.

What `kr_counters` must give the counter:

| Item | Value |
|---|---|
| First `out` rise after `en` rises | follows the second ck rising edge after `en` rises |
| `en` setup to the first of those edges | 100 ps |
| Edge that samples `sel4` | E2, the edge that makes `out` fall, two edges after E0 |
| `sel4` steady around E2 | from 100 ps before to 200 ps after E2 |

The simplest use is to launch `en` from a flip-flop on the ck rising edge. The first `out` rise then follows the second ck edge after the launching one. `sel4` changed on the `out` rising edge must settle within 2T less the ck-to-out delay less 100 ps, which is 1.19 ns at 1.25 GHz at the slow corner. The setup and the `sel4` window were set from sweeps with the bench's earlier, sharper clock, and these margins have not been measured again with the present clock. The `divider` bench, which starts, switches and counts the counter through `kr_counters`, covers them at each corner.

## Delays at 1 GHz

| Figure | slow | typical | fast |
|---|---|---|---|
| ck edges at the pin, 10 to 90 %, rise / fall | 173 / 137 ps | 128 / 98 ps | 92 / 77 ps |
| ck rise to `cki` rise | 165.1 ps | 118.5 ps | 86.6 ps |
| ck rise to `out` rise (the bench's `delay_ps`) | 312.7 ps | 224.8 ps | 166.1 ps |
| ck rise to `out` fall | 400.8 ps | 289.2 ps | 214.5 ps |

The clock gate takes about half of the ck-to-out delay at every corner (see `nor-clock-gate.md`).

## Correct range

The `nor` bench walks out from 1 GHz through a list of frequencies and bisects each failure to 25 MHz (see `nor-bench-range.md`). At the slow corner the counter divides correctly up to 2650 MHz. At 2675 MHz divide by 4 still passes and divide by 5 gives periods of 2 and 3 ck cycles.

f_max is set by D2's output-stage node `qb2`, in the cycle after q2 falls (E3 and E4 in the table), when `qb2` must stay high across the edge. At 2.5 GHz and above, `qb2` has not finished rising from the edge before, so the usual TSPC output dip starts lower and goes deeper (`nor-output-dips.md`). `out` is an inverter from `qb2`, and once the dip takes `qb2` well under mid-supply it makes a runt on `out` that the counter's load counts as an edge:

| Run, slow corner, divide by 5 | `qb2` at the edge | lowest `qb2` | highest `out` | Result |
|---|---|---|---|---|
| 1000 MHz | 1.22 V | 0.70 V | 0.02 V | correct |
| 2500 MHz | 1.00 V | 0.52 V | 0.08 V | correct |
| 2650 MHz | 0.79 V | 0.36 V | 0.46 V | correct |
| 2675 MHz | 0.75 V | 0.33 V | 0.66 V | extra `out` edge |

In these runs D1 and D3 kept the right state at every edge, so the count itself does not fail first.

## Low-frequency limit

The appendix of the paper (Fig. A-1 to A-3) shows its ratioed D flip-flop failing below 440 MHz, because new data reaches the dynamic node while the clock is still high and discharges it. In this design the precharged stage follows an input node that can only fall while `cki` is high, so a flip-flop's output changes once per clock edge. What is left at low frequency is leakage from the dynamic nodes during a long half period. The bench's walk starts at 100 MHz and passes there at every corner, so `f_min_mhz` prints 100 and `f_min_at_floor` 1, a bound far under the specification's 500 MHz.

## Results

| Corner | f_min_mhz | f_max_mhz | power_mw | delay_ps | Run folder |
|---|---|---|---|---|---|
| typical | 100 | 3675 | 0.2144 | 224.8 | `build/signoff/nor-typical/spec/nor/typical` |
| typical, 125 C | 100 | 3650 | 0.2122 | 229.5 | `build/signoff/nor-typical/spec/nor/typical_temp_125` |
| slow (125 C) | 100 | 2650 | 0.1581 | 312.7 | `build/signoff/nor-slow/spec/nor/slow` |
| fast | 100 | 4000 | 0.3027 | 166.1 | `build/signoff/nor-fast/spec/nor/fast` |
| fast, 125 C | 100 | 4000 | 0.2901 | 175.2 | `build/signoff/nor-fast/spec/nor/fast_temp_125` |

100 MHz is the floor and 4000 MHz the ceiling of the walk, so those entries are bounds. The power is far under the 2.0 mW planned for the prescaler. The corner crossings are in `runs/crossings.md`.

## Open points

- Layout is not drawn. The specification's range rows are for the extracted layout. The wire loads here are estimates of 0.2 fF to 3 fF a node.
- f_max at slow rests on the `qb2` dip. A heavier load on `qb2` or `out` in layout lowers it first.
- The hold race inside each flip-flop has no margin figure of its own. An input that rises soon after the edge pulls the ratioed node down and can cut the precharged node's discharge short. It is covered only in that the bench passes at every corner.

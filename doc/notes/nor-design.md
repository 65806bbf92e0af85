# kr_presc_nor: NOR-type 4/5 counter

`kr_presc_nor` is the synchronous 4/5 counter of "A NOR-type High-Speed Dual-Modulus Prescaler" (section III.1, Fig. 4 and 6). It has three flip-flops. D1 and D3 are ratioed NOR flip-flops, where the NOR gate is merged into the flip-flop's input stage as parallel NMOS against a clocked PMOS load. D2 is a ratioed TSPC D flip-flop. With `sel4` high only D1 and D2 take part in the count and it divides by 4. With `sel4` low all three do and it divides by 5.

The figures come from two sets of runs. The first, on 2026-12-22, simulated the schematic with estimated wire loads (0.2 fF to 3 fF a node) and the static prescaler parked on `ck`:

- the `nor` bench, `signoff sim -j 1 signoff/krinor.toml nor --corner CORNER --samples 0 --out build/signoff/nor-CORNER` (slow, typical, fast), and
- raw ngspice runs of the same bench circuit at one frequency and modulus, with the inner nodes written out, in `build/work/blocks/nor/` (files `CORNER_FREQUENCY_MODULUS`).

The second, on 2026-12-23, simulated the drawn counter's extracted netlist and, for comparison, the schematic without the wire estimates, in the `nor` bench on the block alone (kit cells stand in for every other load on `ck`). Each run is `signoff sim signoff/kr_presc_nor.toml nor --corner CORNER --samples 0 -j 1 --out build/signoff/kr_presc_nor.sim.nor-NAME`, with `--schematic` for the schematic and `--at temp=25` for typical at 25 C. The configuration's only row is at 125 C, so the other runs are at 125 C. In the extracted runs signoff extracts the bench's kit cells too. The sections below say which set each figure is from.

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

## Layout

`layout/kr_presc_nor.py` draws the counter as one row of 31 device slots from the kit's `nmos`, `pmos`, `ntap1` and `ptap1` PCells. The PMOS sit in a band under the VDD rail and the NMOS in a band over the VSS rail. Every gate is brought out in poly to a contact in the channel between the bands, and every signal terminal drops on a Metal2 column of its own to a horizontal track in that channel. D1 and D2 sit side by side on the left, followed by the output inverter, the clock gate (slots 19 to 22) and D3, so `cki` runs out both ways from the gate. Local nets run on Metal3. The long switching nets run on Metal4 (`q2`, `q3`, `qb2`, `ckb`) and Metal5 (`cki`), each over a track that Metal3 leaves free, to keep them from coupling to each other (`nor-layout-track-coupling.md`).

The block measures 42.88 µm by 15.56 µm, 667.13 µm² (`kr_presc_nor.area_um2` of `signoff run signoff/kr_presc_nor.toml --only drawn`, 2026-12-23). Its width is 31 slots of 1.37 µm, one device each, except that a PMOS and an NMOS whose gates share a net share a slot. Its height is set by the clock gate's 4 µm PMOS and 3 µm NMOS, which fix the depth of the two bands, by the nine tracks of the channel, and by the NWell, which reaches 1.2 µm over the VDD rail to hold the buried layer under the well ties (`nor-layout-ntap-buried-layer.md`). Most of the area is empty band beside the narrow devices.

Wiring capacitance of the extracted layout, as the sum of every capacitor on the net in `build/extracted/kr_presc_nor.spice` (`signoff extract signoff/kr_presc_nor.toml`, Magic, capacitance only, 2026-12-23). Coupling to other signal nets is counted in full, and the junction capacitance of the drains is in the transistor models, not here. The last column is the estimate that the schematic carried before the layout.

| Node | Net in the extracted netlist | Wiring | Of which to VDD and VSS | Schematic estimate |
|---|---|---|---|---|
| D1 `x` (ratioed) | `xd1_x` | 2.75 fF | 1.16 fF | 0.5 fF |
| D1 `y` | `xd1_y` | 3.06 fF | 1.08 fF | 0.5 fF |
| D3 `x` (ratioed) | `xd3_x` | 2.79 fF | 1.08 fF | 0.5 fF |
| D3 `y` | `xd3_y` | 2.96 fF | 1.10 fF | 0.5 fF |
| D2 `b` (ratioed) | `xd2_b` | 2.23 fF | 0.74 fF | 0.5 fF |
| D2 `c` | `xd2_c` | 3.38 fF | 1.11 fF | 0.5 fF |
| `cki` | `cki` | 16.49 fF | 6.32 fF | 3 fF |
| `ckb` | `ckb` | 3.30 fF | 1.26 fF | 1 fF |
| `q1` | `q1` | 2.75 fF | 0.67 fF | 1 fF |
| `q2` | `q2` | 3.95 fF | 1.57 fF | 1 fF |
| `qb2` | `qb2` | 8.52 fF | 1.75 fF | 1 fF |
| `q3` | `q3` | 5.97 fF | 2.20 fF | 1 fF |
| `out` | `out` | 1.68 fF | 0.52 fF | 1 fF |

All the wiring together is 57.95 fF (`kr_presc_nor.wiring_fF`). `cki` carries the most because its Metal5 trunk runs the length of the row and eleven Metal2 drops hang from it, nine to the twelve clocked gates (a PMOS and an NMOS share a drop in three places) and two to the gate's drivers.

`doc/plots/kr_presc_nor_layout.png` shows the drawing (NWell, Activ, GatPoly and Metal1 to Metal5, with the port labels), drawn by `krinor/plot_layout.py` through `make plots` from `build/layout/kr_presc_nor.gds`.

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

On the extracted layout `ck` to `out` rise at 1 GHz is 350 ps at slow, 254 ps at typical and 192 ps at fast, all at 125 C, and 247 ps at typical and 25 C. That is 17 to 20 % more than the schematic without wire estimates in the same bench.

| Figure at 1 GHz, divide by 4 | slow | typical, 125 C | typical, 25 C | fast, 125 C |
|---|---|---|---|---|
| ck edges at the pin, 10 to 90 %, rise / fall, extracted | 167 / 134 ps | 129 / 106 ps | 122 / 94 ps | 98 / 88 ps |
| ck rise to `out` rise (`delay_ps`), extracted | 349.8 ps | 253.5 ps | 246.7 ps | 191.7 ps |
| ck rise to `out` rise, schematic | 291.7 ps | 215.1 ps | 209.8 ps | 164.0 ps |
| ck rise to `out` fall, extracted | 452.3 ps | 327.6 ps | 319.6 ps | 245.2 ps |
| ck rise to `out` fall, schematic | 385.1 ps | 283.2 ps | 279.1 ps | 214.5 ps |

These are from the 1000 MHz files of the 2026-12-23 runs (`build/signoff/kr_presc_nor.sim.nor-slow`, `-typical`, `-typical-25`, `-fast` and the same names with `-sch`). In the extracted runs the bench's kit cells are extracted as well, which makes the ck edges a few ps faster than in the schematic runs (176 / 140 ps at slow). Divide by 5 differs by under 3 ps. The fast corner at -40 C was not run in this bench on the block alone. In `signoff/krinor.toml`'s bench, with schematic kit cells beside the counter, it read 183.5 ps (Results below).

The table below is from the first cut, the schematic with estimated wire loads at each corner's own temperature (2026-12-22):

| Figure | slow | typical | fast |
|---|---|---|---|
| ck edges at the pin, 10 to 90 %, rise / fall | 173 / 137 ps | 128 / 98 ps | 92 / 77 ps |
| ck rise to `cki` rise | 165.1 ps | 118.5 ps | 86.6 ps |
| ck rise to `out` rise (the bench's `delay_ps`) | 312.7 ps | 224.8 ps | 166.1 ps |
| ck rise to `out` fall | 400.8 ps | 289.2 ps | 214.5 ps |

The clock gate takes about half of the ck-to-out delay at every corner (see `nor-clock-gate.md`).

## Correct range

The `nor` bench walks out from 1 GHz through a list of frequencies and bisects each failure to 25 MHz (see `nor-bench-range.md` and `nor-bench-time-step.md`). On the extracted layout the top of the range at 125 C is 2450 MHz at slow, 3350 MHz at typical and 4650 MHz at fast, against 2625, 3550 and 4800 MHz on the schematic in the same bench. Each of these ends has a failing run just above it in which the bench's ck still swings through 20 % and 80 % of the supply (`f_max_by_clock = 0`), so they are ends of the counter's range. The rest of this section is from the first cut, the schematic with estimated wire loads (2026-12-22). At the slow corner that counter divided correctly up to 2650 MHz. At 2675 MHz divide by 4 still passes and divide by 5 gives periods of 2 and 3 ck cycles.

f_max is set by D2's output-stage node `qb2`, in the cycle after q2 falls (E3 and E4 in the table), when `qb2` must stay high across the edge. At 2.5 GHz and above, `qb2` has not finished rising from the edge before, so the usual TSPC output dip starts lower and goes deeper (`nor-output-dips.md`). `out` is an inverter from `qb2`, and once the dip takes `qb2` well under mid-supply it makes a runt on `out` that the counter's load counts as an edge:

| Run, slow corner, divide by 5 | `qb2` at the edge | lowest `qb2` | highest `out` | Result |
|---|---|---|---|---|
| 1000 MHz | 1.22 V | 0.70 V | 0.02 V | correct |
| 2500 MHz | 1.00 V | 0.52 V | 0.08 V | correct |
| 2650 MHz | 0.79 V | 0.36 V | 0.46 V | correct |
| 2675 MHz | 0.75 V | 0.33 V | 0.66 V | extra `out` edge |

In these runs D1 and D3 kept the right state at every edge, so the count itself does not fail first.

## Low-frequency limit

The appendix of the paper (Fig. A-1 to A-3) shows its ratioed D flip-flop failing below 440 MHz, because new data reaches the dynamic node while the clock is still high and discharges it. In this design the precharged stage follows an input node that can only fall while `cki` is high, so a flip-flop's output changes once per clock edge. What is left at low frequency is leakage from the dynamic nodes during a long half period.

While `cki` is low, the output stage of each flip-flop floats, since its PMOS is held off by the precharged node and its clocked NMOS is off. An output that is low (`q1`, `q3`, `qb2`) is pulled up by the leakage of its PMOS, and one that is high is pulled down. In a raw run of the schematic at fast and 125 C at 3.9 MHz, divide by 4 (`build/work/bench/fast39`, 2026-12-23), `q1` rose from 0.02 V to 0.40 V and `q3` from 0.15 V to 0.47 V over one `cki`-low half, and `out` fell from 1.26 V to 0.86 V in the half after `q2` was last driven. Once a low output passes the next stage's threshold before the edge, the next flip-flop samples it as high. While `cki` is high the same outputs are driven, and the ratioed input nodes can only fall, so that half does not set the limit.

The gear walks of the `nor` bench in `signoff/krinor.toml` on the extracted counter (`signoff sim signoff/krinor.toml nor --corner CORNER --samples 0 --out build/signoff/krinor.sim.nor-CORNER`, 2026-12-23 15:37, when the list still went down to 10 kHz) found these bottoms of the range:

| Corner | Lowest passing | Highest failing below it |
|---|---|---|
| slow (125 C) | 0.2 MHz | 0.1 MHz |
| typical, 125 C | 0.5 MHz | 0.4 MHz (0.3 MHz also fails) |
| typical, 25 C | 0.4 MHz | 0.3 MHz, a run voided by a stall |
| fast, -40 C | 0.4 MHz | 0.3 MHz |
| fast, 125 C | 3 MHz | 2 MHz (1 MHz also fails) |

The stall at typical and 0.3 MHz (`nor-bench-time-step.md`) is why the walk now ends at 1 MHz. At fast and 125 C, the specification's corner for the bottom of the range, `f_min_mhz` is then an end (3 MHz). At every other corner the counter still divides at 1 MHz and `f_min_mhz` prints 1 with `f_min_at_floor = 1`, a bound.

## Results

The drawn counter's figures, from the runs of 2026-12-23 named above (`build/signoff/kr_presc_nor.sim.nor-NAME/spec/nor/*`):

| Run (NAME) | Netlist | f_min_mhz | f_max_mhz | power_mw | delay_ps | CPU |
|---|---|---|---|---|---|---|
| slow (125 C) | extracted | 10, the floor | 2450 | 0.1740 | 349.8 | 2.8 min |
| slow-sch | schematic | 10, the floor | 2625 | 0.1508 | 291.7 | 2.1 min |
| typical (125 C) | extracted | 10, the floor | 3350 | 0.2285 | 253.5 | 3.4 min |
| typical-sch (125 C) | schematic | 10, the floor | 3550 | 0.2040 | 215.1 | 2.5 min |
| typical-25 | extracted | 10, the floor | 3400 | 0.2309 | 246.7 | 2.7 min |
| typical-25-sch | schematic | 10, the floor | 3550 | 0.2059 | 209.8 | 2.6 min |
| fast (125 C) | extracted | 10, the floor | 4650 | 0.3061 | 191.7 | 3.5 min |
| fast-sch (125 C) | schematic | 10, the floor | 4800 | 0.2814 | 164.0 | 3.1 min |

These runs walked down only to 10 MHz, the floor of the deck at the time. In the clean-clone `.ci/run` of commit 151aec1 (2026-12-23, started 23:14), `signoff/kr_presc_nor.toml` gave the same f_max, power and delay at 125 C to the digit, and `f_min_mhz` 3 MHz at fast (an end) and the walk's 1 MHz floor at slow and typical.

In `signoff/krinor.toml` the bench's kit cells stay schematic, which slows the ck edges a little. The same extracted counter there, in the same CI run (`build/signoff/krinor/spec/nor/RUN`), gave:

| Run | f_min_mhz | f_max_mhz | power_mw | delay_ps |
|---|---|---|---|---|
| typical (25 C) | 1, the floor | 3300 | 0.2313 | 253.4 |
| typical, 125 C | 1, the floor | 3250 | 0.2291 | 260.5 |
| slow (125 C) | 1, the floor | 2375 | 0.1745 | 358.0 |
| fast (-40 C) | 1, the floor | 4625 | 0.3196 | 183.5 |
| fast, 125 C | 3 | 4500 | 0.3069 | 196.7 |
| 6 mismatch samples at typical | 1, the floor | 3175 to 3450 | 0.2267 to 0.2328 | 249.1 to 259.8 |

The lowest f_max of the samples, 3175 MHz, is sample 2.

The extracted counter meets `nor_drawn_high` (at least 1250 MHz at 125 C) at every corner, by 1200 MHz at slow. Its range is 7 % narrower at slow and 3 % at fast than the schematic's, and its power at 1 GHz is 9 to 15 % higher. The schematic here has no wire loads, so it is faster than the first cut below.

The first cut, schematic with estimated wire loads and the static prescaler parked on `ck`, 2026-12-22:

| Corner | f_min_mhz | f_max_mhz | power_mw | delay_ps | Run folder |
|---|---|---|---|---|---|
| typical | 100 | 3675 | 0.2144 | 224.8 | `build/signoff/nor-typical/spec/nor/typical` |
| typical, 125 C | 100 | 3650 | 0.2122 | 229.5 | `build/signoff/nor-typical/spec/nor/typical_temp_125` |
| slow (125 C) | 100 | 2650 | 0.1581 | 312.7 | `build/signoff/nor-slow/spec/nor/slow` |
| fast | 100 | 4000 | 0.3027 | 166.1 | `build/signoff/nor-fast/spec/nor/fast` |
| fast, 125 C | 100 | 4000 | 0.2901 | 175.2 | `build/signoff/nor-fast/spec/nor/fast_temp_125` |

100 MHz is the floor and 4000 MHz the ceiling of the walk, so those entries are bounds. The power is far under the 2.0 mW planned for the prescaler. The corner crossings are in `runs/crossings.md`.

## Open points

- f_min is an end of the range only at fast and 125 C. Elsewhere the bench prints its 1 MHz floor, because below it ngspice stalls at times (`nor-bench-time-step.md`).
- f_max at slow rests on the `qb2` dip. On the extracted layout `qb2` carries 8.5 fF of wiring, and the range at slow fell from 2625 to 2450 MHz.
- The hold race inside each flip-flop has no margin figure of its own. An input that rises soon after the edge pulls the ratioed node down and can cut the precharged node's discharge short. It is covered only in that the bench passes at every corner.
- The fast corner at -40 C and the mismatch samples ran on the extracted layout only in `signoff/krinor.toml`'s bench, with schematic kit cells beside the counter (table above). The bench on the block alone runs only at 125 C.

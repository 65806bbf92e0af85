# kr_counters: how the swallow and program counters run

`kr_counters` turns the 4/5 prescaler output into one `div` edge every N = 4M + S ck periods. It also decides which prescaler the counters follow, starts and stops each prescaler so that both count on the same ck edges, and checks that they agree.

## Counting

The counters are clocked by `cc`, the selected prescaler output (`pn` or `ps`), through a NAND multiplexer. Both are 3-bit TSPC down counters:

- The program counter loads M and counts down to 1. The cycle in which it reads 1 is the terminal count, and the next `cc` edge reloads both counters from `m2..m0` and `s2..s0`.
- The swallow counter loads S, counts down and rests at 0. `sel5` is high while it is not 0, so the first S prescaler cycles of a divider cycle divide by 5 and the other M - S by 4. `sel4` is its inverse, and both prescalers always get the same modulus.

Every 3-bit value counts down and wraps, so no code can stop the counters. An illegal pair gives a wrong ratio but nothing worse (M = 0 counts 8 prescaler cycles, S > M never reaches 0 before the reload).

While `rst` is high the counters reload on every `cc` edge, `div` is held low, the static prescaler runs and the NOR prescaler is parked.

## Retiming

Two gate flip-flops, clocked on the falling `cc` edge of the terminal-count cycle, open a NAND path from `pn` or `ps` (whichever is selected) to a TSPC flip-flop clocked by `ck`. The first prescaler edge of the next divider cycle passes and is sampled on the following ck edge, so `div` rises one ck period after the prescaler edge and stays high for two ck periods. The ck-to-`div` delay is that of the retiming flip-flop and its output inverter alone, the same in both modes. Both prescaler paths must reach the flip-flop input within one ck period less its setup; the `divider` bench prints the two delays.

## Starting, switching and stopping

The mode control (three kit flip-flops) is clocked on the falling edge of `div`, two ck periods into a divider cycle, when both prescaler outputs are low. `run_nor` and `sel_nor` are sampled there; one flop each is enough because the logic after them has a whole divider period to settle.

A stopped prescaler is restarted in the first prescaler cycle of a divider cycle, on the ck edge that puts the running prescaler in the parked prescaler's state:

| Prescaler | First `out` edge after `en` rises | `en` rises after ck edge, divide-by-4 cycle | divide-by-5 cycle |
|---|---|---|---|
| `kr_presc_nor` (parked at 000) | second ck edge | 2 | 3 |
| `kr_presc_static` (parked at 011) | first ck edge | 3 | 4 |

Edges are counted from the ck edge that made the running prescaler's output rise. Both enables come from ck-clocked TSPC flip-flops, so they rise shortly after a ck edge, with nearly a whole period to the next one.

| Event | What the counters do |
|---|---|
| `run_nor` rises | At the next `div` fall the NOR prescaler is wanted; `en_nor` rises in the following divider cycle. |
| `sel_nor` rises | At the second `div` fall after it, if both prescalers are running and have agreed, the counters take `pn`, and `en_static` falls one ck period later. |
| `sel_nor` falls | At the next `div` fall the static prescaler is wanted again; `en_static` rises in the following divider cycle. Once both have run for two ck edges, the next `div` fall takes `ps` back. |
| `run_nor` low and `ps` selected | `en_nor` falls one ck period after the `div` fall. |

The selection changes only at a `div` fall, while both outputs are low, so `cc` never glitches and no divider cycle changes length.

## nor_ok

While both prescalers run, `pn` XOR `ps` is sampled on every ck edge. One disagreement sets a latch that only a low `run_nor` or a high `rst` clears. `nor_ok` is high when all of these hold:

- `run_nor` is high and the NOR prescaler is enabled,
- both prescalers have run together for two ck edges, or the counters already follow `pn`,
- the latch is clear.

So `nor_ok` rises two ck periods after `en_nor`, and is low whenever the NOR prescaler is parked. With the counters on `pn` and the static prescaler stopped there is nothing to compare, and `nor_ok` keeps its last value.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| ck | in | Ring output, 750 MHz to 1.1 GHz |
| pn, ps | in | NOR and static prescaler outputs |
| run_nor | in | Start the NOR prescaler in step with the static one |
| sel_nor | in | Take `pn` and stop the static prescaler, at a terminal count |
| m2 m1 m0, s2 s1 s0 | in | M and S, loaded at each terminal count |
| rst | in | Reset, active high |
| div | out | Retimed divider output, to the TDC |
| sel4, sel5 | out | Modulus control to the NOR and the static prescaler |
| en_nor, en_static | out | Prescaler enables |
| nor_ok | out | The NOR prescaler runs in step and has agreed since it started |

## Results

The `divider` bench runs the whole divider (both prescalers and the counters, on transistors) at 1.0 GHz and at 750 MHz with the same schedule in ck periods: N = 12 to 16 in static mode, the switch to the NOR prescaler, N = 12 to 16 in NOR mode, the switch back, and a few static periods after it. Every div period from the second after reset is counted, 50 in all. The delays are the largest over both runs, from the ck edge that moves the prescaler output to the crossing at the retiming flip-flop's input. `ck_to_div_step_ps` is the mean ck-to-div delay in NOR mode less that in static mode. The power is that of the counters' own supply at 1.0 GHz in NOR mode, with the static prescaler stopped.

These are schematic figures from `signoff sim signoff/krinor.toml divider --samples 0` with the counters as they are now.

| Corner | ratio_errors | delay_static_ps | delay_nor_ps | ck_to_div_ps | ck_to_div_step_ps | power_mw | Run folder |
|---|---|---|---|---|---|---|---|
| typical | 0 | 306.9 | 363.2 | 161.5 | -3.8 | 0.233 | build/signoff/krinor.sim.divider |
| slow | 0 | 425.2 | 504.4 | 226.5 | -4.9 | 0.204 | build/signoff/divider-slow |
| fast | 0 | 227.8 | 267.9 | 121.2 | -2.7 | 0.267 | build/signoff/divider-fast |
| fast at 125 C | 0 | 237.4 | 287.4 | 129.4 | -2.4 | 0.281 | build/signoff/divider-fast-hot |

Not covered by the bench: ck at 1.1 GHz (the fallback's top at the slow corner), and a disagreement between the prescalers, which never happens in these runs. The disagreement was checked once, outside the bench, at typical and 1.0 GHz only: the same deck with the NOR prescaler's `sel4` tied high, so that it divides by 4 throughout. `nor_ok` rose two ck periods after `en_nor`, fell on the first ck edge at which `pn` and `ps` differed (13 ck periods later, in the first divide-by-5 cycle), stayed low, and the later `sel_nor` was refused. The ratio stayed right throughout, on `ps`. That run is not repeated in CI.

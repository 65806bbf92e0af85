# Output multiplexer and spine buffer

`kr_outmux` hands the spine either the reference (bypass) or the ring clock `ck`, and `kr_spinebuf` drives the 0.3 pF spine from its output. Both are on their own supply in the glitch bench, so their power can be read.

## Multiplexer

Each clock has its own enable, synchronised by two flip-flops on that clock's falling edge, and each path asks for its enable only while the other path's enable is off. The ring path requests `sel_ring` and "reference disabled". The reference path requests "ring disabled" and `sel_ring` low. An enabled path passes its clock through a NAND, and a second NAND combines the two gated clocks. An enable only changes while its clock is low, so no pulse is cut.

The reference-domain flip-flops hold the disable rather than the enable. When `rst_n` is low, every flip-flop is cleared asynchronously. The ring enable is therefore off and the reference enable on, even if the ring has stopped or a flip-flop woke high at power-up. A pulse on the spine may be cut at the moment `rst_n` falls. Once `rst_n` rises with `sel_ring` low, the reference passes unchanged. `ack` is the ring enable (last ck stage), so the logic keeps `dco_en` high until `ack` has fallen.

The flip-flops are static transmission-gate master-slave cells with NAND gates for the reset (`kr_outmux_dff`). At the slow corner the ring enable settles about 200 ps after the falling edge of `ck`, which leaves about 300 ps of the low phase at 1.0 GHz and 200 ps at 1.25 GHz (schematic, with a kit-buffered stand-in ring in place of `kr_dco`).

| Port | Dir | Meaning | Input load (typical) |
|---|---|---|---|
| ref | in | 62.5 MHz reference | 4.8 fF |
| ck | in | ring clock from `kr_dco` | 6.0 fF |
| sel_ring | in | high selects the ring | 1.5 fF |
| rst_n | in | low clears the ring enable and turns the reference on | 1.5 fF |
| out | out | to `kr_spinebuf` | |
| ack | out | ring enable, ck domain | |

The loads are the charge drawn by one input edge in a transistor-level run, divided by VDD.

## Spine buffer

Four inverters (non-inverting), tapered by about 3.3 from 1.6 um to 60 um of NMOS, with P/N 2.2. Its input loads the multiplexer with 9.6 fF. Driven by a kit buffer, its spine edges are about 53 ps (10% to 90%) at the slow corner, where the cap_cmim spine is 0.33 pF.

## Glitch bench

`benches/glitch.sp` takes `ck` from `kr_dco` and `kr_bias`, loaded by the multiplexer, both prescalers running, `kr_counters` held in reset and a 10 fF wire estimate. It first bisects for the band nearest 1.0 GHz with the fine code at 64, then runs 440 ns of events: bypass at start, a switch to the ring at 24 ns, a band step of +1 at 110 ns and of -4 at 140 ns, four missing reference cycles with the ring selected, a switch back to bypass at 232 ns, four missing reference cycles on bypass, a second switch to the ring at 344 ns, and a reset pulse (384 to 400 ns) with `sel_ring` falling and the ring stopped inside it. `krinor.post.glitch` judges each spine pulse against the output period of its moment. That is the ring cycle that contains it, the reference period on bypass, and the shorter of the two within three reference periods of a `sel_ring` edge. Only a high pulse cut short by the falling edge of `rst_n` is left out. The script also requires the selected clock on the spine through the whole run, at 0.8 to 1.25 times its period, and reports `min_pulse_pct` = 0 where it is missing (see outmux-glitch-checks.md).

Schematic results, `signoff sim signoff/krinor.toml glitch --samples 0`, run folders `build/signoff/krinor.sim.glitch/spec/glitch/CORNER`. The band is the one the bench picked, and `switch_ns` is the slower of the two switches to the ring.

| Corner | Band (ring) | min_pulse_pct | duty_pct_min | duty_pct_max | switch_ns | power_mw |
|---|---|---|---|---|---|---|
| typical | 18 (1005 MHz) | 46.85 | 47.11 | 47.33 | 22.06 | 1.473 |
| slow | 7 (1019 MHz) | 48.21 | 48.61 | 48.75 | 22.01 | 1.345 |
| fast | 36 (992 MHz) | 46.79 | 46.96 | 47.11 | 21.73 | 1.616 |

The spine duty follows the ring. `ck` itself runs at about 47.0% (typical and fast) to 48.4% (slow) duty, and the multiplexer and buffer add between 0.1 and 0.5 points. At every corner the narrowest pulse is a ring pulse at the first band step, where the ring's own duty dips for one cycle (46.5% on `ck` at typical). The typical and slow rows are from the bench with the prescalers and counters on `ck`, and the fast row and the two crossings below are from the earlier bench with kit inverters in their place. With the real load a corner takes 16 to 17 minutes, most of it in the 440 ns run, where both prescalers switch at the ring's rate.

The glitch row has no hot or cold case, but the bench was also run once at two crossings, `--at temp=-40` on the slow corner and `--at temp=125` on the fast corner (schematic, run folders `slow_temp_-40.0` and `fast_temp_125.0`):

| Case | Band (ring) | min_pulse_pct | duty_pct_min | duty_pct_max | switch_ns | power_mw |
|---|---|---|---|---|---|---|
| slow, -40 C | 8 (995 MHz) | 45.38 | 45.76 | 45.96 | 21.74 | 1.319 |
| fast, 125 C | 30 (993 MHz) | 49.07 | 49.33 | 49.56 | 21.41 | 1.679 |

Slow and cold is the tightest case for duty. There `ck` itself runs at 45.3%, and the spine stays within 0.7 points of the 45% bound.

# Output multiplexer: the reset trims a ring pulse that starts after it

## Seen

At the slow-and-cold and fast-hot-low crossings the `glitch` bench gave `min_pulse_pct` 37.93 and 37.23, under the 40% of `glitch_pulse` (`signoff sim -j 1 build/work/blocks/crossings.toml glitch --corner CROSSING --samples 0`, schematic, 2026-12-23, with the DCO and bias as changed at 00:34, run folders `build/work/blocks/r2/glitch-CROSSING-final`). Every other pulse of both runs is above 45%. The narrowest pulse of each is the last ring pulse at the reset pulse that starts at 384 ns, with the ring selected. The slow_bcs and fast_wcs runs met the row (48.21% and 46.93%). The same bench at the sign-off fast corner, after the fine DAC change of 01:11, gave 23.12% on the same case (`signoff sim -j 1 signoff/krinor.toml glitch --corner fast --samples 0 --out build/work/blocks/r2/glitch-fast-final`, 14.9 CPU minutes), so `glitch_pulse` is missed at fast as well. Typical and slow met it (45.20% and 47.85%, `build/work/blocks/r2/glitch-CORNER-final`), and so did slow_cold again on the new DAC (45.02%, `build/work/blocks/r2/glitch-slow_cold-dac215`), where the reset came while a ring pulse was already under way and nothing was cut.

Read from the waveforms, with the normal delay from a `ck` edge to the multiplexer's `out` (190 ps at slow_cold, 128 ps at fast_hot_low, 191 ps at slow_bcs, 101 ps at fast):

| Event | slow_cold | fast_hot_low | slow_bcs | fast |
|---|---|---|---|---|
| `rst_n` falls | 384.087 ns | 384.066 ns | 384.088 ns | 384.060 ns |
| `ck` rises | 384.265 ns | 384.072 ns | 384.099 ns | 384.130 ns |
| `ck` falls | 384.656 ns | 384.534 ns | 384.542 ns | 384.575 ns |
| `ack` (the ring enable) falls | 384.774 ns | 384.503 ns | 384.839 ns | 384.416 ns |
| `out` falls | 384.786 ns, 60 ps early | 384.547 ns, about 110 ps early | 384.733 ns, on time | 384.450 ns, about 230 ps early |
| spine pulse, share of the ring period | 328 of 866 ps, 37.9 % | 346 of 928 ps, 37.2 % | 441 of 910 ps, 48.5 % | 220 of 951 ps, 23.1 % |

In all four the ring pulse began after `rst_n` fell, with the ring enable still high. At fast_hot_low and fast the enable fell while `ck` was still high and cut the pulse. At slow_cold it fell with `ck`, so both inputs of the clock gate (`gkn`, a NAND of `ck` and the enable) switched together and `out` fell early. At slow_bcs it fell 300 ps after `ck`, when the pulse was over. At fast_wcs `rst_n` fell while `ck` was low, and the enable fell before the next rise.

## Cause

Read from the netlist and not probed. The clear of the last ring-enable flip-flop (`Xsync_k2`, a `kr_outmux_dff`) reaches its output strongly only while its slave is transparent, that is while `ck` is low. While `ck` is high, only the slave's keeper (0.15 and 0.22 um) carries it, and how far that keeper gets in one high phase depends on the corner. When `rst_n` falls just before a rising `ck`, the enable therefore falls somewhere between the middle of the next high phase and shortly after it. The pulse began after `rst_n` fell, so the bench's check judges it.

Whether a run shows it depends on where the ring's edge falls at the reset. The three sign-off corners did not before the DCO change (46.85%, 48.21% and 46.79%, `outmux-design.md`).

## Fix

We went the other way from a faster clear: the clear no longer acts on the slave's keeper in `kr_outmux_dff`, whose keeper is now a plain inverter. The master is still cleared at once, and the slave takes the cleared value through its input gate at the next low phase of its clock, exactly as it takes a normal capture. At reset the ring enable therefore falls after `ck` has fallen, like a normal hand-back, and the last pulse is whole. The ring holds `ck` low when it is off, so the ring side still clears without a running clock. A reference that stops high leaves the reference-side flip-flops uncleared until it falls; that case was not simulated.

With the fix the `glitch` bench gave `min_pulse_pct` 45.00 at typical, 47.03 at slow and 46.77 at fast (schematic, `signoff sim -j 1 signoff/krinor.toml glitch --corner CORNER --samples 0 --out build/coord/glitch-CORNER`, 2026-12-23, fine DAC at L = 0.21 um). The crossings of the table above were run again with it and are in `runs/crossings.md`.

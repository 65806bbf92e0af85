# The DCO on its regulated supply: dco bench at three corners

These runs read the `dco` bench with the ring, its band bank, the `vbp` branch of `kr_bias` and the band and fine code buffers on `vdd_ring` from `kr_ldo` (0.915 of `vdd_bias`), and the tap buffer's output stage on `vdd_dco`. Every figure is from the schematic (transistors with junction areas and estimated wire loads), made on 2026-12-25. CPU is user time of the whole `signoff sim` from GNU `time -v`. Other simulations ran beside every run. Run folders are under `build/work/RUNdcos/` and are not in the tree.

Command, from the tree's root with `build/venv/bin` first on the path:

    signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out build/work/RUNdcos/RUN

No mismatch samples were run, so `dco_overlap_mismatch` was not read.

## Results

f990824 is the tree as the regulator and the code buffers on `vdd_ring` left it. 5d47a67 widens the starving devices (`doc/notes/dco-slow-top-band-regulated.md`). a31c197 adds the capacitors on the band lines of bits 0 to 2 (`doc/notes/dco-band-line-kick.md`).

| Figure | typical f990824 | typical 5d47a67 | typical a31c197 | slow f990824 | slow 5d47a67 | slow a31c197 | fast f990824 | fast 5d47a67 | fast a31c197 |
|---|---|---|---|---|---|---|---|---|---|
| Run folder | `dco-typical` | `dco-typical-2` | `dco-typical-3` | `dco-slow` | `dco-slow-2` | `dco-slow-3` | `dco-fast` | `dco-fast-2` | `dco-fast-3` |
| CPU | 5.4 min | 6.0 min | 5.9 min | 5.3 min | 6.0 min | 6.1 min | 5.9 min | 5.8 min | 5.8 min |
| f_min_mhz (at most 750) | 382.0 | 413.4 | 413.4 | 251.3 | 268.6 | 268.6 | 579.7 | 634.0 | 633.9 |
| f_max_mhz (at least 1000; 1250 at slow for the schematic) | 1687 | 1821 | 1821 | 1206 | 1287 | 1287 | 2327 | 2537 | 2537 |
| overlap_min_pct (at least 10) | 39.73 (band 0) | 39.61 (band 0) | 39.52 (band 0) | 21.78 (band 1) | 21.68 (band 3) | 22.10 (band 1) | 53.91 (band 0) | 53.71 (band 0) | 53.61 (band 0) |
| band_750 | 23 | 27 | 27 | 10 | 12 | 12 | 45 | 51 | 51 |
| band_1000 | 12 | 15 | 15 | 3 | 4 | 4 | 28 | 33 | 33 |
| fine_range_1000_mhz | 57.83 | 52.30 | 52.32 | 61.74 | 60.10 | 60.43 | 48.17 | 44.07 | 44.07 |
| fine_step_mhz | 0.4553 | 0.4118 | 0.4120 | 0.4862 | 0.4733 | 0.4758 | 0.3793 | 0.3470 | 0.3470 |
| f_mid_1000_mhz | 1008 | 995.1 | 995.1 | 1000 | 1019 | 1019 | 993.5 | 990.0 | 990.0 |
| power_mw (regulator, ring, tap buffer, bias) | 1.427 | 1.479 | 1.479 | 0.8829 | 0.8861 | 0.8861 | 2.525 | 2.633 | 2.633 |
| push_fine | 87 | 57 | 57 | 52 | 90 | 90 | 54 | 43 | 43 |
| push_mhz_per_10mv | 0.1305 | 0.153 | 0.1595 | 0.1465 | 0.1995 | 0.204 | 0.082 | 0.13 | 0.0995 |
| switch_stress_v (at most 1.26) | 1.154 | 1.159 | 1.158 | 1.107 | 1.111 | 1.111 | 1.208 | 1.213 | 1.213 |
| switch_stress_run_v | 1.251 | 1.230 | 1.178 | 1.182 | 1.194 | 1.113 | 1.305 | 1.310 | 1.229 |

At f990824 `f_max_mhz` at slow was 1206 MHz, under the 1250 MHz the schematic must keep there, and `switch_stress_run_v` at fast was 1.305 V. With both fixes every row above holds at the three corners, and both stress figures are within 1.26 V.

The pushing is 0.08 to 0.20 MHz per 10 mV of `vdd_dco`, against 10 to 15 MHz per 10 mV with the ring on `vdd_dco` (`runs/dco-plate-tie.md`). At this size it is a change of 1 to 2 parts in 10^4 between two runs of 55 periods, and a31c197 moved it by 0.03 MHz per 10 mV at fast without touching the ring, so only its size is read, not its second digit.

## Where the stress sits

The post-processing names the device of each figure, and `dco_stress.txt` gives every device's signed extremes. Sorted by kind, at a31c197:

| Largest voltage | typical | slow | fast |
|---|---|---|---|
| On switch of bits 0 to 2, gate above plate, every cycle | 1.158 V | 1.111 V | 1.213 V |
| On switch of bits 3 to 5, gate above plate, every cycle | 1.139 V | 1.088 V | 1.194 V |
| Off switch of bits 3 to 5, plate above gate, every cycle | 1.081 V | 1.034 V | 1.129 V |
| Off switch of bits 0 to 2, plate above gate, every cycle | 1.001 V | 0.965 V | 1.037 V |
| Plate tie, any pair, every cycle | 1.139 V | 1.088 V | 1.194 V |
| Fine-DAC device, every cycle | 1.085 V | 1.034 V | 1.133 V |
| Fine-line capacitor, every cycle | 1.113 V | 1.060 V | 1.169 V |
| `switch_stress_v` | 1.158 V on `xmb3_0` | 1.111 V on `xmb3_0` | 1.213 V on `xmb3_0` |
| `switch_stress_run_v` | 1.178 V on `xmf0`, bands 16 to 23 | 1.113 V on `xmb2_0` | 1.229 V on `xmb3_0` |

Every figure is set in the run of bands 0 to 7 unless named, and every one is drain to gate. At f990824 and 5d47a67 the run figure sat on `xmb3_0` or `xmb2_0`, gate above plate, at the code changes of bands 0 to 7 (1.251 / 1.182 / 1.305 V and 1.230 / 1.194 / 1.310 V at typical / slow / fast). The figures every cycle lie 0.07 to 0.12 V under those of f78d029 with the ring and the code buffers on `vdd_dco` (`doc/notes/dco-band-switch-stress.md`), about as much as the code lines now sit lower.

## Scratch probes

The probes are a small Python driver and decks in `build/work/scratch/` (not in the tree). They take the run deck and `cells.spice` of the f990824 run folder at a corner, swap in a `kr_dco` to try, and add the corner's `.param vdd` after the bench's own, as `signoff` does.

| Probe | What it reads | CPU | Result |
|---|---|---|---|
| `ring.py slow VARIANT 0:0` | the ring at fixed codes, from the parked ring, period over 40 to 60 ns on n1 | 4 to 40 s a code | the tries of `doc/notes/dco-slow-top-band-regulated.md`. f990824 read 1204.0 MHz at band 0 and 1027.7 / 964.1 MHz at band 3, fine 0 / 127, against 1205.8, 1025.3 and 963.5 MHz in the bench |
| `sweep_fast*.sp` | bands 0 to 7 at fine 0 and 127, slots of 2 ns, the peaks of `band0` to `band2`, `fine6` and `vdd_ring` | 39 s | the tries of `doc/notes/dco-band-line-kick.md` |
| `kick35_fast.sp` | band 0, fine 0 at fast, bits 3, 4 and 5 each toggled every 4 ns from 6, 7 and 8 ns to 50 ns, a31c197: the peaks of `band3` to `band5` and the largest voltage between the terminals of their switches and ties | 42 s | 1.188, 1.171 and 1.161 V on the lines, 1.207 V gate above plate on `xmb2_3` and `xmb3_3` |

## Drift after enable with the wider starving devices

The drift deck (`benches/dco_drift.sp`: the bias, the regulator and the ring enabled at 1 ns, every band bit flipped at 1.601 us and back at 1.801 us, fine 64) was run at typical in band 15, the band for 1.0 GHz of a31c197, on a31c197 and on the `kr_dco` of f990824. The scratch configurations `build/work/drift/drift.toml` and `drift-base.toml` (not in the tree) list the cells of the `dco` bench, the typical corner with `band = 15` as a parameter, and one bench `drift` with the deck. The second takes its schematics from a copy of `spice/` with the older `kr_dco`. From the tree's root:

    signoff sim build/work/drift/drift.toml drift --corner typical -j 1 --out build/work/drift/drift-typical
    SIGNOFF_DIR=build/work/drift/drift-typical/spec/drift/typical SIGNOFF_VDD=1.2 python3 -m krinor.post.dco steps 0.412 1601 1801

The tolerance is the typical `fine_step_mhz` of a31c197 for both. The last row is a line through the 16 ns windows from 1.3 to 1.6 us after enable, after the bias filter's bypass, computed by hand from `drift_wave.txt`. The post-processing's own rate starts at 0.6 us, inside the bias settling, and reads 1185 and 1431 ppm/us.

| Figure | a31c197 | f990824 |
|---|---|---|
| Run folder | `build/work/drift/drift-typical` | `build/work/drift/base-typical` |
| CPU | 10.7 min | 10.4 min |
| settled frequency, 1.501 to 1.601 us | 993.0 MHz | 918.3 MHz |
| first ck edge after enable | 204 ns | 207 ns |
| ring within one fine step after enable | 768 ns | 772 ns |
| within one fine step after every bit flips | 4 ns (510.6 MHz) | 4 ns (471.9 MHz) |
| within one fine step after they flip back | 12 ns | 8 ns |
| settled value after flipping back, against before | +27 ppm | +15 ppm |
| `vbn` and `vbp` within 0.1 % | 784 and 688 ns | 784 and 688 ns |
| window at 700 / 1000 / 1300 ns against settled | -765 / -115 / +11 ppm | -946 / -115 / -41 ppm |
| drift, line through the windows from 1.3 to 1.6 us | +29 ppm/us | +50 ppm/us |

The wider starving devices leave the ring's settling after enable and after band changes as it was. The drift deck was not run at slow or fast.

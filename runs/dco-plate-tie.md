# Band plates tied to their ring nodes: dco bench and drift runs

These runs cover the change of the off band plates of bits 3 to 5 from a pull-up to VDD to a tie to their own ring node (`doc/notes/dco-band-switch-stress.md`, `doc/notes/dco-plate-tie-carry.md`). Every figure is from the schematic (transistors with junction areas and estimated wire loads), made on 2026-12-25 one simulation at a time. CPU is user plus system time of the whole `signoff sim` from GNU `time -v`, on a machine where other simulations ran beside these, so the times are upper figures. Run folders are under `build/work/plates/runs/` and are not in the tree.

## The dco bench

Command, from the tree's root with `build/venv/bin` first on the path:

    signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out build/work/plates/runs/RUN

The pull-up columns at typical and fast are runs of the same bench on the pull-ups (`spice/kr_dco.spice` of 4824fa3 in a copy of the tree at 2105842, `build/work/plates/oldtree`, not in the tree), made with the same command from the copy's root. Their table agrees with the clean-clone CI of df6104a to the last digit. The pull-up column at slow is that CI run (`doc/datasheet.md`), whose deck had no stress figure, and its pushing is left out because the `vbp` diode has since moved to the ring's supply (29c756b).

| Figure | typical, pull-ups | typical, ties | slow, pull-ups | slow, ties | fast, pull-ups | fast, ties |
|---|---|---|---|---|---|---|
| CPU of the run | 7.2 min | 6.6 min | | 7.5 min | 7.2 min | 6.9 min |
| f_min_mhz (at most 750) | 440.9 | 439.8 | 294.4 | 293.6 | 660 | 658.3 |
| f_max_mhz (at least 1000) | 2091 | 1947 | 1499 | 1402 | 2866 | 2654 |
| overlap_min_pct (at least 10) | 36.19 (band 55) | 44.01 (band 0) | 20.22 (band 15) | 27.04 (band 1) | 49.72 (band 55) | 56.09 (band 0) |
| band_750 | 31 | 29 | 15 | 14 | 54 | 54 |
| band_1000 | 18 | 17 | 8 | 6 | 36 | 35 |
| fine_range_1000_mhz | 52.8 | 53.28 | 54.48 | 60.45 | 44.86 | 44.95 |
| fine_step_mhz | 0.4157 | 0.4195 | 0.429 | 0.476 | 0.3532 | 0.354 |
| f_mid_1000_mhz | 1009 | 1005 | 975.9 | 1010 | 997.4 | 994.7 |
| power_mw | 0.9262 | 0.9181 | 0.6684 | 0.6678 | 1.333 | 1.32 |
| push_fine | 92 | 78 | 14 | 91 | 60 | 51 |
| push_mhz_per_10mv | 12.44 | 12.23 | | 14.85 | 10.31 | 10.1 |
| switch_stress_v | 1.898 | 1.265 | | 1.209 | 1.976 | 1.327 |
| switch_stress_run_v | 2.179 | 1.361 | | 1.288 | 2.263 | 1.428 |

The three range rows hold at every corner, and the smallest overlap rose at each corner. Where bits 3 to 5 are off the table moved down, at band 0 by 6.9 % at typical, 6.5 % at slow and 7.4 % at fast: a tied plate sits near the middle of the swing rather than near VDD, so its switch's junction has less reverse bias, and each conducting tie adds its gate. `f_max_mhz` at slow is 1402 MHz against the 1000 MHz limit. The fine range at a given frequency hardly moved (at slow 5.97 % of the frequency at 1013 MHz, against 5.85 % at 1023 MHz before), but the band chosen for 1.0 GHz at slow now has its middle above it (1013 MHz, against 979 MHz before), and `fine_step_mhz` is that band's whole fine range over 127, so it rose from 0.429 to 0.476 MHz. Interpolated between bands, the fine range at exactly 1.0 GHz at slow rose by about 3.5 %, from 57.0 to 59.0 MHz.

With the pull-ups the largest figure every cycle is on the off switch of bit 5 on n3, drain to source (1.898 V at typical, 1.976 V at fast), and the off switches of bits 3 to 5 on n1 and n2 see 1.61 to 1.72 V. With the ties those switches see at most 1.183 V at typical, 1.129 V at slow and 1.236 V at fast, and the largest figure moves to the on switches of bits 0 to 2 (`doc/notes/dco-band-switch-stress.md`). The pushing hardly moved (-2 % at typical and fast). The `xmbp` rows of the pull-up runs take the PMOS's source as the ring node, which it was not, so only the switch rows of those runs are read.

The runs, in order:

| Run | Commit | Corner | CPU | Outcome |
|---|---|---|---|---|
| `dco-typical-tie1` | 405cbdd, equal ties 0.15 by 1 um | typical | 6.0 min | overlap_min_pct 31.07 (band 31), switch_stress_v 1.266, switch_stress_run_v 1.36 |
| `dco-slow-tie1` | the same | slow | 6.2 min | overlap_min_pct 10.13 (band 31), 0.13 points above the limit (`doc/notes/dco-plate-tie-carry.md`) |
| `dco-typical` | f78d029, weighted ties 0.5 um long | typical | 6.6 min | figures above |
| `dco-slow` | the same | slow | 7.5 min | figures above |
| `dco-fast` | the same | fast | 6.9 min | figures above |
| `oldtree/build/work/plates/base-dco-fast` | pull-ups in the copy | fast | 7.2 min | figures above |
| `oldtree/build/work/plates/base-dco-typical` | the same | typical | 7.2 min | figures above |
| `drift-typical` | f78d029 | typical | 11.3 min | drift deck, below |
| `oldtree/build/work/plates/base-drift-typical` | pull-ups in the copy | typical | 12.6 min | drift deck, below |

## Drift after enable and after band changes

The drift deck of `runs/ring-drift.md` (`benches/dco_drift.sp`, band 18, fine 64, enable at 1 ns, every band bit flipped at 1.201 us and back at 1.401 us) was run at typical at f78d029, and on the pull-ups, with a scratch configuration, `build/work/plates/drift.toml` (not in the tree). It lists the cells of the `dco` bench, the typical corner with `band = 18` as a parameter, and one bench `drift` with the deck. From the tree's root:

    signoff sim build/work/plates/drift.toml drift --corner typical -j 1 --out build/work/plates/runs/drift-typical
    SIGNOFF_DIR=build/work/plates/runs/drift-typical/spec/drift/typical SIGNOFF_VDD=1.2 python3 -m krinor.post.dco steps 0.4195 1201 1401

The run took 11.3 CPU minutes. The same deck and configuration were run from the root of the copy with the pull-ups (`build/work/plates/oldtree`, run folder `build/work/plates/oldtree/build/work/plates/base-drift-typical`, 12.6 CPU minutes). The tolerance of both is the typical `fine_step_mhz` of the ties above. With the 0.3607 MHz of the older runs the tie run's figures are the same except 236 ns after enable.

| Figure | ties, typical, band 18 | pull-ups, typical, band 18 |
|---|---|---|
| first ck edge after enable | 55 ns | 56 ns |
| settled frequency, 1.101 to 1.201 us | 976.4 MHz | 1009.3 MHz |
| ring within one fine step after enable | 232 ns | 232 ns |
| within one fine step after every bit flips | 4 ns (569.0 MHz) | 12 ns (575.8 MHz) |
| within one fine step after they flip back | 8 ns | 48 ns |
| settled value after flipping back, against before | -83 ppm | -84 ppm |
| drift left, line through the windows from 0.6 to 1.2 us | +91 ppm/us | +83 ppm/us |
| `vbn` within 0.1 % | 240 ns | 240 ns |
| `vbp` within 0.1 % | 192 ns | 192 ns |

| From enable (ns) | ties (MHz) | ppm from settled | pull-ups (MHz) | ppm from settled |
|---|---|---|---|---|
| 128 | 950.192 | -26796 | 982.494 | -26567 |
| 256 | 976.249 | -108 | 1009.213 | -93 |
| 330 | 976.257 | -99 | 1009.227 | -80 |
| 500 | 976.289 | -66 | 1009.245 | -61 |
| 700 | 976.336 | -18 | 1009.287 | -21 |
| 1000 | 976.362 | 8 | 1009.292 | -15 |
| 1100 | 976.361 | 7 | 1009.316 | 8 |

The plate of bit 5 on n1 (off in band 18) swings from 0.105 to 1.160 V with a mean of 0.632 V from 0.2 to 1.2 us. When bit 5 turns off again at 1.401 us its plate is pushed once to -0.439 V and is back inside 0.105 to 1.160 V by 1.45 us. With the pull-ups that plate swings from 0.572 to 1.618 V with a mean of 1.094 V. The pull-up runs of `runs/ring-drift.md`, on the circuits of 2026-12-22/23, gave 240 ns (236 ns with the later fine DAC), 16 (12) ns and 44 ns, -79 (-84) ppm and +111 (+89) ppm/us for the same figures.

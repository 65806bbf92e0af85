# Ring supply regulator: runs and CPU time

Every figure here is from the schematic (transistors, junction areas from the first version with them, wire estimates). The machine ran two or three other single-threaded ngspice runs beside every run below. CPU is user time of GNU `time` or ngspice's own count where the bench gives it.

## Scratch decks while designing

The scratch decks are small Python drivers in `build/work/` (not in the tree) that write ngspice decks through the corner headers of the first `ldo` bench run: the regulator with `kr_bias`, the ring parked, a 2.5 kOhm load standing in for the ring's current, and `vdd_dco` at the corner's voltage unless said otherwise. Each took under 20 s of CPU.

| Deck | What it reads | Result |
|---|---|---|
| `ldo_ac.py CORNER 2.5k [VIN]` | operating point, `ac dec 10 1e3 1e9` on `vdd_dco`, rejection at 1 kHz, 1, 3 and 30 MHz and its least value | the tries of `doc/notes/ldo-reference-level.md`, `ldo-amplifier-headroom.md`, `ldo-loop-compensation.md` and `ldo-noise-headroom.md`; the final figures in `doc/notes/ldo-design.md` |
| `ldo_tr.py CORNER` | a 200 uA load step at 100 ns and a +20 mV step of `vdd_dco` at 400 ns | damping of the loop; settles in two half cycles at typical and fast |
| `ldo_noise.py CORNER 2.5k` | `.noise` of `vdd_ring` with `vbn` from a noiseless source, device by device | 11 / 17 / 9 nV per root hertz at 3 MHz (typical / slow / fast); the PMOS loads lead |
| `ring_sup.py slow 0 0 ...` | the ring alone at band 0, fine 0 on a fixed supply, `vbp` on it | slow: 1494 MHz at 1.14 V, 1318 at 1.06 V, 1250 at 1.03 V; 0.34 to 0.44 mA |
| `push_try.py push_fast 6 1.26` | `fit.pushing` at fast, band 6, fine 64 | 55 s CPU; held 27.2 MHz per V, stepped 43.6 MHz per V at 1155 MHz, tau 0 |

The level from `vdd_bias` was designed with two further drivers in `build/work/` (not in the tree), which include the kit's corner sections of `cornerMOSlv.lib`, `cornerRES.lib` and `cornerCAP.lib` themselves: the regulator with `kr_bias`, no ring, a 2.5 kOhm load and `vdd_dco` and `vdd_bias` at the corner's supply unless said otherwise. Each run took under 1 s of CPU.

| Deck | What it reads | Result |
|---|---|---|
| `ldo_ac.py CORNER LOAD [VIN]` | operating point and saturation of every amplifier device, `ac dec 20 1e3 1e9` on `vdd_dco` (rejection at 1 kHz, 1, 3 and 30 MHz and its least value), `ac` on `vdd_bias` (`vdd_ring` per volt at 10 Hz, 10 kHz and 100 kHz) and `.noise` of `vdd_ring` | the tries of `doc/notes/ldo-feedback-divider-start.md` and `ldo-reference-kick.md`; the final figures in `doc/notes/ldo-design.md` |
| `ldo_tr.py CORNER LOAD` | a 200 uA load step at 100 ns and a +20 mV step of `vdd_dco` at 300 ns | the damping that set the second stage's ratio to 7 |
| `ldo_kick.py CORNER LOAD` | the regulator and `kr_bias` enabled at 10 ns, the reference and `vdd_ring` at 0.5, 1 and 3 us | typical: the reference 1.58 mV under its level at 0.5 us and 1.44 mV at 3 us (`doc/notes/ldo-reference-kick.md`) |

## The ldo bench

`signoff sim signoff/krinor.toml ldo --corner CORNER`, run folder `build/signoff/krinor.sim.ldo/spec/ldo/CORNER`.

| Try (2026-12-25) | Corner | Deck | CPU | Result |
|---|---|---|---|---|
| 1 | typical | first form, ramp to 1.0 V, noise after a KLU transient | about 4 min | no figures: `Noise simulation is not (yet) supported with 'option KLU'`; from its waveforms, 34.3 dB at 1 MHz and 34.0 dB at 3 MHz, ring 0.31 mA |
| 2, from 09:03 | typical | ramp to 0.85 V, 6.3 us | stopped at 9.5 min | no figures, stopped to shorten the deck |
| 3, from 09:14 | typical | tones over 1 us, ramp over 1 us, 3.2 us | 5.6 min (338.6 s) | no figures: the save list left the noise run empty. From its waveforms (post functions by hand): 33.9 dB at 1 MHz, 33.9 dB at 3 MHz, 34.1 dB at DC, `vdd_ring` 0.963 V at 1.14 V, regulation lost at 1.039 V of input (dropout 72.5 mV), ring 0.31 mA. Its enable source had a DC value, so the operating point had the bias and the regulator on and its 250 ns start-up is not a cold start |

## The loop model at fast

`signoff sim signoff/krinor.toml model --corner fast -j 1 --out build/work/model-ldo-fast`, run folder `build/work/model-ldo-fast/spec/model/fast`, from 09:22 at 079df44's circuits (`vdd_ring` 6 % above `vbn`), with the ring on `kr_ldo` in every fit deck. GNU `time`: 483.8 s user, 4.5 s system, 488 s wall; the bench's own count 8.1 CPU minutes (DCO fit 2.8, divider fit 1.1, TDC fit 2.9, pushing fit 0.95).

| Figure | Value |
|---|---|
| Band and fine code for 1 GHz | 10, 73 (the unregulated ring: 36) |
| Fine step near 1 GHz | 0.792 MHz (0.806 MHz in the ring model; unregulated 0.353 MHz) |
| Ring at bias enable | 1602 ppm above its settled frequency, tau 0.40 us, bias settle 1.06 us |
| TDC | step 16.90 ps, boundary width 0.940 steps |
| Pushing of `vdd_dco` through the regulator, band 10, fine 73, 1000 MHz | held 23.3 MHz per V, stepped 37.1 MHz per V (0.23 and 0.37 MHz per 10 mV, against 15.4 unregulated); `vbp` follows 4.7 % of the step |
| `lock_us`, bandwidth, peaking, flag drop, holdover, `jitter_ps`, `supply_step_held_mv` | not measured: at N = 12 the gain trim failed three times and the sequencer went to FAIL at 17.9 us (`doc/notes/ldo-fast-fine-step.md`) |

## The dco bench at slow

`signoff sim signoff/krinor.toml dco --corner slow --samples 0 -j 1 --out build/work/dco-ldo-slow`, run folder `build/work/dco-ldo-slow/spec/dco/slow`. A first start without `--samples 0` began the six mismatch samples and was stopped at once.

| Start | Circuits | CPU (GNU `time`, user) | f_min_mhz | f_max_mhz | overlap_min_pct | band_1000 | fine_step_mhz | power_mw | push_mhz_per_10mv |
|---|---|---|---|---|---|---|---|---|---|
| 09:31 | `vdd_ring` 6 % above `vbn` (079df44) | 450.5 s | 261.4 | 1355 | 31.61 (band 55) | 5 | 0.5602 | 0.5708 | -3.1 |
| 09:40 | `vdd_ring` 4 % above `vbn` (b1c3763) | 491.4 s | 255.0 | 1320 | 32.23 (band 55) | 4 | 0.6025 | 0.559 | -2.735 |

Both pushing figures were timed at rises 9 to 17 of `ck` after the ring's start, inside the regulator's recovery from that start, and its recovery depends on its headroom, so they do not give its rejection at DC. The bench now times rises 45 to 53 (89c47e8), which was not run. The unregulated ring at slow read 294.7 MHz, 1499 MHz, 20.22 %, band 8, 0.429 MHz and +16.34 MHz per 10 mV (datasheet of the CI of df6104a).

## The loop model at slow

`signoff sim signoff/krinor.toml model --corner slow -j 1 --out build/work/model-ldo-slow`, run folder `build/work/model-ldo-slow/spec/model/slow`, at b1c3763's circuits (`vdd_ring` 4 % above `vbn`). The first start at 09:49 stopped in the DCO fit: the band table at band 21 ran 20 ns and gave 7 edges after the first four, so the table runs were lengthened (30 ns at band 21, 50 ns at band 63). The second, from 09:51: GNU `time` 721.6 s user, 6.0 s system, 728 s wall; the bench's own count 12.1 CPU minutes.

| Figure | Value | Row |
|---|---|---|
| Band and fine code for 1 GHz, fine step | 4, 93, 0.587 MHz (0.594 in the ring model; unregulated 8 and 0.429 MHz) | |
| Ring at bias enable | 2906 ppm above its settled frequency, tau 0.65 us, bias settle 1.01 us | |
| `lock_us` (N = 12 / 16) | 17.45 / 18.99 us | at most 25 us, met |
| `bandwidth_mhz`, `peaking_db` | 2.336 to 2.465 MHz, 1.344 dB | met |
| `flag_drop_periods`, `holdover_pct` | 2.168, 0.0143 % | met |
| `jitter_ps` (cycle-level, worst N = 12) | 17.02 ps | at most 15 ps, not met |
| Budget at N = 12 / 16, frequency domain | 15.50 / 13.66 ps: ring 7.18 / 7.24, bias 9.62 / 7.32, regulator 8.12 / 6.13, TDC 3.07 / 3.05, fine DAC 4.52 / 5.80 | |
| `supply_step_held_mv` | not measured: the pushing fit refused a response still moving by 101 % of its step | |

In the pushing deck at slow the regulator was still recovering from the ring's start at 60 ns, when the step comes: `vdd_ring` of the unstepped ring fell from 1051.75 to 1050.38 mV between 30 and 58 ns and the stepped ring's frequency was still falling at 96 ns (`doc/notes/ldo-pushing-fit-slow.md`).

## The level from vdd_bias

### The loop model at fast

`signoff sim signoff/krinor.toml model --corner fast -j 1 --out build/work/model-fast`, run folder `build/work/model-fast/spec/model/fast`. The machine ran seven to nine other single-threaded ngspice runs beside each of these.

| Start | Circuits | CPU (GNU `time`, user) | Result |
|---|---|---|---|
| 10:16 | a divider of `vdd_ring` with capacitors against a divider of `vdd_bias` (6218213) | 187.6 s | stopped in the DCO fit: "too few windows to extrapolate the bias settling", the ring 0.99 % above its settled-bias frequency from 0.2 to 0.54 us (`doc/notes/ldo-feedback-divider-start.md`) |
| 10:22 | matched followers, the second stage at 7 (95a2578) | 824.5 s (the bench's own count 13.8 CPU minutes) | locked, every row read; `supply_step_held_mv` not measured, because the pushing fit refused a stepped ring that moved by 4.5 ppm against a held ring that drifted by 107 ppm over the same windows |
| 10:39 | the same circuits, the pushing fit taken against the held ring's drift (96ec060) | 826.0 s (the bench's own count 13.8 CPU minutes) | every model row met at fast; `supply_step_held_mv` 20 mV and `supply_step_small_held_mv` 1 mV, every step of 0.5 to 20 mV held both ways at N = 12 and 16 with at most 2 TDC steps of peak error; the other figures as in the run from 10:22 |

Figures of the runs from 10:22 and 10:39, which read the same except where said:

| Figure | Value | Row |
|---|---|---|
| Band and fine code for 1 GHz, fine step | 29, 58, 0.428 MHz (0.427 in the ring model; unregulated 36 and 0.353 MHz, the level that followed `vbn` 10 and 0.792 MHz) | |
| Ring at bias enable, drift deck | 1824 ppm above its settled frequency, tau 0.40 us | |
| Ring at bias enable, bias deck | 0.33 % under its settled-bias frequency at 0.3 us, tau 1.7 us, bias settle 4.9 us extrapolated (`doc/notes/ldo-reference-kick.md`) | |
| TDC | step 16.90 ps, boundary width 0.940 steps | |
| `lock_us` (N = 12 / 16) | 15.84 / 17.71 us, the trim passing at both | at most 25 us, met |
| `bandwidth_mhz`, `peaking_db` | 2.326 to 2.439 MHz, 1.432 dB | met |
| `flag_drop_periods`, `holdover_pct` | 2.169, 0.0284 % | met |
| `jitter_ps` (cycle-level, worst N = 16) | 10.43 ps | at most 15 ps, met |
| Budget at N = 12 / 16, frequency domain | 8.98 / 8.25 ps: ring 4.50 / 4.54, bias 6.21 / 4.69, regulator 2.96 / 2.24, TDC 1.64 / 1.63, fine DAC 3.21 / 4.21 | |
| Pushing of `vdd_dco` through the regulator, band 29, fine 58, 999.5 MHz | held 7.45 MHz per V; the stepped ring 0.45 MHz per V on its own, 11.1 MHz per V against the held ring's drift, which the 10:39 run's model takes | |
| `supply_step_held_mv`, `supply_step_small_held_mv` | 20 mV, 1 mV (10:39 run; not measured at 10:22) | |

### The ldo bench

`signoff sim signoff/krinor.toml ldo --corner typical -j 1 --out build/work/ldo-typical`, run folder `build/work/ldo-typical/spec/ldo/typical`, from 10:55 at 96ec060's circuits and bench (the ramp from 60 mV above the corner's supply, the AC run on `vdd_bias`). GNU `time`: 440.5 s user, 1.8 s system, 7 min 23 s wall, beside seven other single-threaded runs.

| Figure | Value |
|---|---|
| `vreg_v`, `vreg_settled_v` | 1.092 V, 1.092 V |
| `ring_ma` | 0.4435 mA |
| `startup_ns` | 140 ns from a cold enable |
| `rejection_1mhz_db`, `rejection_3mhz_db`, `rejection_dc_db` | 40.19, 39.90, 44.52 dB |
| `dropout_vin_v`, `dropout_mv`, `dropout_margin_mv` | 1.111 V, 24.87 mV, 88.75 mV |
| `noise_uv` | 67.27 uV |
| `bias_v_per_v`, `bias_corner_khz` | 0.9073 V per V, 6.056 kHz |

A scratch copy of the bench's deck (`build/work/ldotest`, the corner's sections included by hand, not in the tree) ran at 6218213's circuits to 2.1 us only, to check that the AC run on `vdd_bias` writes its table; it took 280 s and gave no figures. The bench was not run at slow or fast, and the `dco` bench at slow, which judges `dco_high` at the new level, was not run either.


## The reference kick at enable

### Scratch deck

`build/work/kick/kick.py CORNER LDO_FILE` (not in the tree) writes an ngspice deck with the kit's corner sections of `cornerMOSlv.lib`, `cornerRES.lib` and `cornerCAP.lib`, `kr_bias` and the given `kr_ldo`, a 2.5 kOhm load, `vdd_dco` and `vdd_bias` at the corner's supply, and `en` rising at 10 ns. It runs a 3 us transient (1 ns step), the operating point with `en` high, `ac dec 20 1e3 1e8` on `vdd_dco` and `.noise` of `vdd_ring`, and prints `vdd_ring` less its operating point over time. Each run took about 1 to 2 s of CPU. Schematic throughout.

| Try | `vdd_ring` less its operating point at 1 us (typical / slow / fast) | Rejection at 1 kHz, slow | Noise at 1 MHz and 10 kHz to 31 MHz, typical |
|---|---|---|---|
| f990824, the gate on the filter | -1.507 / -1.328 / -1.716 mV | 35.4 dB | 13.46 nV per root hertz, 63.6 uV |
| gate on the divider tap in a 0.86 pF pulse, 0.5 um switches on `vdd_dco`, filter joined to the tap | -0.194 / -0.217 / -0.174 mV | | |
| as above, the filter cut off in the pulse, 0.15 um switches | -0.003 / -0.033 / +0.038 mV | 35.3 dB | 37.3 nV, 203.8 uV (3 MHz rejection 32.9 dB at typical) |
| 5.2 um gate switch on `vdd_dco`, no dummy | -0.505 / -0.626 / -0.433 mV | 34.1 dB | 13.96 nV, 66.8 uV |
| 5.2 um gate switch and dummy on `vdd_dco` | +0.067 / -0.093 / +0.124 mV | 33.0 dB | 13.96 nV, 66.8 uV |
| 2 um gate switch and dummy on `vdd_dco` | +0.058 / -0.022 / +0.114 mV | 34.3 dB | 14.71 nV, 71.6 uV |
| 5.2 um, switches and one-shot on `vdd_bias` (fc7d6d4) | +0.067 / -0.103 / +0.107 mV | 35.2 dB | 13.96 nV, 66.8 uV |
| 10 um, on `vdd_bias` | +0.078 / -0.217 / +0.115 mV | 35.1 dB | 13.73 nV, 65.3 uV |
| 5.2 um, filter 1 MOhm and 17.3 pF, pulse 0.66 pF (ed204c5) | +0.040 / -0.054 / +0.072 mV | 35.3 dB | 13.93 nV, 66.3 uV |
| 10 um, filter 1 MOhm and 17.3 pF | +0.020 / -0.138 / +0.057 mV | 35.2 dB | 13.69 nV, 64.8 uV |

At ed204c5 the pulse ends 0.69 / 0.73 / 0.56 us after `en` and the least rejection from 1 kHz to 10 MHz reads 36.3 / 31.3 / 41.1 dB (f990824: 36.3 / 31.4 / 40.8 dB).

### The ldo bench

`signoff sim signoff/krinor.toml ldo --corner CORNER --samples 0 -j 1 --out FOLDER`, run folder `FOLDER/spec/ldo/CORNER`, GNU `time` user CPU, beside one to two other runs of this work and the machine's other helpers. The runs of f990824 were made from a copy of that commit (`git archive`) in `build/work/basetree`; its own post judged them, and the start against the operating point was read afterwards with the post of 7414e77 on the same folders. The runs of fc7d6d4 and ed204c5 were judged by the post of 7414e77.

| Circuits | Corner | Folder | CPU | Result |
|---|---|---|---|---|
| f990824 | typical | `build/work/RUNkick-base` | 257.1 s | startup_ns 370, ring_ma 0.4357, rejection 38.89 / 38.71 dB at 1 / 3 MHz, 43.03 dB at DC, vreg_v 1.091, dropout_vin_v 1.111 (25.86 mV, margin 88.75 mV), noise_uv 66.80, bias 0.9060 V per V and 6.068 kHz; against the operating point, vreg 1.514 mV low over 0.8 to 1 us, so the start fails |
| f990824 | slow | `build/work/RUNkick-base-slow` | 246.8 s | startup_ns 410, ring_ma 0.2934, rejection 40.92 / 39.64 / 43.58 dB, vreg_v 1.040, dropout_vin_v 1.059 (24.35 mV, margin 81.25 mV), noise_uv 90.28, bias 0.9185 V per V and 5.609 kHz; 1.343 mV low, start fails |
| f990824 | fast | `build/work/RUNkick-base-fast` | 290.4 s | startup_ns 160, ring_ma 0.6423, rejection 39.47 / 39.37 / 42.29 dB, vreg_v 1.144, dropout_vin_v 1.164 (25.68 mV, margin 96.25 mV), noise_uv 48.90, bias 0.9074 V per V and 7.761 kHz; 1.711 mV low, start fails |
| fc7d6d4 | typical | `build/work/RUNkick-typical` | 302.0 s | no figures: the switch-over dip at 0.89 us fell in the last 200 ns before the tones, vreg 0.151 mV low there |
| fc7d6d4 | slow | `build/work/RUNkick-slow` | 278.7 s | no figures: the same at 0.95 us, 0.753 mV low |
| fc7d6d4 | fast | `build/work/RUNkick` | 325.2 s | startup_ns 710, start_tail_mv +0.155, rejection 39.27 / 39.16 / 41.97 dB, noise_uv 51.4 |
| ed204c5 | typical | `build/work/RUNkick2-typical` | 306.3 s | startup_ns 690, start_tail_mv +0.036, ring_ma 0.4372, rejection 39.25 / 39.02 / 43.73 dB, vreg_v 1.093, vreg_settled_v 1.093, dropout_vin_v 1.114 (26.64 mV, margin 86.25 mV), noise_uv 69.76, bias 0.9057 V per V and 5.986 kHz |
| ed204c5 | slow | `build/work/RUNkick2-slow` | 285.9 s | startup_ns 730, start_tail_mv -0.046, ring_ma 0.2947, rejection 41.12 / 39.67 / 44.12 dB, vreg_v 1.042, vreg_settled_v 1.042, dropout_vin_v 1.061 (24.99 mV, margin 78.75 mV), noise_uv 93.59, bias 0.9185 V per V and 5.457 kHz |
| ed204c5 | fast | `build/work/RUNkick2-fast` | 335.7 s | startup_ns 550, start_tail_mv +0.079, ring_ma 0.6445, rejection 40.10 / 39.96 / 43.13 dB, vreg_v 1.146, vreg_settled_v 1.146, dropout_vin_v 1.166 (26.36 mV, margin 93.75 mV), noise_uv 50.75, bias 0.9069 V per V and 7.699 kHz |

At slow `vreg_v` rose from 1.0404 to 1.042 V, while the operating point moved only from 1.0417 to 1.0421 V: the old run read the level on the kick's tail, 1.3 mV low. The point where regulation is lost moved up with the level by one 2.5 mV bin, and the headroom there (`dropout_mv`) stayed at 24 to 25 mV.

### The DCO fit's bias deck

`build/work/fitbias/fitbias.py CORNER CELLS` (not in the tree) runs `krinor.fit.dco` with `fit.JOBS = 1` on the corner's header (the kit's sections as `signoff` writes them) and the `cells.spice` of the matching `ldo` run above, and prints the fit and the bias track. The bias deck now runs to 2 us. Folders `build/work/fitbias/CORNER`; CPU is GNU `time` user of the whole DCO fit.

| Circuits | Corner | CPU | Band, fine, fine step | `bias_settle_us` | Bias track (ppm from the drift deck's ring) |
|---|---|---|---|---|---|
| fc7d6d4 | fast | 198.5 s | 28, 53, 0.379 MHz | 0.770 | -586 at 0.71 us (the switch-over), -53 at 0.83, +1 to +38 from 1.0 to 2.0 us |
| ed204c5 | typical | 190.8 s | 12, 84, 0.455 MHz | 1.147 | -432 at 0.85, -244 at 1.03, -224 at 1.15, -172 at 1.51, -154 at 1.93 us |
| ed204c5 | slow | 186.5 s | 3, 53, 0.506 MHz | 17.9, extrapolated (tau 9.3 us) | -1626 at 0.90, -1482 at 1.50, -1419 at 1.93 us |
| ed204c5 | fast | 215.4 s | 28, 54, 0.379 MHz | 0.650 | -307 at 0.65, -172 at 0.77, then -2 to -122 from 0.95 to 2.0 us, alternating from window to window |

The bias deck alone at 2 us took 99.0 s of CPU at typical and 116.1 s at slow (copies of it saving the bias nodes, `diag_bias.cir`), against 52.6 s and 63.3 s for the drift deck at 1 us. The copies show where the remaining offset sits, as the bias deck's node less the drift deck's at 0.8 to 1 us:

| Corner | `vdd_ring` | reference | `vbn` | `vbp` |
|---|---|---|---|---|
| typical, 1.2 to 1.9 us | +0.043 mV | +0.038 mV | +0.13 mV | +0.84 mV |
| slow, 1.2 to 1.9 us | -0.030 mV | -0.046 mV | +0.10 mV | +5.65 mV |

At slow the drift deck's own `vbp` rises by 0.67 mV from 0.15 to 0.85 us and its ring falls by 0.1 MHz, while the bias deck's ring holds 978.07 MHz within 0.02 MHz from 1.0 to 1.9 us (`doc/notes/fit-bias-reference-slow.md`).

Read against the bias deck's own ring (its mean over 1.7 to 2.0 us) with the same 60 ns windows, by a scratch script on the fit's waveforms, the ring stays within half a fine step from 0.906 us at typical, 0.778 us at slow and 0.650 us at fast, and its windows after 1.2 us scatter by 1, 6 and 42 ppm rms.

## Power-up

`benches/ldo_powerup.sp` ramps `vdd_bias`, `vdd_dco` and `vdd_dig` from 0 in 10 ns and runs `kr_bias` and `kr_ldo` wired as in `kr_pll`, with `bias_en` through its `kr_pll` buffer and 1.8 kOhm in place of the ring. The first transient raises `bias_en` 2 us after the ramp, the second 0.3 ms after it. Times are from the end of the ramp, and the level is the mean of `vdd_ring` from 0.55 to 0.6 ms, which moved by under 1 uV between 0.5 and 0.6 ms. It ran on 2026-12-26 with a scratch configuration (`build/work/powerup/powerup.toml`, not in the tree) that lists `kr_bias` and `kr_ldo` as schematics, the three corners of the locked limits and one bench `powerup` with this deck. From the tree's root:

    signoff sim build/work/powerup/powerup.toml powerup --corner typical,slow,fast -j 3 --out build/work/powerup/run

Folders `build/work/powerup/run/spec/powerup/CORNER`. The three runs took 64 s of CPU together (GNU `time`, user), about 21 s each when run one at a time.

| Figure | typical | slow | fast |
|---|---|---|---|
| `vdd_ring` level | 1.0906 V | 1.0351 V | 1.1457 V |
| below its level 20 us after the ramp | 913 mV | 782 mV | 602 mV |
| below its level 100 us after the ramp | 40.0 mV | 59.4 mV | 12.8 mV |
| within 1 mV of its level from | 198 us | 220 us | 153 us |
| within 0.3 mV of its level from | 230 us | 255 us | 178 us |
| EN at 0.3 ms: below its level at the band search (EN plus 1.8 us) | 0.017 mV | 0.119 mV | -0.055 mV |
| EN at 0.3 ms: below its level 25 us after EN | -0.002 mV | 0.054 mV | -0.012 mV |

The reference's divider and filter charge from the ramp whatever `bias_en` does, so the early enable only shows where `vdd_ring` stands at each time. The figures set the wait before EN in the datasheet and the register map (`doc/notes/ldo-powerup-wait.md`). No model or loop run was made with EN at 0.3 ms.

Two scratch copies of the deck in `build/work/powerup/variants/` (not in the tree), run the same day as benches of the same configuration (folders `build/work/powerup/load33k` and `build/work/powerup/ramp100u`), test the load and the ramp. With 3.3 kOhm in place of 1.8 kOhm at slow (0.32 mA, about the ring's 0.31 mA at band 0, fine 0), `vdd_ring` came within 1 mV and 0.3 mV of its level at 220 and 255 us, as with 1.8 kOhm, so the load does not set the wait. With every supply ramped over 100 us instead of 10 ns, it came within 0.3 mV 198 us after the ramp's end at typical and 223 us at slow, earlier than after the fast ramp. That copy's second transient still writes EN 0.3 ms after the ramp's start, so its deficits at EN are not the wait's and are not used.

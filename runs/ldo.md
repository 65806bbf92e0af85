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


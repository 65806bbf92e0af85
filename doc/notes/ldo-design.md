# Ring supply regulator

The ring used to run straight from `vdd_dco` and pushed 15.4 to 17.0 MHz per 10 mV of it, so a step of 1 to 2 mV threw the loop out of lock (`loop-supply-step.md`). `kr_ldo` now regulates the ring's own supply, `vdd_ring`, from `vdd_dco`. The ring, its band bank and the `vbp` branch of `kr_bias` sit on `vdd_ring`. The tap buffer's output stage stays on `vdd_dco` (`vtap`), so `ck` keeps its full swing into the prescalers.

| Port | Direction | Function |
|---|---|---|
| `en` | in | `bias_en`, so the sequencer's bias wait covers the regulator's start |
| `vbn` | in | the filtered NMOS bias of `kr_bias`, which sets the amplifier's currents; only gates load it |
| `vreg` | out | `vdd_ring` |
| `vdd_bias` | supply | the level's reference, through a divider that is on whenever `vdd_bias` is |
| `VDD` | supply | `vdd_dco`, 1.14 to 1.26 V |
| `VSS` | ground | |

## How it works

The pass device `XMP` is the output of a PMOS current mirror whose diode `XMPD` sits on `vdd_dco`. Its gate therefore follows `vdd_dco`, and a step there meets a current source, not a switch. The level comes from a divider of `vdd_bias` (`XRR1`, `XRR2`, 0.904 of it), filtered by 1 MOhm and 17.3 pF, with the divider's own 0.33 MOhm a corner near 6 kHz, well below the loop's integral zero near 0.12 MHz, so that the divider's noise reaches the ring only where the loop suppresses it. Matched NMOS followers take this reference and `vdd_ring` down by the same gate-source voltage to 0.70 to 0.78 V, where the five-transistor amplifier has room for its loads in strong inversion. The followers' offset puts `vdd_ring` about 12 mV above the reference, so the level is 0.915 of `vdd_bias`. Both divider resistors are `rhigh`, so the ratio does not move with process or temperature.

The amplifier's output is held low-ohmic by a PMOS diode (`XMOD`), and the loop's gain comes from the current ratios behind it (7, 4 and 4). The 400 pF output capacitor, eight NMOS capacitors of 1000 um by 4 um, makes the output pole dominant and takes the ring's cycle current.

The reference follower `XMFR` turns on at `en` and pulls about 15 fC from its gate. Its gate therefore sits on the divider tap while the regulator is disabled and for 0.55 to 0.75 us after `en`, and only then moves to the filter. During that pulse the filter is also cut off from its resistor, so the tap's dip does not reach it (`ldo-reference-kick.md`). A one-shot on `vdd_bias` times this, and the switches and their logic sit on `vdd_bias` too, so that nothing on the reference moves with `vdd_dco`.

There is no divider on `vdd_ring`. One with a capacitor across each resistor kept its noise out, but its capacitor mismatch settled with a time constant of 9 us after every enable (`ldo-feedback-divider-start.md`).

## Level

The level is nearly flat over the corners because it follows the supply and not `vbn`. The slow corner, where `vdd_bias` is lowest, gets the lowest level, which keeps the pass device in regulation at 1.14 V. At its 1.040 V the `dco` bench read band 0 at 1206 MHz, under the 1250 MHz the schematic must keep at slow, because the band plate ties had cost about 6 % since the 1320 MHz read at 1.046 V. The ring's starving devices were widened for it, and the bench now reads 1287 MHz (`dco-slow-top-band-regulated.md`, `runs/dco-regulated.md`). Fast gets the highest level, so 1 GHz falls near its unregulated bands again.

| Corner | `vdd_bias` | `vdd_ring` | Headroom | Level that followed `vbn` |
|---|---|---|---|---|
| typical | 1.20 V | 1.094 V | 106 mV | 0.953 V |
| slow | 1.14 V | 1.040 V | 100 mV | 1.046 V |
| fast | 1.26 V | 1.148 V | 112 mV | 0.879 V |

These come from the scratch AC deck with a 2.5 kOhm load (`runs/ldo.md`). The headroom is 8 to 9 % of the supply at every corner, so `vdd_dco` must not sit much below `vdd_bias`: at slow, with `vdd_bias` at 1.14 V, the rejection at 1 kHz falls from 37.5 dB at 1.14 V of `vdd_dco` to 32.4 dB at 1.12 V and 24.9 dB at 1.10 V.

The level follows `vdd_bias` by 0.91 V per V below the filter's corner. A step on `vdd_bias` therefore moves the ring through the reference, slowly (`ldo` bench, `bias_v_per_v` and `bias_corner_khz`: 0.906 V per V and 6.0 kHz at typical, 5.5 kHz at slow and 7.7 kHz at fast). At the ring's 1.6 MHz per mV a 10 mV step on `vdd_bias` moves it by about 15 MHz with a time constant of 26 us, and the datasheet states it. No model case steps `vdd_bias` yet, so whether lock holds through such a step has not been run.

## Results

From scratch AC, noise and transient decks of the schematic (the regulator with `kr_bias`, a 2.5 kOhm load and no ring, not in the tree; runs in `runs/ldo.md`), before the follower's gate switch of `ldo-reference-kick.md`. The switch leaves the rejection within 0.2 dB below 10 MHz and adds about 4 % to the output noise (the `kick.py` deck of `runs/ldo.md`, and the `ldo` bench below):

| Figure | typical | slow | fast |
|---|---|---|---|
| Rejection at 1 kHz | 42.0 dB | 37.5 dB | 50.2 dB |
| Rejection at 1 MHz | 40.0 dB | 36.4 dB | 45.2 dB |
| Rejection at 3 MHz | 39.7 dB | 35.9 dB | 44.8 dB |
| Least rejection, 1 kHz to 1 GHz | 27.7 dB at 40 MHz | 27.1 dB at 28 MHz | 27.8 dB at 56 MHz |
| Rejection at 1 kHz and 3 MHz, `vdd_dco` at 1.12 V | | 32.4 and 31.5 dB | |
| Rejection at 1 kHz and 3 MHz, `vdd_dco` at 1.10 V | | 24.9 and 24.6 dB | |
| Output noise, 1 MHz | 13.5 nV per root hertz | 19.5 | 10.1 |
| Output noise, 3 MHz | 11.5 nV per root hertz | 17.1 | 8.4 |
| Output noise, 10 kHz to 31.25 MHz | 67 uV | 90 uV | 50 uV |
| `vdd_ring` per volt of `vdd_bias` at 10 Hz and at 10 kHz | 0.907 and 0.47 V per V | 0.915 and 0.45 | 0.912 and 0.56 |
| After a 200 uA load step | 15 % overshoot, 2.7 mV lower | 5 % overshoot, 4.8 mV lower | 26 % overshoot, 1.8 mV lower |

The noise at 1 and 3 MHz is that of the amplifier and the followers, close to the first form's (14.7 / 20.9 / 11.6 nV per root hertz at 1 MHz). Below about 100 kHz the reference divider's noise adds, filtered by the reference's corner near 6 kHz, where the loop suppresses the ring's frequency noise.

The `ldo` bench runs the regulator with the running ring as its load, at band 0 and fine 0, where the ring draws the most, and with `vdd_bias` at the corner's supply. It judges the start against the operating point with the regulator on, where the reference filter is settled, so a tail slower than the run fails the start, and it prints what is left of one as `start_tail_mv`. With the gate switch (ed204c5, schematic, `runs/ldo.md`) it reads:

| Figure | typical | slow | fast |
|---|---|---|---|
| `vdd_ring` at the corner's supply | 1.093 V | 1.042 V | 1.146 V |
| Ring current | 0.44 mA | 0.29 mA | 0.64 mA |
| Start from a cold enable, `startup_ns` | 690 ns | 730 ns | 550 ns |
| `start_tail_mv` | +0.036 mV | -0.046 mV | +0.079 mV |
| Rejection at 1 MHz, 3 MHz, DC | 39.3, 39.0, 43.7 dB | 41.1, 39.7, 44.1 dB | 40.1, 40.0, 43.1 dB |
| Regulation lost at `vdd_dco` of | 1.114 V | 1.061 V | 1.166 V |
| Margin under the corner's supply | 86 mV | 79 mV | 94 mV |
| Output noise, 10 kHz to 31.25 MHz | 69.8 uV | 93.6 uV | 50.8 uV |
| `vdd_ring` per volt of `vdd_bias`, 3 dB corner | 0.906, 6.0 kHz | 0.919, 5.5 kHz | 0.907, 7.7 kHz |

The start is set by the end of the gate switch's pulse, where `vdd_ring` dips by up to 2.5 mV for about 10 ns. Before the switch the bench at typical (f990824) read 38.9 and 38.7 dB at 1 and 3 MHz, 43.0 dB at DC, regulation lost at 1.111 V, 66.8 uV of noise, and `vdd_ring` 1.51 mV under its operating point at 1 us, a start it now fails. At slow it read regulation lost at 1.059 V with 24.4 mV of headroom there, against 1.061 V and 25.0 mV now. The level it read there sat 1.3 mV low on the kick's tail, so the true level is 0.35 mV higher than before and the headroom is unchanged within the bench's 2.5 mV bins. Its other figures at slow and fast are in `runs/ldo.md`.

## Pushing through the regulator

`fit.pushing` steps `vdd_dco` of two rings each on its own regulator, with the regulator's reference on the corner's supply. The regulator takes about 25 ns to recover from the ring's start at 1 ns, so its windows start at 40 ns and the step comes at 60 ns. With the level that followed `vbn` the stepped ring overshot and settled back over tens of ns, 0.1 to 0.2 MHz above the held ring, so the model takes the larger of the stepped and the held figure. Both rings still drift from their start by about 100 ppm over the windows, as much as a regulated step moves them, so the stepped ring's change is taken against the held ring's change over the same windows. In the `model` run at fast (band 29, fine 58, schematic, `runs/ldo.md`) the held ring read 7.45 MHz per V and the stepped one 11.1 MHz per V, 0.07 and 0.11 MHz per 10 mV, against 15.4 MHz per 10 mV without the regulator and 0.23 and 0.37 MHz per 10 mV with the level that followed `vbn`.

## Noise

The regulator's output noise times the ring's pushing by its own supply is a budget source of its own (`ldo` in `krinor/noise.py`), and its deck holds the reference divider with the rest of the regulator. The ring decks of the budget put the ring on the regulated level, and the rings that give the bias sensitivity each have a regulator of their own, so a step on `vbn` reaches them through the regulator's currents too.

# Ring supply regulator

The ring used to run straight from `vdd_dco` and pushed 15.4 to 17.0 MHz per 10 mV of it, so a step of 1 to 2 mV threw the loop out of lock (`loop-supply-step.md`). `kr_ldo` now regulates the ring's own supply, `vdd_ring`, from `vdd_dco`. The ring, its band bank and the `vbp` branch of `kr_bias` sit on `vdd_ring`. The tap buffer's output stage stays on `vdd_dco` (`vtap`), so `ck` keeps its full swing into the prescalers.

| Port | Direction | Function |
|---|---|---|
| `en` | in | `bias_en`, so the sequencer's bias wait covers the regulator's start |
| `vbn` | in | reference, the filtered NMOS bias of `kr_bias`; only gates load it |
| `vreg` | out | `vdd_ring` |
| `VDD` | supply | `vdd_dco`, 1.14 to 1.26 V |
| `VSS` | ground | |

## How it works

The pass device `XMP` is the output of a PMOS current mirror whose diode `XMPD` sits on `vdd_dco`. Its gate therefore follows `vdd_dco`, and a step there meets a current source, not a switch. The error amplifier is a five-transistor stage with `vbn` on one input and `vdd_ring` straight on the other. Its `vbn` input is 1.5 times as wide, which puts `vdd_ring` about 4 % above `vbn` with no resistive divider and so no divider noise. A PMOS diode holds the amplifier's output low-ohmic, and the loop's gain comes from the current ratios behind it (10, 4 and 4). The 400 pF output capacitor, eight NMOS capacitors of 1000 um by 4 um, sets the dominant pole near 30 MHz and takes the ring's cycle current.

The level follows `vbn`, which an NMOS diode sets at a large overdrive, so it is highest at slow. We use that: slow needs the speed, and typical and fast can run lower.

| Corner | `vbn` | `vdd_ring` | Headroom at 1.14 V |
|---|---|---|---|
| typical | 0.904 V | 0.953 V | 187 mV |
| slow | 0.991 V | 1.046 V | 94 mV |
| fast | 0.833 V | 0.879 V | 261 mV |

The ring draws 0.3 to 0.9 mA from `vdd_ring`, less than first thought, and the regulator adds about 0.45 mA of its own. At slow the pass device runs near the edge of saturation, in weak inversion, and the amplifier's loads share the 0.15 V between `vbn` and the supply, so slow is where the margin is smallest.

## Results

From scratch AC and transient decks of the schematic (the regulator with `kr_bias`, the ring parked and a 2.5 kOhm load, not in the tree; runs in `runs/ldo.md`):

| Figure | typical | slow | fast |
|---|---|---|---|
| Rejection at 1 kHz | 37.9 dB | 33.2 dB | 42.0 dB |
| Rejection at 1 MHz | 35.0 dB | 36.1 dB | 37.6 dB |
| Rejection at 3 MHz | 34.7 dB | 35.8 dB | 37.1 dB |
| Least rejection, 1 kHz to 1 GHz | 31.8 dB at 32 MHz | 30.1 dB at 25 MHz | 31.1 dB at 50 MHz |
| Rejection at 1 kHz and 3 MHz, `vdd_dco` at 1.10 V | | 18.0 and 17.6 dB | |
| Output noise, 1 MHz | 14.7 nV per root hertz | 20.9 | 11.6 |
| Output noise, 3 MHz | 11.5 nV per root hertz | 16.8 | 8.9 |
| Output noise, 10 kHz to 31.25 MHz | 59 uV | 72 uV | 48 uV |
| After a 200 uA load step | settles in two half cycles | no overshoot | two half cycles |

The `ldo` bench runs the regulator with the running ring as its load, at band 0 and fine 0, where the ring draws the most. At typical (`runs/ldo.md`) it read 33.9 dB at 1 MHz, 33.9 dB at 3 MHz and 34.1 dB at DC over 1.16 to 1.26 V, and `vdd_ring` stayed within 5 mV of its line down to 1.039 V of input, 101 mV under 1.14 V. That run's start-up figure, 250 ns, was taken from a deck whose enable source carried a DC value, so the bias and the regulator started on and were off for only the first 20 ns. The deck now starts them cold and its start-up time has not been read yet.

## Pushing through the regulator

`fit.pushing` now steps `vdd_dco` of two rings each on its own regulator. The regulator takes about 25 ns to recover from the ring's start at 1 ns, in which the rings drifted by 3 MHz at fast, ten times the regulated step, so its windows start at 40 ns and the step comes at 60 ns. The stepped ring overshoots and settles back over tens of ns, and it settles 0.1 to 0.2 MHz above the held ring, so the model takes the larger of the stepped and the held figure. In a scratch run of the fit at fast (band 6, 1155 MHz, schematic) the held ring read 27.2 MHz per V and the stepped one 43.6 MHz per V, 0.27 and 0.44 MHz per 10 mV against 15.4 MHz per 10 mV without the regulator.

## Noise

The regulator's output noise times the ring's pushing by its own supply is a budget source of its own (`ldo` in `krinor/noise.py`). The ring decks of the budget put the ring on the regulated level, and the rings that give the bias sensitivity each have a regulator of their own, so a step on `vbn` reaches them through the regulator's reference too. The noise is of the order of the bias term, and `ldo-noise-headroom.md` says why it is not lower yet.

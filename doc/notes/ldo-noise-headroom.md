# Regulator: output noise, and a quieter amplifier that lost the slow corner

## Seen

The regulator's output noise with a 2.5 kOhm load and an ideal `vbn` reads 14 nV per root hertz at 1 MHz and 11 at 3 MHz at typical, 21 and 17 at slow, 11 and 9 at fast (scratch noise deck, schematic, not in the tree). The ring pushes about 2 MHz per mV of its own supply, so this is a jitter term of a few ps, as large as the bias term. The largest contributions come from the amplifier's PMOS loads, which run in weak inversion and so have as much transconductance as the input pair.

A try with twice the amplifier current, the input pair at 1 um length and loads twice as wide cut the noise at typical to 7.4 nV per root hertz at 3 MHz, but at slow `vdd_ring` rose to 1.073 V and the feedback input fell into triode, and the rejection dropped to 14 dB. With the `vbn` input narrowed to bring the level back, slow still read 14 dB.

## Cause

At slow `vbn` sits 0.15 V under the supply, so the input pair, its tail and its loads share that headroom. Longer input devices need more saturation voltage, and more current needs more gate drive in the loads. Degenerating the loads, which would lower their noise, needs headroom too.

## Status

The regulator keeps the first amplifier, and its noise stands as a budget source of its own (`ldo` in `krinor/noise.py`). Lowering it needs an input common mode below `vbn`, for example matched NMOS followers on both inputs into a PMOS pair, which frees the loads to run in strong inversion. That is not built.

Since the level comes from `vdd_bias`, matched NMOS followers put the pair's common mode at 0.70 to 0.78 V and its loads run in strong inversion (`ldo-design.md`). The noise at 1 and 3 MHz stayed near the first amplifier's, 13.5 / 19.5 / 10.1 nV per root hertz at 1 MHz (typical / slow / fast, scratch noise deck with `kr_bias`, `runs/ldo.md`), because the followers add their own noise to the pair's. In the `model` run at fast the regulator's budget term read 2.96 ps at N = 12.

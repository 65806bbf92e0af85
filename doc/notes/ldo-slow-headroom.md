# Regulator at slow: in regulation at 1.14 V by too little

## Seen

With `vdd_ring` 6 % above `vbn`, 1.060 V at slow, the `dco` bench at slow (`runs/ldo.md`) read the pushing of `vdd_dco` through the regulator as -3.1 MHz per 10 mV, where the AC deck had promised 32 dB at 1.14 V. The bench steps `vdd_dco` 10 mV up and down from 1.14 V, and the scratch AC deck read 26 dB at 1.12 V and 11 dB at 1.10 V.

## Cause

Near the bottom of its input the amplifier runs out of headroom before the pass device does. `vbn` sits only 0.15 V under the supply at slow, the feedback input's drain follows the supply down, and the input leaves saturation, so the amplifier's offset moves and `vdd_ring` rises as `vdd_dco` falls. At 1.13 V the bench's lower step was already in that region, which turned the sign of the pushing.

## Fix

The `vbn` input is now 1.5 times as wide as the feedback input instead of twice, which puts `vdd_ring` at 1.046 V at slow (0.953 V at typical, 0.879 V at fast). At slow the scratch AC deck reads 33 dB at 1.14 V, 35 dB at 1.13 V, 38 dB at 3 MHz with 1.12 V, and 18 dB at 1.10 V. The ring keeps its top band above 1250 MHz at slow, which the `dco` bench checks.

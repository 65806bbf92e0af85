# Regulated ring at fast: the fine step doubles and the gain trim fails

## Seen

The first `model` run at fast with the ring on `kr_ldo` (`runs/ldo.md`) never locked. The DCO fit put 1 GHz in band 10 at fine 73, with a fine step of 0.79 MHz near 1 GHz (0.81 MHz in the ring model), where the unregulated ring had band 36 and 0.353 MHz. At N = 12 the sequencer left the band search at 12.6 us, tried the gain trim three times and went to FAIL at 17.9 us. No lock, bandwidth, flag-drop, holdover, jitter or supply-step figure could be read.

## Cause

The regulator held the ring at 6 % above `vbn` in that run, and `vbn` is lowest at fast, so the ring ran at 0.889 V there instead of 1.26 V (0.879 V since the level moved to 4 %, `ldo-slow-headroom.md`). At that level 1 GHz needs little band capacitance, and the fine DAC's fixed capacitors are a larger share of the stage's load, so one fine code moves the ring by more than twice as much. The trim accepts 50 % to 175 % of the design gain (`rtl/kr_trim.sv`), and the unregulated ring already reached about 140 % at fast.

## Fix

The regulator's level now comes from a divider of `vdd_bias` and no longer follows `vbn` (`ldo-design.md`). It reads 1.094 / 1.040 / 1.148 V at typical / slow / fast in the scratch AC deck, so fast runs at the highest level instead of the lowest. In the `model` run at fast (`runs/ldo.md`) the DCO fit put 1 GHz in band 29 at fine 58 with a fine step of 0.428 MHz (0.427 MHz in the ring model), the gain trim passed at N = 12 and 16, and the loop locked in 15.84 us at N = 12 and 17.71 us at N = 16.

# Noise budget: the regulated rings read before their supply had settled

## Seen

The `model` bench at slow (`signoff sim signoff/krinor.toml model --corner slow --samples 0 -j 1`, schematic, 2026-12-25, at the merge of the ring's regulator) stopped its noise budget with "the kick runs gave 142 edges for 48 kicks", so `jitter_ps` was not measured. The rings of the sensitivity deck, each on its own `kr_ldo`, ran at 1136 MHz from 5 to 14 ns, where the deck read them, while the same ring on a fixed supply at the regulator's level ran at 1020 MHz. The kick deck was timed from the faster figure and ended before its last kicks.

## Cause

In that deck the regulators start from an operating point with their rings parked, so they have no load, and the solver (after gmin stepping failed) left `vdd_ring` at 1.118 V against a level of 1.044 V. Once started, each ring draws the 400 pF output capacitor down by about 0.8 mV a nanosecond and reaches its level only after about 90 ns. A scratch copy of ring 0 alone (`build/work/sens/`, not in the tree) read 1133 MHz at 0 to 10 ns and 1004 MHz from 90 ns on. The sensitivity figures of the bias and of the regulator's tail were taken from the same unsettled rings.

In the loop the regulator and the ring are enabled together by `bias_en` and `dco_en`, so the unloaded state does not arise there.

## Fix

The sensitivity deck starts each regulated ring's supply at the regulator's level from the bias deck (`.ic`), runs to 50 ns and reads the rings from 30 ns. In the scratch copy the ring then read 1019 MHz at 0 to 5 ns and 1003 to 1004 MHz from 20 ns on. The reading now checks that the two halves of its span agree within 0.1 %, and a ring still settling stops the budget (`tests/test_noise.py`).

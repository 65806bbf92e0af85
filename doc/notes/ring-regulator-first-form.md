# Ring supply regulator, first form: not in the loop yet

## Seen

A first regulator for the ring's supply (a PMOS pass device driven as the output of a mirror whose diode
sits on `vdd_dco`, an NMOS-input amplifier comparing `vdd_ring` straight with `vbn`, 400 pF of MOS
capacitance on the output) rejected `vdd_dco` by 33 to 38 dB at typical and fast, from DC to 3 MHz, in
scratch AC decks of the schematic, and cut the ring's pushing from 15.4 to 17.0 MHz per 10 mV to 0.2 to
0.4 MHz per 10 mV in the pushing fit at fast. In the loop it failed three ways (schematic runs of
2026-12-25, each on its own copy of the tree):

- At fast the ring ran at 0.88 V, 1 GHz moved from band 36 to band 10, the fine step near 1 GHz doubled
  from 0.353 to 0.79 MHz, and the gain trim, which accepts 50 % to 175 % of the design gain, failed three
  times and sent the sequencer to FAIL (`model` bench at fast, no lock).
- At slow the `model` bench locked in 17.45 and 18.99 us with every loop row met but `jitter_ps` at
  17.02 ps against 15: the regulator's own noise made 8.1 ps and the bias term grew from 2.2 to 9.6 ps,
  because `vbn`'s noise reached the ring through the regulator's reference at the ring's full pushing of
  about 2 MHz per mV.
- At slow its own bench read 27.1 and 27.0 dB at 1 and 3 MHz, under the 28 dB aimed for, with 79 mV of
  headroom left at 1.14 V.

## Cause

The level followed `vbn`, an NMOS diode voltage that is highest at slow and lowest at fast, so the ring's
supply spread from 0.88 to 1.05 V over the corners. The amplifier's input sat at `vbn`, only 0.15 V under
the supply at slow, which left its loads in weak inversion (noisy) and its input pair short of headroom.

## Fix

Not made yet. The next form takes a reference that is nearly the same at every corner (a divider of the
bias supply in the same resistor type as a feedback divider of `vdd_ring`, filtered well below the loop's
integral zero), compares the two at a common mode the amplifier has room for, so that its loads can run in
strong inversion, and keeps `vbn`'s noise away from the ring's supply. Until then the ring runs straight
from `vdd_dco`, its `vbp` branch follows that supply, and a 2 mV step on `vdd_dco` still loses lock
(`supply_step_held_mv`, `loop-supply-step.md`).

The regulated supply also serves the band switches' rating (`dco-band-switch-stress.md`). With the first
form in place and the band and fine code buffers moved onto `vdd_ring`, so that no switch or fine gate
rises above the ring's own supply, the `dco` bench at fast read `switch_stress_v` 0.933 V (1.024 V with
code changes) against 1.327 V on `vdd_dco` today (schematic, 2026-12-25, 0.88 V ring supply; the second
form's 1.15 V at fast will read higher). Both changes go into the loop together. On the second form the
bench read 1.154, 1.107 and 1.208 V at typical, slow and fast (1.251, 1.182 and 1.305 V with code changes,
f990824, `runs/dco-regulated.md`).

# Model and transistor run part at slow

## Seen

At slow the transistor run (`build/signoff/loop-slow`, schematic, 2026-12-23 00:36) and the model started from its state part by up to 42 % of the starting phase error, against 20 % allowed. At typical the same comparison reads 7.4 %. Divider edge offsets per reference cycle, in picoseconds:

| Run | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 253 | 244 | 198 | 151 | 110 | 39 | -17 | -67 | -94 | -116 |
| model | 253 | 253 | 217 | 181 | 152 | 102 | 58 | 29 | 7 | -15 |

The transistor ring's edge moves 9 ps earlier in the first cycle, before any correction, and it pulls in about 10 ps a cycle faster than the model throughout. The model's ring is scaled to the probe's frequency at the loaded codes and its TDC offset taken from the run (-45 ps against the fit's +3 ps).

## Cause

Not found. The first cycle points at a ring that runs faster in the run than in the probe that measured it, by about 0.5 MHz, which the model does not see. A fine step in the loop that differs from the fit's 0.44 MHz, or the TDC's hysteresis (about 37 ps at slow, `tdc-hysteresis.md`), which the model's memoryless TDC leaves out, could add to it.

## Fix

Open. The next step is to read the ring's period cycle by cycle from the run's ck edges and set it against the model's for the same fine codes.

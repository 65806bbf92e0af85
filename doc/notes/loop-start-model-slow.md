# Model and transistor run part at slow

## Seen

At slow the transistor run (`build/signoff/loop-slow`, schematic, 2026-12-23 00:36) and the model started from its state part by up to 42 % of the starting phase error, against 20 % allowed. At typical the same comparison reads 7.4 %. Divider edge offsets per reference cycle, in picoseconds:

| Run | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 253 | 244 | 198 | 151 | 110 | 39 | -17 | -67 | -94 | -116 |
| model | 253 | 253 | 217 | 181 | 152 | 102 | 58 | 29 | 7 | -15 |

The transistor ring's edge moves 9 ps earlier in the first cycle, before any correction, and it pulls in about 10 ps a cycle faster than the model throughout. The model's ring is scaled to the probe's frequency at the loaded codes and its TDC offset taken from the run (-45 ps against the fit's +3 ps).

## Cause

The transistor run started on a ring that had not settled. Its init run took the snapshot 19 ns after the ring's enable, while the ring was still coming up to speed behind the band plates' pull-ups, so the probe that scaled the model read the ring about 1.3 MHz slow. The init run also held the bias at its operating point while the ring started, and a bias started that way drifts for microseconds behind its filter, which is what remained at typical and fast once the first cause was mended. Both are described in `loop-start-ring-rise.md`.

## Fix

The init run now enables the bias and the ring together, as the sequencer does, and takes its snapshot at 300 ns, and the model's ring is scaled to the run's own frequency at the loaded codes (`loop-start-ring-rise.md`). The figures after each step are in `runs/loop-cpu.md`.

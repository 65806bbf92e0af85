# DCO fit: the near runs read the ring before its regulator had recovered

## Seen

The `loop` bench at typical (`signoff sim signoff/krinor.toml loop --corner typical --samples 0 -j 1`, schematic, 2026-12-25, at 48efff2, a run outside CI) met every row, but `loop_model_agreement` read 19.77 % against its limit of 20 % (12.4 % in the clean-clone CI of dced7b2). The model, run on its own fits from the run's start, fell behind the transistors' divider edges by about 3 ps a cycle, while the refitted comparison, which takes the ring's frequency from the run, read 3.5 %.

## Cause

The DCO fit's near runs set the model's ring near 1 GHz. They ran 30 ns from the ring's start and were read from the 12th edge. On `kr_ldo` the ring's start draws `vdd_ring` down and the regulator takes tens of ns to come back, so those edges were still moving. The same decks run to 120 ns (fine 32 of the 1 GHz band) read:

| Corner | Read as the fit read it | Settled, 80 to 120 ns | 50 to 80 ns |
|---|---|---|---|
| typical | 1009.495 MHz (-475 ppm) | 1009.974 MHz | 1009.98 MHz |
| slow | 1027.466 MHz (-981 ppm) | 1028.475 MHz | 1028.54 MHz (+62 ppm) |
| fast | 1022.832 MHz (+137 ppm) | 1022.692 MHz | 1022.688 MHz |

At slow the ring settles only about 60 ns after its start. The decks were copies of the near runs of the `loop` and `model` run folders above, run outside the tree.

## Fix

The near runs last 80 ns and are read from 50 ns (`fit.NEAR_STOP`, `fit.NEAR_FROM`, `tests/test_fit.py`). The DCO fit at typical with this change, and `model.compare` on the transistor run's state of the loop run above, read 17.66 % against 19.77 %. What is left is a ring about 200 ppm apart between the fit and the run; its cause has not been found. The band table's runs are short in the same way, but the fit scales the table onto the near runs at the chosen band.

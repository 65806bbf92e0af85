# Block fits: operating point with the extracted NOR counter

## Seen

The clean-clone `.ci/run` of commit 36d656e (2026-12-23, started 15:53) failed. The DCO fit deck `fit_dco_near96.cir` at typical, in both the `settle` and the `model` benches, and the divider fit `fit_divider.cir` at fast in `model` stopped before their first time point: "Timestep too small; initial timepoint: trouble with node xb0_band5.net1", after gmin stepping had found a singular matrix at `xcnt0.xrunq.clkneg` and in other nodes of `kr_counters`. Every `model`, `settle`, `lock_time`, `bandwidth`, `peaking`, `jitter`, `flag_drop` and `holdover` row at those corners gave no value. The same decks had passed in every earlier CI run, when `kr_presc_nor` was its schematic. The `loop` bench, whose init and probe decks hold the same blocks, passed at every corner in the same run.

## Cause

The fit decks, written by `krinor/fit.py`, had no shunt on their nodes, whereas every block bench sets `.option rshunt=1e12` (review row U6). With the extracted NOR counter in the deck, the operating-point search took a different path, and in `kr_counters` it met nodes that at DC hang between off devices, so both gmin stepping methods failed. The counter's extracted netlist itself has no net that only capacitors reach. Which change of path set it off was not traced.

## Fix

The ring and TDC fit decks set `rshunt=1e12` with `klu`, as the block benches do. The failing deck of that CI run (`settle/typical/fit_dco_near96.cir`), run again by hand with only that option added, found its operating point by source stepping and ran to its end; without it, it failed as in CI (2026-12-23, in a scratch folder). In the clean-clone `.ci/run` of commit 151aec1 (2026-12-23, started 23:14), which has the fix, every DCO and divider fit of the `settle` and `model` benches found its operating point at every corner, and all their rows were met.

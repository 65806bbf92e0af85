# glitch bench: run time

## Seen

Since the prescalers and counters load `ck` (`outmux-glitch-checks.md`), the bench took about 16 CPU minutes a corner in the clean-clone CI of 151aec1, and 19.5 at typical on the loaded machine of 2026-12-24 (`build/work/glitch-ref-typical`, commit 38880dc). About 5.6 minutes of wall time went to the six runs of the band search, each with its own operating point, and the rest to the 440 ns main run with a 20 ps step.

## Cause

Every transistor is evaluated at every time point, and the step limit of 20 ps sets nearly every point of the main run (23482 points in 440 ns). Each operating point first tries dynamic and true gmin stepping, which both fail on this netlist, before source stepping finds it. The two losses of the reference lasted four reference cycles each, with the ring running throughout.

## Fix

- `.option klu gminsteps=0`. KLU gives the same solution in fewer CPU seconds, and the operating point goes straight to source stepping. The band search picked band 18 at 1008.95 MHz, exactly as before.
- `.save` lists only what the post script and the band search read.
- Each loss of the reference now lasts two cycles (157 to 189 ns with the ring selected, 237 to 269 ns on bypass). The multiplexer's reference-side synchronisers are two stages on the falling edge of `ref`, so a loss of two cycles already skips every edge they could see. The later events move by two and four reference periods, so each keeps its phase to the reference: `sel_ring` falls at 200 ns and rises again at 280 ns, and the `rst_n` pulse runs from 320 to 336 ns with `sel_ring` low at 321 ns and the ring stopped at 324 ns. The main run ends at 376 ns.

The 20 ps step was kept. The spine pulse widths are read to a few picoseconds against a 40 % limit, and no coarser step was tried on this deck.

## Result

| Figure | Before | After |
|---|---|---|
| min_pulse_pct | 44.99 | 44.99 |
| duty_pct_min | 47.15 | 47.14 |
| duty_pct_max | 47.44 | 47.44 |
| switch_ns | 21.64 | 21.84 |
| power_mw | 1.485 | 1.487 |

Both columns are from the schematic at typical, with no clock fault in either run. The narrowest pulse is still the ring pulse at the band jump near 140 ns. The first bypass-to-ring switch took 21.64 ns in both runs. The second took 21.30 ns before and 21.84 ns after, because the ring meets the later `sel_ring` edge at a different phase, and `switch_ns` is the longer of the two. The bench took 12.2 CPU minutes instead of 19.5, so the 6 minutes aimed at are not reached. The band search still costs six operating points and six 14 ns runs.

At slow the new deck picked band 7 at 1018.55 MHz, as the old one did, and gave `min_pulse_pct` 47.06, `duty_pct_min` 48.63, `duty_pct_max` 48.90, `switch_ns` 22.39 and `power_mw` 1.359 in 10.7 CPU minutes (schematic, commit 02bc814). The old deck was not run at slow with the present blocks, and the new one was not run at fast.

## Runs

Each run was alone on one thread beside the other clones' simulations. CPU is user plus system time of the whole command.

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml glitch --corner typical -j 1` (38880dc) | `build/work/glitch-ref-typical` | typical | 1172 s | as "Before" above |
| the same, new deck | `build/work/glitch-new-typical` | typical | 734 s | as "After" above |
| the same | `build/work/glitch-new-slow` | slow | 639 s | 47.06, 48.63, 48.90, 22.39, 1.359 |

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

## Band search by interpolation, and a shorter tail

In the clean-clone CI of e2c7e1b the bench still took 11.0 to 12.7 CPU minutes a corner. The band search ran six short runs, each with its own operating point, and the main run went on for 40 ns after the last reset was released.

The ring period is close to linear in the band code (0.57 ns at band 0 to 2.39 ns at band 63 at typical, in the `dco` table of the same CI). The search therefore no longer halves its bracket but interpolates the next code. After the first run at band 31 it assumes a slope of 5 % of the band 0 period a code, and from then on it takes the line through its last two runs. Each code is rounded and kept strictly inside the bracket. On a monotonic curve any such search ends with the same bracket, and so with the same two measured frequencies and the same pick, as the bisection. On the three corners' tables, scaled from 0.4 to 2.6 times, it took two to four runs and always agreed with the bisection. From the sixth run on it halves the bracket again, so a curve far from a line cannot turn it into a walk. At typical it ran bands 31, 15 and 14, and at fast 31, 32 and 33.

The main run now ends at 360 ns instead of 376 ns. After the release at 336 ns the reference reaches the spine at 339 ns and again at 355 ns, which is all that the check after a reset reads, so the cycle from 371 ns added nothing. Every other event keeps its time, and the waveform up to 360 ns is the same as before.

The other stretches stay. From 72 to 100 ns the ring is steady at the first band, which gives the 28 cycles of `power_mw` and duty cycles of that band. The 10 ns between the settling windows of the two band changes hold the only steady cycles at the next band, which set `duty_pct_min` at typical and slow. From 150 to 200 ns the ring is steady at the last band, which sets `duty_pct_max` at every corner (181 ns at typical, 186 ns at fast). The 48 ns switch window and the 10 ns settling window of the post script fix where each of these can start.

### Result

All columns are from the schematic. Before is the CI of e2c7e1b (`build/signoff/krinor/spec/glitch/CORNER` of that clone), after is `build/work/glitch-short-CORNER`.

| Figure | typical, before | typical, after | fast, before | fast, after |
|---|---|---|---|---|
| band (ring near) | 15 (1000.23 MHz) | 15 (1000.23 MHz) | 33 (992.774 MHz) | 33 (992.774 MHz) |
| min_pulse_pct | 47.03 | 47.03 | 45.51 | 45.51 |
| duty_pct_min | 50.15 | 50.15 | 49.07 | 49.07 |
| duty_pct_max | 50.56 | 50.56 | 49.39 | 49.39 |
| switch_ns | 22.19 | 22.19 | 21.78 | 21.78 |
| power_mw | 1.462 | 1.462 | 1.609 | 1.609 |

Every figure agrees to the last printed digit, as it must, since the pick and every event up to 360 ns are unchanged.

### Runs

The runs at typical were made on the same machine within an hour, each on one thread beside four to six other simulations, so both sit above what the CI machine gives. The old deck ran from a scratch configuration (`build/work/oldcfg`) that differs from `signoff/krinor.toml` only in the deck path. CPU is user plus system time of the whole command.

| Command | Run folder | Deck | CPU |
|---|---|---|---|
| `signoff sim build/work/oldcfg/krinor.toml glitch --corner typical --samples 0 -j 1` | `build/work/glitch-old-typical` | before (e2c7e1b) | 1066 s |
| `signoff sim signoff/krinor.toml glitch --corner typical --samples 0 -j 1` | `build/work/glitch-short-typical` | after | 918 s |
| `signoff sim signoff/krinor.toml glitch --corner fast --samples 0 -j 1` | `build/work/glitch-short-fast` | after | 1041 s |

The bench takes about 14 % less CPU at typical. A separate run of the deck's circuit with only an operating point and one 14 ns search run (`build/work/exp-op/run`, same machine) took 6 s for the operating point and 45 s for the search run with its own, so the three search runs saved are about 150 s of the 1066 s and the 16 ns of tail about 30 s more. The rest is the main run, which now takes about four fifths of the bench, and its time is set by the 20 ps step and by events whose spacing the figures need, as above. In the CI of e2c7e1b the bench took 11.6, 11.0 and 12.7 CPU minutes at typical, slow and fast, and should take about 10, 9.5 and 11 minutes there. Slow was not run with the new deck. On the slow corner's `dco` table the search needs four runs instead of six.

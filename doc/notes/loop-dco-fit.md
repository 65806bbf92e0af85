# DCO fit with the loop's loads, and the twelve-code miss

## Seen

The first whole transistor loop at typical took band 18, fine 59 from its own DCO preset runs (each ring with 20 fF on `ck`, 40 ps largest step, timed 20 to 45 ns after enable), but it locked at fine 70 to 71. The phase probe saw 1002.9 MHz at fine 59. Twelve codes are about 4.6 MHz, or 74 ps of phase a reference cycle.

## Cause

We took the ring apart in three pieces at typical, band 18, fine 64, with short runs outside the benches (schematic, 2026-12-22 18:11 to 18:40, kr_bias as it stood before its output filter was added).

| Effect | Run | Ring frequency | Share of the miss |
|---|---|---|---|
| Largest time step 40, 20, 10 ps | ring with its loop loads, bias settled | 998.06, 1001.74, 1002.68 MHz | about 12 codes |
| Loop loads against 20 fF | both at 40 ps, about 27 ns after enable | 998.03 MHz loaded, fine 59 then reads 999.96 MHz against the preset's 1000 | under 0.2 code |
| Settling after enable | ring with its loads, 1.3 us at 40 ps | rises 0.6 MHz over 1.2 us | about 1.5 codes |

Almost all of the miss is numerical. The preset ran each ring alone, where the 40 ps limit sets the time step, and there a ring runs 0.46 % slow. In the whole loop the TDC, the counters and the reference add so many time points that the ring runs nearly as it does at 10 ps. The load hardly matters because `ck` is the tap buffer's output, and the prescalers, counters and multiplexer sit behind it. The drift is the ring's own and is the same with the bias enabled 128 ns earlier or settled at the operating point.

## Fix

`krinor/fit.py` now takes the DCO fit in four short runs, all through the corner's header and netlist:

- a band table (bands 0, 21, 42 and 63 at fine 0 and 127) on the ring alone at 40 ps, read from edge 5 on, in windows long enough for at least eight edges at the slowest band at slow (20 ns and 40 ns runs);
- the two codes near 1 GHz (fine 32 and 96 on the band that holds 1 GHz nearest mid-scale) with the loop's loads (both prescalers, `kr_counters`, `kr_outmux` and kr_pll's wire estimates) at a 10 ps step, read from edge 13 on; the table is scaled onto them (`table_scale`);
- the ring's drift from its enable with the bias settled, 1 us on the ring alone at 40 ps, fitted as an exponential approach;
- the ring enabled together with the bias, 1.5 us, which gives the bias settling time.

The transistor run does not rely on the fit's absolute frequency either. It measures the ring in its own deck, first in the init run and again in the phase probe, and moves the fine code before the run.

| Corner | Fine step near 1 GHz, loop loads, 10 ps | dco bench | Band, fine for 1 GHz | Drift with the bias settled | Bias settling from enable |
|---|---|---|---|---|---|
| typical | 0.385 MHz | 0.385 MHz | 18, 74 | -538 ppm, 1.23 us | 3.3 us (extrapolated from 1.5 us; 12 % slow at 1 us) |
| slow | 0.441 MHz | 0.437 MHz | 7, 97 | +1210 ppm, 0.30 us | not taken |
| fast | 0.335 MHz | 0.323 MHz | 35, 91 | not taken with the present bias | not taken |

The typical and slow rows come from the fits of the `settle` runs of 2026-12-22 20:01 (`build/signoff/settle-CORNER/spec/settle/CORNER/fits.json`), the typical bias settling from `python3 -m krinor.fit dco` at 19:21 (`build/work/loop/fit/typical`), all schematic with the filtered kr_bias. The fast row is from the same command at 19:04 with the earlier kr_bias, whose DC levels the filter does not change. A drift in ppm is the rise from the first edges to the settled value, so a negative figure is a ring that starts fast. The bias settling is far beyond the 1 us of the architecture since the 200 kOhm and 2 pF filter was added to kr_bias; band search must wait about 3.5 us at typical.

## Shorter runs

The DCO fit ran in every `model`, `settle` and faulted `model` run and took 7.1 CPU minutes of the model bench's 15.6
at typical in the clean-clone CI of bcdb20a. We timed its six decks of that CI run one after the other, with
GNU `time` on ngspice (copied to `build/work/dco-base`, typical, schematic with the extracted NOR counter,
2026-12-24): band table 21.5 and 30.4 s, near decks 98.4 and 96.3 s, drift 89.9 s and bias 153.6 s, 490 s in all on
a busy machine. Each change was then run on its own at typical, with the same header and netlist:

| Change | Run folder | CPU | Effect on the figures |
|---|---|---|---|
| Near decks without the ck loads | `build/work/dco-exp` | 7.7 and 11.2 s | 1024.666 against 1024.661 MHz at fine 32, 5 ppm or 0.01 code |
| Drift deck at an 80 ps step | `build/work/dco-exp` | 82.9 s | windows scattered by about 1200 ppm, the fit gave -5920 ppm and 21 us; not used |
| Band table as eight decks of one ring | `build/work/dco-exp2` | 29.6 s for all eight | -754 ppm at band 0 fine 127, -231 to -193 ppm at band 21, within 76 ppm at bands 42 and 63 |
| Drift deck with the codes from sources | `build/work/dco-exp2` | 66.4 s | -825 ppm and 0.606 us against -757 ppm and 0.580 us |
| As above with reltol 3e-3 | `build/work/dco-exp3` | 61.2 s | -634 ppm and 0.875 us, windows scattered; not used |
| Drift track cut at 0.8 us (from the 1 us run) | `build/work/dco-base` | | -716 ppm and 0.509 us |
| Bias track cut at 0.7 or 0.6 us, extrapolated from 0.3 us | `build/work/dco-base` | | settling 1.018 or 0.989 us against 1.005 us |

The step sets no limit on these runs, because the ring's own edges hold the step well below 40 ps. Device count
and simulated time do. Four rings in one deck share every ring's edges, and the ck loads add two prescalers, the
counters and the multiplexer, which is why those two changes gain the most.

The first committed form (8e86231) ran the drift deck to 0.8 us and the bias deck to 0.7 us. At slow its drift fit
went to -1268 ppm with a time constant of 2.97 us, against -535 ppm and 0.91 us in CI, because at slow the track
falls almost in a straight line over the first microsecond and a shorter run leaves the time constant free. The
drift deck is back at 1 us, and the bias deck, whose figure the model does not use, is cut to 0.6 us instead. The
hi, lo and reset buffers, which only the loaded decks use, are left out of the others.

The committed form (166498d) runs eight one-ring table decks (20 ns for bands 0 and 21, 40 ns for 42 and 63), the
two near decks at 10 ps without the ck loads, the drift deck to 1 us and the bias deck to 0.6 us, these two with the
codes from sources. The bias settling is extrapolated from the windows after 0.3 us where the run ends first. Each
corner ran `krinor.fit.dco` with one ngspice at a time on the header and netlist of the CI run of bcdb20a
(`build/work/fitb-CORNER/dco`, 2026-12-24, schematic with the extracted NOR counter). The CI columns are that run's
`model` bench.

| Corner | CPU, CI / now | Band, fine for 1 GHz | Fine step near 1 GHz | Drift, CI / now | Bias settling, CI / now |
|---|---|---|---|---|---|
| typical | 7.1 / 2.36 min | 18, 91 / 18, 91 | 0.41878 / 0.41881 MHz | -757 ppm, 0.580 us / -827 ppm, 0.651 us | 1.005 / 0.976 us |
| slow | 7.1 / 2.13 min | 7, 108 / 7, 108 | 0.47752 / 0.47771 MHz | -535 ppm, 0.910 us / -544 ppm, 1.008 us | 0.283 / 0.283 us |
| fast | 7.2 / 2.11 min | 36, 61 / 36, 61 | 0.35113 / 0.35109 MHz | -1695 ppm, 0.505 us / -1701 ppm, 0.404 us | 1.066 / 1.012 us |

The model bench at typical ran on the first committed form (8e86231), which differs from the present one only in the
drift and bias runs (`signoff sim signoff/krinor.toml model --corner typical -j 1 --out build/work/model-typ`). Its
DCO fit took 2.4 CPU minutes and the bench 11.2, against 7.1 and 15.6 in the CI of bcdb20a.

| Row | CI of bcdb20a | 8e86231 |
|---|---|---|
| lock_us | 15.58 | 16.09 |
| bandwidth_mhz (worst) | 1.565 | 1.643 |
| peaking_db | 0.567 | 0.615 |
| flag_drop_periods | 2.167 | 2.167 |
| holdover_pct | 0.0286 | 0.0167 |
| jitter_ps | 13.15 | 13.33 |

These moves come from the drift fit, not from the table. The model run on the CI fits gives the CI figures exactly,
and with only the drift of 8e86231 put in, lock at N 12 goes from 14.81 to 15.84 us, bandwidth at N 13 from 1.565
to 1.595 MHz and holdover from 0.0286 to 0.0015 % (`build/work/attr.py`, `build/work/attr`). The model's figures move by
this much for a small change of the drift alone. Which step of the sequence carries it was not traced. All stay well
inside their limits. On 166498d the same command (`--out build/work/model-typ-c`) gave lock 16.09 us,
bandwidth 1.645 MHz, peaking 0.599 dB, flag drop 2.167 periods, holdover 0.0167 % and jitter 13.23 ps. Its DCO fit
took 2.49 CPU minutes there, against 2.36 alone a little earlier, its divider fit 1.1 against 0.8, and the bench
12.2 minutes. The machine carried five to seven other simulations through both runs.

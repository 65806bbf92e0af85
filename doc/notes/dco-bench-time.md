# dco bench run time

The first cut took the bench from 17.5 to about 7 CPU minutes a run. The second cut, below, took it to about three quarters of that.

## Seen

Each run of the `dco` bench took about 17.5 CPU minutes on an idle machine, and there are nine a CI run (three corners and six mismatch samples), half the CPU time of all the block benches. Under a full machine the runs reached their 30-minute limit. The bench restarted the ring from its parked state for each of the 128 codes and timed rises 5 to 13 of `ck`, so most of its time went into 128 operating points and 128 warm-ups.

## Fix

The band table is now swept in eight runs of eight bands each. In a run the three low band bits count through the group from step sources (one band a slot), and every fine bit rises after the first pass, so one run gives both ends of eight bands. A slot drops its first 0.7 period and times three whole periods from the next crossing of `ck`. Each run starts from the parked ring with fifteen periods of warm-up, because the ring reads up to 1.2 % fast in its first ten periods after release (band 0, typical). The time step of a group is its fastest period over 50 and its slot is 4.3 times its slowest period, both taken from the group before, since each group is slower. The two slots after the fine step are dropped while the fine lines settle (about five periods). The operating point of the mid-scale runs for power and supply pushing is unchanged. The sparse solver is KLU, which took 16 % less time than the default on a test run. A slot whose code cannot be timed inside it is written as `slot_missed`, which the post script refuses. Its check allows the first crossing to lie one time step before the slot's start, because `meas` with `td` interpolates a crossing in the step that holds `td` (this made two false misses at the slow-and-cold crossing).

A run now takes 7.2 CPU minutes at typical, 6.5 at slow and 7.1 at fast, on a machine with a load average of about 8 at the time (`runs/crossings-dco.md`).

## What moved

Every figure is still printed. The band codes at 750 MHz and 1.0 GHz, the fine step and the power are unchanged at typical and slow. Two figures moved by more than their last digit.

- `f_max_mhz` at slow fell from 1497 to 1488 MHz. The old bench timed band 0 within its first thirteen periods, where the ring still runs fast. A single run of band 0 at fine 0 for 120 ns at typical settles at 2068.8 to 2069.2 MHz after period 15 and reads 2072.8 MHz over periods 9 to 12, and the new bench gives 2068.5 MHz. The filtered `kr_bias` was also changed between the two runs.
- `overlap_min_pct` at slow fell from 18.5 to 17.4 %, at bands 39 and 40. That is a carry of bit 3, where the band step is larger (`dco-band-dnl.md`), and it is also a group boundary of the sweep. Band 40 at fine 0 is read in the first slot of its run and band 39 at fine 127 late in the run before, and the ring's frequency moves by a few hundred ppm over a run while the filtered bias recovers from the ring's start. At the top bands the fine range is only 2.5 % of the frequency at slow, so 300 ppm there is about 1.2 points of overlap. A three-period reading also scatters by about 200 ppm, which is 0.8 points of overlap at band 39 and 0.2 points at band 0. The overlap figure is therefore good to about 1 point at slow, against a limit of 10 %.

## Second cut

### Seen

In the clean-clone CI of 151aec1 a `dco` run took 7.7 to 8.2 CPU minutes, and `dco_overlap_mismatch` runs the bench again on six samples, about 70 CPU minutes in all (`runs/ci-cpu.md`). On this machine, with other simulations beside it (load average 5 to 6), the deck of 38880dc took 10.2 CPU minutes at typical and 9.2 at slow.

Short runs of a single code (band 0 at fine 0 and band 63 at fine 127, typical, bias and ring on one supply) showed where the time and the error go:

| Steps a period | band 0, fine 0 | band 63, fine 127 | CPU for 56 periods, band 0 / band 63 |
|---|---|---|---|
| 100 | 2095.16 MHz | | 55.8 s |
| 50 | 2093.17 MHz | 440.86 MHz | 26.4 s / 34.8 s |
| 35 | 2090.42 MHz | | 21.0 s |
| 25 | 2085.32 MHz | 439.38 MHz | 19.1 s / 22.9 s |

The frequency error of the trapezoidal rule follows -3 (h/T)^2 closely (2.8 to 3.15 from these runs), so 50 steps a period read about 0.12 % low and 25 steps about 0.5 % low. Below 50 steps the local truncation error sets most of the time points, so halving the step count saves only a quarter of the time. The step stays at a fiftieth of the group's fastest period.

The same runs showed three errors in the way the old deck read a slot:

- A single `ck` edge moves by up to 0.3 % of a period from one cycle to the next, because the running prescalers load the tap buffer according to their state. The ring nodes n1 to n3 do not see this, and two-period readings on them agree to about 20 ppm.
- When the first crossing after `td` falls in the time step that holds `td`, `meas` reports it slightly before `td` and the reading is wrong. In a run of group 7 alone, `ck` read band 56 at 493.31 MHz this way, against 494.96 to 494.97 MHz on the three ring nodes.
- The filtered bias recovers from the ring's start for about 100 periods. Band 0 at fine 127 read 1900.6 MHz over periods 4 to 8 and settled at 1905.9 MHz after about 100 periods, with no further change to 136. A slot read early in a group is therefore up to about 0.1 % low in both forms of the deck.

### Fix

Each group still runs from the parked ring with fifteen periods of warm-up. The low band bits now count through the group once at fine 0 and once at fine 127, each pass with its own slot length, from pulse trains with a set number of pulses. A slot drops 0.7 of the pass's slowest period and then times two whole periods on each of n1, n2 and n3, and the frequency is their mean. The fifth crossing is counted from a quarter period after the first, so a first crossing read just before `td` no longer shifts the count. Each pass's slot is 3.3 times its predicted slowest period, which is this group's slowest period of the pass grown by the group's spread over eight bands, with 8 % to spare. The fine lines settle during a gap of two second-pass slots, in which the group's first band is held.

The reading is more even than before. Fitting the fine range of every band as a share of its frequency with a smooth curve leaves 205 ppm rms of the frequency at typical, against 488 ppm for the old deck. Band 0 at fine 127 read 1906.09 MHz, where the single-code run above settles at 1905.9 MHz (about 1906.25 MHz at the group's time step). The old deck read 1908.99 MHz there.

The bias now has its own supply (`vbsup`), as in `kr_pll`, so the mid-scale and pushing runs can move the ring's supply alone (`dco-ring-supply-pushing.md`).

### Before and after

Both forms are schematic runs with `signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out RUN`. The old deck is 38880dc, run at typical in this tree before the change (`build/work/ref-typical`) and at slow and fast in an unchanged copy of 38880dc (`build/work/oldtree`, folders `build/work/oldtree/build/work/ref-CORNER`). The new deck is 621db86 at typical and 43c7d2a, which changes one comment, at slow and fast (`build/work/new2-CORNER`). CPU is user plus system time of the whole `signoff sim` from GNU `time -v`, on a machine with a load average of 5 to 6. The old typical run's post-processing was taken with the post script of 38880dc, because the script in the tree had already changed.

| Figure | typical, old | typical, new | slow, old | slow, new | fast, old | fast, new |
|---|---|---|---|---|---|---|
| CPU of the run (min) | 10.2 | 7.7 | 9.2 | 7.9 | 10.2 | 7.4 |
| f_min_mhz | 441 | 440.9 | 294.3 | 294.4 | 660 | 660 |
| f_max_mhz | 2090 | 2091 | 1499 | 1499 | 2867 | 2866 |
| overlap_min_pct | 37.09 | 36.19 | 16.65 | 20.22 | 50.09 | 49.72 |
| overlap_worst_band | 55 | 55 | 39 | 15 | 55 | 55 |
| band_750 | 31 | 31 | 15 | 15 | 54 | 54 |
| band_1000 | 18 | 18 | 8 | 8 | 36 | 36 |
| fine_range_1000_mhz | 52.82 | 52.8 | 53.24 | 54.48 | 44.9 | 44.86 |
| fine_step_mhz | 0.4159 | 0.4157 | 0.4192 | 0.429 | 0.3536 | 0.3532 |
| f_mid_1000_mhz | 1009 | 1009 | 975.9 | 975.9 | 997.4 | 997.4 |
| power_mw | 0.9262 | 0.9262 | 0.6682 | 0.6684 | 1.333 | 1.333 |
| push_mhz_per_10mv, bias and logic on the ring's supply | 13.61 | not printed | 15.68 | not printed | 13.01 | not printed |
| push_mhz_per_10mv, ring alone |  | 16.97 |  | 16.34 |  | 15.4 |
| push_fine, ring alone |  | 92 |  | 14 |  | 60 |
| push_f_mhz, ring alone |  | 998 |  | 998.8 |  | 998.9 |

Every frequency agrees within 0.2 %. The largest shifts are in the first fine-127 slot of the early groups, where the old deck read up to 0.15 % high (band 0, above). The smallest overlap moved by -0.90 points at typical and -0.37 at fast, and at slow it rose from 16.65 % (band 39) to 20.22 % (band 15). These moves are larger than the 0.3 points aimed for. The smallest overlap is read at a group's last band and the next group's first, where a single `ck` reading of the old deck scattered by a few hundred ppm, about a point of overlap at the top bands. At slow the old deck read band 40 at fine 0 1131 ppm below the new one (425.195 against 425.676 MHz), which alone set its 16.65 %. The new deck gives band 39 21.36 %. The smooth-curve residual of the fine range is 205, 160 and 201 ppm rms at typical, slow and fast for the new deck, against 488, 474 and 430 ppm for the old, so the new table is the better one. The fine step near 1 GHz at slow rose from 0.4192 to 0.429 MHz, because the old deck read band 8 at fine 127 late in its run and 1293 ppm high.

### Not reached

A run takes 72 % to 86 % of the old CPU time, about 6 CPU minutes against CI's 7.7 to 8.2, not a third. Each of the 128 codes needs the 0.7-period settling, up to half a period to the first crossing and two timed periods, and each group fifteen periods of warm-up. At 50 steps a period that is most of the present run, and fewer steps cost accuracy faster than they save time (table above). A further halving would need either a step correction from the measured -3 (h/T)^2 law at 25 steps a period or a bias that does not have to recover from the ring's start, so that the warm-up could go. Neither has been tried.

### Runs

| Command | Run folder | Corner | CPU | Figures and outcome |
|---|---|---|---|---|
| `signoff sim ... dco` at 38880dc | `build/work/ref-typical` | typical | 10.2 min | old deck; the post in the tree had changed during the run and failed on the missing `dco_push.txt`, and the post of 38880dc on the same folder gave the figures above |
| `signoff sim ... dco` in the copy of 38880dc | `build/work/oldtree/build/work/ref-slow` | slow | 9.2 min | old deck, figures above |
| the same | `build/work/oldtree/build/work/ref-fast` | fast | 10.2 min | old deck, figures above |
| `signoff sim ... dco`, first new form (uncommitted: `ck` in the mean, fifth crossing counted from `td`) | `build/work/new1-typical` | typical | 6.5 min | overlap_min_pct 35.02 (band 55), band 56 at fine 0 read 494.55 MHz, 699 ppm below the old deck |
| `signoff sim ... dco` at 621db86 | `build/work/new2-typical` | typical | 7.7 min | figures above |
| `signoff sim ... dco` at 43c7d2a | `build/work/new2-slow` | slow | 7.9 min | figures above |
| the same | `build/work/new2-fast` | fast | 7.4 min | figures above |
| `ngspice -b probe-step.sp`, band 0 at fine 0 and band 63 at fine 127, 100 to 25 steps a period | `build/work/probe` | typical | 3.1 min | step table above |
| `ngspice -b probe-park.sp`, the same with both prescalers held off | `build/work/probe` | typical | 0.5 min, stopped after band 0 | 2093.20 against 2093.17 MHz and the same time a period, so the running prescalers cost nothing |
| `ngspice -b probe-ref.sp`, bands 56 and 48 at fine 0, 100 steps a period | `build/work/probe` | typical | 0.9 min | band 56 flat at 495.3 to 495.6 MHz from period 2 to 28 |
| `ngspice -b probe-node.sp`, band 56 at fine 0, each node over two and three periods from six start times | `build/work/probe` | typical | 0.3 min | ring nodes 494.91 to 495.01 MHz, `ck` 494.79 to 495.25 MHz |
| `ngspice -b probe-g7.sp`, group 7 of the first new form alone | `build/work/probe` | typical | 1.1 min | `ck` read band 56 at 493.31 MHz with its first crossing before `td`, the ring nodes 494.96 to 494.97 MHz |
| `ngspice -b probe-drift.sp`, band 0 at fine 127 for 136 periods | `build/work/probe` | typical | 1.4 min | 1900.6 MHz over periods 4 to 8, 1905.9 MHz from period 100 on |
| `ngspice -b probe-b40.sp`, band 40 at fine 0 alone | `build/work/probe` | slow | 0.3 min | 466.8 MHz, against 425.2 to 425.7 MHz in both decks. The copy ran at 1.2 V (its operating point shows `vdut` at 1.2 V, where the signoff runs show 1.14 V), so it is no reference, and band 40 at slow has no reference run |

The probe decks are the assembled decks of these runs with their control blocks replaced, and they are not in the tree.

## Third cut, not kept

### Seen

In the clean-clone CI a `dco` run takes 10 to 13 CPU minutes, and nine of them run in the first phase. On this machine (load average about 6.5) the deck of 26e0d64 took 15.0 CPU minutes at typical (`build/work/dco-before`), and its sweep file is the same to the last digit as that of the clean-clone CI of 3431983, which has the same deck and cells.

### Tried

Each code got a slot of its own length, 2.2 of its expected period with 8 % to spare, from PWL sources in place of the pulse trains. A slot dropped 0.7 of that period and timed one whole period on each ring node. The warm-up (15 periods), the gap after the fine step (6.6 of the second pass's slowest period), the time step and the mid-scale and pushing runs were left as they were. The expected period of a code was the same code's period in the group before, grown by that group's spread over eight bands, which all nine runs of the clean-clone CI of 3431983 (the same deck and cells) bear out to within 10 %. A group with a missed slot would run once more with slots half as long again.

That form (`build/work/dco-new1`, typical) took 11.1 CPU minutes against 15.0, with 35700 time points against 47000. Its band table moved by far more than a reading's scatter in the first three groups:

| Group | Largest move at fine 0 | Largest move at fine 127 |
|---|---|---|
| bands 0 to 7 | -1898 ppm (band 5) | -432 ppm (band 2) |
| bands 8 to 15 | -1348 ppm (band 10) | -376 ppm (band 9) |
| bands 16 to 23 | -789 ppm (band 17) | +203 ppm (band 20) |
| bands 24 to 63 | mostly within 150 ppm, -483 ppm at band 52 | mostly within 150 ppm, -257 ppm at band 33 |

### Why

The ring's regulated supply is not settled while the first groups are read. A run of bands 0 to 7 in the form of 26e0d64 (`build/work/probe`, typical) shows `vring` falling from 1100.1 mV at release to 1090.4 mV at 12 to 14 ns, recovering to 1092.5 mV by 24 ns, and falling again by about 1.6 mV after the fine step before it recovers by 44 ns. `vbn` does not move. The ring's own pushing is about 1.6 % per 10 mV, so every millivolt of `vring` is about 0.16 % of frequency. Band 0 at fine 0 falls from 1850 to 1819 MHz over the first 10 ns, still by about 0.5 MHz a period at the end of the warm-up. A shorter slot reads each code earlier in this recovery, which accounts for the moves above, and the power column shows the same recovery shifted in time.

The printed figures of the two forms at typical:

| Figure | 26e0d64 | shorter form | cause of the change |
|---|---|---|---|
| f_min_mhz | 413.4 | 413.3 | scatter |
| f_max_mhz | 1821 | 1822 | band 0 read 0.5 periods earlier in the recovery, +428 ppm |
| overlap_min_pct | 39.50 (band 0) | 39.50 (band 1) | bands 0 to 2 at fine 0 moved with the supply |
| band_750, band_1000 | 27, 15 | 27, 15 | |
| fine_range_1000_mhz | 52.30 | 52.65 | band 15 at fine 0 +215 ppm, at fine 127 -128 ppm |
| fine_step_mhz | 0.4118 | 0.4145 | the same |
| f_mid_1000_mhz, power_mw | 995.0, 1.479 | 995.0, 1.479 | |
| push_fine, push_f_mhz | 57, 998.5 | 57, 998.5 | |
| push_mhz_per_10mv | 0.1595 | 0.198 | see below |
| switch_stress_v | 1.158 | 1.158 | |
| switch_stress_run_v | 1.178 (xmf0) | 1.165 (xmb2_0) | the code changes fall at other points of the recovery |

The pushing runs themselves were not changed, but the PWL corners of the sweep sources, left at the last group's times, put 12 more time points into each of them, and the -10 mV run then read 998.309 against 998.379 MHz. The pushing figure is the half difference of two readings about 320 ppm apart, so 70 ppm of step noise in one reading moves it by a quarter. The six mismatch samples of the same CI give 0.073 to 0.22 MHz per 10 mV, which is the same order.

### What remains

The form was not kept, and the deck is still that of 26e0d64. Each reading's place in the regulator's recovery is part of what the table holds, so no slot, gap or warm-up can be shortened without moving the first groups by up to 0.2 %. A shorter bench needs a start in which `vring` has settled before the first slot (a longer warm-up at the group's first code, or a sweep that keeps the ring running between groups), and it will give a table that differs from today's by up to 0.2 % in bands 0 to 23, against limits that leave room (range 413 to 1821 MHz against 750 and 1000, overlap 39.5 % against 10 %). The pushing figure would then also need a longer reading, or readings of both supply steps in one run, before a change of breakpoints no longer moves it.

### Runs

| Command | Run folder | CPU | Outcome |
|---|---|---|---|
| `signoff sim signoff/krinor.toml dco --corner typical --samples 0 -j 1` at 26e0d64 | `build/work/dco-before` | 15.0 min (load average about 6.5) | figures as in the clean-clone CI of 3431983 |
| the same with the per-code slots | `build/work/dco-new1` | 11.1 min | figures above, not kept |
| `ngspice -b p_g0v.sp`, bands 0 to 7 in the form of 26e0d64 with `vring`, `vbn` and `vbp` saved | `build/work/probe` | about 2 min | the supply recovery above |
| `ngspice -b p_g0.sp`, the same with each ring period written out | `build/work/probe` | 1.9 min | the period of each cycle after release and after each code change |

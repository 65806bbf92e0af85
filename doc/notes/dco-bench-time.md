# dco bench cut from 17.5 to about 7 CPU minutes a run

## Seen

Each run of the `dco` bench took about 17.5 CPU minutes on an idle machine, and there are nine a CI run (three corners and six mismatch samples), half the CPU time of all the block benches. Under a full machine the runs reached their 30-minute limit. The bench restarted the ring from its parked state for each of the 128 codes and timed rises 5 to 13 of `ck`, so most of its time went into 128 operating points and 128 warm-ups.

## Fix

The band table is now swept in eight runs of eight bands each. In a run the three low band bits count through the group from step sources (one band a slot), and every fine bit rises after the first pass, so one run gives both ends of eight bands. A slot drops its first 0.7 period and times three whole periods from the next crossing of `ck`. Each run starts from the parked ring with fifteen periods of warm-up, because the ring reads up to 1.2 % fast in its first ten periods after release (band 0, typical). The time step of a group is its fastest period over 50 and its slot is 4.3 times its slowest period, both taken from the group before, since each group is slower. The two slots after the fine step are dropped while the fine lines settle (about five periods). The operating point of the mid-scale runs for power and supply pushing is unchanged. The sparse solver is KLU, which took 16 % less time than the default on a test run. A slot whose code cannot be timed inside it is written as `slot_missed`, which the post script refuses. Its check allows the first crossing to lie one time step before the slot's start, because `meas` with `td` interpolates a crossing in the step that holds `td` (this made two false misses at the slow-and-cold crossing).

A run now takes 7.2 CPU minutes at typical, 6.5 at slow and 7.1 at fast, on a machine with a load average of about 8 at the time (`runs/crossings-dco.md`).

## What moved

Every figure is still printed. The band codes at 750 MHz and 1.0 GHz, the fine step and the power are unchanged at typical and slow. Two figures moved by more than their last digit.

- `f_max_mhz` at slow fell from 1497 to 1488 MHz. The old bench timed band 0 within its first thirteen periods, where the ring still runs fast. A single run of band 0 at fine 0 for 120 ns at typical settles at 2068.8 to 2069.2 MHz after period 15 and reads 2072.8 MHz over periods 9 to 12, and the new bench gives 2068.5 MHz. The filtered `kr_bias` was also changed between the two runs.
- `overlap_min_pct` at slow fell from 18.5 to 17.4 %, at bands 39 and 40. That is a carry of bit 3, where the band step is larger (`dco-band-dnl.md`), and it is also a group boundary of the sweep. Band 40 at fine 0 is read in the first slot of its run and band 39 at fine 127 late in the run before, and the ring's frequency moves by a few hundred ppm over a run while the filtered bias recovers from the ring's start. At the top bands the fine range is only 2.5 % of the frequency at slow, so 300 ppm there is about 1.2 points of overlap. A three-period reading also scatters by about 200 ppm, which is 0.8 points of overlap at band 39 and 0.2 points at band 0. The overlap figure is therefore good to about 1 point at slow, against a limit of 10 %.

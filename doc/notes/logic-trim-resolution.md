# Gain trim resolved the gain to one part in 11

## Seen

The trim read `2*turn - start - end` from three rounded TDC codes of a 5-cycle ramp 7 codes each way, so its sum moved in steps of 1/17.9 of the design gain. At the slow set, N = 12 the ideal sum is 11.8 against a lowest accepted sum of 11, and one reading decided calibration.

The `logic` bench's `trim_spread` cases start the trim 32 times at each of the slow and fast sets: N = 12 and 16, eight starts each, with the ring 0 to 770 ppm slow and the TDC offset moved by k/8 of a step as the trim begins, and once more with the fine step 10% shorter. Run on the old trim (model, `signoff sim signoff/krinor.toml logic --out build/work/logic/trim-before`, 2026-12-24, the RTL of f83af66 with the new cases), they gave:

| Set, N | Expected gain | Calibrated | Gain read, against the expected |
|---|---|---|---|
| slow, 12 | 0.658 | 7 of 8 | 0.933 to 1.102 |
| slow, 16 | 0.877 | 8 of 8 | 0.954 to 1.081 |
| slow, 12, fine step 10% shorter | 0.592 | 4 of 8 | 1.037 |
| slow, 16, fine step 10% shorter | 0.790 | 8 of 8 | 0.918 to 1.060 |
| fast, 12 | 0.989 | 8 of 8 | 0.959 to 1.074 |
| fast, 16 | 1.319 | 8 of 8 | 0.929 to 1.016 |
| fast, 12, fine step 10% shorter | 0.890 | 8 of 8 | 0.940 to 1.065 |
| fast, 16, fine step 10% shorter | 1.187 | 8 of 8 | 0.942 to 1.032 |

The five starts that failed went straight to CAL_FAIL. The four cases missed 23 of their 64 starts against a tolerance of 5%.

## Cause

Three rounded codes carry at most a step of information each, whatever their spacing, and repeating the ramp reads the same rounding. A longer ramp at 7 codes would run the phase past the TDC's ±16 at fast, N = 16.

## Fix

The trim now holds the fine code 2 codes off the frozen integral in a triangle of 15, 30 and 15 cycles and takes a least-squares slope of all 61 readings against it, with a constant phase and a constant frequency error as the other unknowns (`rtl/kr_trim.sv`, `doc/registers.md`). The phase moves a non-integer number of steps a cycle, so the rounding averages out. The sums are kept by parts, so the slope takes only adders, and a restoring divide of 11 cycles gives the inverse. The accepted gain is 0.50 to 1.75, and a failed reading goes back to acquisition for another, up to three.

The first form of the new trim started from acquisition as the old one did, and in a run of the trim cases at the slow set outside signoff (2026-12-24) three of the eight starts at N = 16 read the TDC at +16 and needed a second reading. The integral was 1.8 codes above the ring's lock code when the trim froze it, because acquisition's proportional path holds the phase within ±1 step long before its integral has settled. Frozen for 60 cycles, that error walked the phase by 0.45 steps a cycle. The trim now also waits until the integral has moved less than an eighth of a code over 16 cycles (`steady` in `rtl/kr_filter.sv`), carries the integral's fraction from cycle to cycle so that no half-code error is left, and takes its first leg the way the errors have leaned over the last 16 cycles or so. The largest reading in the trim was then 11 steps at fast, N = 16.

With the new trim (model, `signoff sim signoff/krinor.toml logic --out build/work/logic/after`, 2026-12-24) every one of the 64 starts calibrated on its first reading and locked:

| Set, N | Gain read, against the expected |
|---|---|
| slow, 12 | 0.995 to 1.024 |
| slow, 16 | 0.976 to 1.006 |
| slow, 12, fine step 10% shorter | 0.985 to 1.017 |
| slow, 16, fine step 10% shorter | 0.995 to 1.013 |
| fast, 12 | 0.988 to 1.011 |
| fast, 16 | 0.986 to 1.011 |
| fast, 12, fine step 10% shorter | 0.982 to 1.009 |
| fast, 16, fine step 10% shorter | 0.990 to 1.018 |

The gain read here is 256 over the inverse that the filter uses, printed per start as `TRIM_START` lines in the run's `logic_slow.log` and `logic_fast.log`. The cold starts locked 15.4 to 18.8 us after EN, against 13.7 to 16.5 us with the old trim on the same parameter sets (`build/work/logic/before`), because the trim takes 74 cycles in place of 12 and waits for a steady integral.

Case `cal_fail_gain` used to scale the fine step to 0.4, which at the fast set is a gain of 0.53 and inside the new range. It now also scales the TDC step by the set's own gain, so that the loop gain is 0.40 at every set, and it checks that all three readings fail before CAL_FAIL.

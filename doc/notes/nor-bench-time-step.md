# nor bench: coarse steps and stalls at low frequency

## Seen

Once the walk went below 100 MHz, the schematic appeared to fail between 1 and 5 MHz at every corner, and not consistently. At slow, 125 C, 1.2 and 1.4 MHz failed while 1.3 MHz passed, and a 3 MHz run at typical that failed inside the walk passed when run alone. Two whole bench runs were also voided by `Timestep too small ... trouble with node "ckd"`, at 3 MHz at fast, 125 C on the schematic and at 0.1 MHz at slow on the extracted layout (first attempts in `build/signoff/kr_presc_nor.sim.nor-fast-sch` and `build/signoff/kr_presc_nor.sim.nor-slow`, 2026-12-23).

## Cause

The deck limits the step to a fiftieth of the period, which is 20 ns at 1 MHz. With trap at its default `trtol` of 7, ngspice then took single steps of up to 210 ps across some ck edges. In a raw run of the slow corner at 1 MHz, divide by 4 (`build/work/bench/slow1`), one step went from 128 ps before a ck rise to 70 ps after it. `cki`, `q2` and the ratioed node `x` of D1 all switched inside that step, `y` of D1 was left high and `q1` fell instead of staying high, so one period came out three cycles long. The median step across a ck rise was 51 ps from 3 to 100 MHz, against 20 ps at 1 GHz, where the step limit holds it.

The stalls at `ckd` come at a corner of the ck source, after a long step. They repeat exactly when the same walk is run again (`build/work/bench/ts2/V0`), but not when the failing frequency is run alone, and neither `itl4=50` nor an RC between the source and the first clock cell removed them (`V5`, `V1`).

## Fix

The deck sets `option trtol=1` before every transient. The step across a ck rise is then 13 ps at fast and 23 ps at slow at every frequency, and the 1 MHz run above divides correctly. A run has about a fifth more points (4,224 to 5,117 at 1 MHz) and still costs 4 to 9 CPU seconds.

The ck source's own edges went from 40 ps to 80 ps, and the walk that had stalled at 0.1 MHz then ran to its end (`V2`, 273 CPU s). That was not enough in general. With 80 ps edges and the list down to 0.1 MHz, the runs at slow, typical and fast at 125 C still stalled at `ckd` or `ck` between 0.1 and 5 MHz (2026-12-23, about 14:45). Capping the step at 1 ns also removed the stall, but one walk then cost 55 CPU minutes (`V3`), so it was not kept.

Gear removed both problems below 10 MHz. On the walk that had stalled at 0.1 MHz with trap (the deck of `V0`, slow, extracted counter), gear ran to its end with no stall, and a run between 0.03 and 0.1 MHz took about 10 s and 0.65 MB against trap's 47 MB at 0.1 MHz (`build/work/coord/ts/gear`, 2026-12-23, 259 s for the walk). The deck therefore runs gear below 10 MHz and trap from there up, where every figure of the range was taken. Gear stalled once, the same way at `ckd`, in the typical walk at 0.3 MHz (`signoff sim signoff/krinor.toml nor --corner typical --samples 0 --out build/signoff/krinor.sim.nor-typical`, 2026-12-23 15:37), and again in two reruns of that walk with `delmin` set to 1e-15 and 1e-16 (`build/work/coord/ts/d1`, `d2`). Its time point, 126.667 us, is a corner of the ck source, and the failing step of 8e-20 s is a few units in the last place of that time, so the stall looks like a breakpoint of the source falling a rounding error away from the step. That was not proven.

The walk therefore ends at 1 MHz. At fast and 125 C, where the specification sets the bottom of the range, the counter fails at 1 and 2 MHz and `f_min_mhz` is 3, an end of the range. At the other corners it still divides at 1 MHz, so `f_min_mhz` prints the floor there as a bound (`f_min_at_floor = 1`). The gear walks that went lower found the ends in the table of `nor-design.md`, "Low-frequency limit".

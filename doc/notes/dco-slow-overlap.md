# Band overlap short of its aim at the slow corner

## Seen

The band overlap is 38% to 47% at typical and 50% to 59% at fast, but only 17% to 30% at slow (ss, 1.14 V, 125 C), against an aim of about 40%. The limit of 10% holds at every corner. These figures are from the `dco` bench on the schematic, 2026-12-22 (`runs/crossings-dco.md`).

With the plate pull-ups on band bits 3 to 5 (`dco-band-plate-drift.md`) the smallest overlap is 10.95% at slow (band 39), 31.14% at typical and 46.98% at fast (`dco` bench, schematic, 2026-12-22/23, `build/work/dco/bench3-CORNER`, with the fine DAC of that time, 0.2 um units). A pulled-up bit has less off-state load, so its step grows, and the step at each code where bit 3 turns on and bits 0 to 2 turn off (39 to 40 at slow) lost about a third of its overlap.

## Cause

A fine capacitor is an NMOS whose channel forms only while n1 is below VDD minus its threshold. At slow the supply is lower and the threshold higher, so the channel is there for a smaller part of the swing. In band 0 the fine range is 7.1% of the frequency at slow, 8.3% at typical and 9.2% at fast. The MIM band step hardly moves with the corner, so the ratio of band step to fine range is largest at slow.

## Not fixed

Either way of restoring 40% at slow costs a target that is met now:

- A band step 26% smaller would cut the bank's span. By a 1/C estimate the lowest frequency at fast would rise from 661 MHz to about 830 MHz, past the 750 MHz limit.
- A fine range 35% larger would put the fine step near 1 GHz at about 0.51 MHz at typical (0.38 MHz now) and 0.59 MHz at slow, against the 0.4 MHz budget.

A fine capacitor that stays on over the whole swing, an NMOS and PMOS pair on complementary code lines, should follow the corner less. It has not been tried.

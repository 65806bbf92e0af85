# kr_counters: divider bench clock and period check

## Seen

On chip, `ck` comes from the tap buffer of `kr_dco` and drives `kr_presc_nor`, `kr_presc_static`, `kr_counters` and `kr_outmux` through about 10 fF of wire. At the slow corner (ss, 1.14 V, 125 C) its edges take about 170 ps rising and 150 ps falling from 10 to 90 %. The `divider` bench drove `ck` from a 40 ps source through `sg13g2_buf_2` and `sg13g2_buf_4`, and stood two `sg13g2_inv_1` in for the output multiplexer. In its waveform files `ck` took 134 ps rising and 96 ps falling at the slow corner (`build/signoff/divider-slow`), and 101 ps and 71 ps at typical, so the prescaler path delays and the ck-to-div delay were measured with a sharper clock and a lighter load than the real ones.

The post script also counted ck edges only between the div edges that came. It needed five div edges in a run and took the periods between them as all there was to check, so a divider that stopped after 75 ns would give no ratio errors, only fewer cycles checked.

## Cause

The kit `sg13g2_buf_4` is stronger than the tap buffer for this load, and it was driven by a sharper edge than the ring gives the tap buffer. The post script had no record of how many periods the deck sets, so it could not tell a missing period from one that was never asked for.

## Fix

`ck` now comes from a single `sg13g2_inv_4` driven by a source with slow edges, into both prescalers, the counters, the real `kr_outmux` (reference and select held low, reset released, its outputs loaded by kit inverters) and 10 fF of wire. In a scratch run at the slow corner with this load, `sg13g2_inv_1` gave 420 ps rising and 313 ps falling, `sg13g2_inv_2` 223 ps and 150 ps, and `sg13g2_inv_4` with 375 ps input edges 169 ps and 130 ps. The source's edge that sets `ck` falling is therefore slower, at 500 ps. In the bench, `ck` then took 170 ps rising and 158 ps falling at the slow corner, and 150 ps and 143 ps at typical, where the tap buffer would be faster.

The deck's comments and the post script now share the schedule as a table of segments, each with its N and the ck edges that open its first period and close its last. Every scheduled period must start and end with a div edge after the scheduled ck edges and hold no div edge between them, and each one that does not counts as a ratio error. A run whose code buses disagree with the table, or that ends before the table does, fails. The post script checks 25 periods in each run, 50 in all.

At typical the bench gave no ratio errors in 50 periods checked, 310.0 ps on the static path, 367.2 ps on the NOR path and 169.2 ps from ck to div (`build/signoff/divider-ck-typical`), against 306.9 ps, 363.2 ps and 161.5 ps with the old clock. At the slow corner it gave no ratio errors in 50 periods, 424.9 ps on the static path and 505.8 ps on the NOR path, both under the 600 ps allowed there, and 227.2 ps from ck to div (`build/signoff/divider-ck-slow`), against 425.2 ps, 504.4 ps and 226.5 ps with the old clock.

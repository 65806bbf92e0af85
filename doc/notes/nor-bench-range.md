# nor and fallback benches: range ends and a real ck

## Seen

Every `nor` corner printed `f_min_mhz = 100` and `f_max_mhz = 2500`, the floor and the ceiling of its search. The search walked a 200 MHz grid from 1 GHz, so 500, 750, 1250 and 1500 MHz, the frequencies that the limits name, never ran. The `fallback` bench likewise printed its 100 MHz floor as `f_min_mhz` at every corner.

Both benches drove `ck` far harder than the chip does. On chip `ck` comes from the tap buffer of `kr_dco` and loads both prescalers, `kr_counters`, `kr_outmux` and about 10 fF of wire. At slow (ss, 1.14 V, 125 C) its 10-90% edges take about 170 ps rising and 150 ps falling. The `nor` bench gave 28 ps and the `fallback` bench 57 to 77 ps.

## Change

The `nor` deck now walks a list of frequencies out from 1 GHz. The list holds the 100 MHz floor, 200 MHz, the named 500, 750, 1000, 1250 and 1500 MHz, and a 500 MHz grid up to a 4 GHz ceiling. Each way the walk stops at the first failure and bisects to 25 MHz from it. Named frequencies beyond a failure run at the end, so all five always run in both moduli. A frequency takes about 15 s, so a corner takes 3 to 4.5 minutes, over the 3 minutes aimed at. Each transient takes about three times as long as before, with the second prescaler and the other loads on `ck`.

`krinor.post.nor` refuses a folder without the five named frequencies. The range is the run of passing frequencies around 1 GHz, so any failing frequency inside it ends it there. An end that has no run beyond it must be the floor or the ceiling, or the post fails. It now also prints `f_min_at_floor` and `f_max_at_ceiling`, 1 where the range reached the end of the walk. There the printed figure is a bound, not the end of the range, and a row that compares it still holds, since the counter divided correctly there. `krinor.post.fallback` prints `f_min_at_floor` the same way.

In both benches `ck` now comes through an `sg13g2_inv_1` and an `sg13g2_inv_2`. Its load is the counter under test, the other prescaler parked with `en` low from an `sg13g2_tielo`, kit cells in place of the clock inputs of `kr_counters` (an `sg13g2_buf_2` and an `sg13g2_inv_1`) and `kr_outmux` (two `sg13g2_inv_1`), and 10 fF of wire. At slow and 1 GHz the 10-90% edges at `ck` take 173 ps rising and 137 ps falling in the `nor` bench. In the `fallback` bench they take 200 ps and 145 ps, since the running static counter loads `ck` more than a parked one. No mix of kit cells tried matched both edges of the chip's buffer, whose PMOS is relatively stronger. `en` passes through the same two cells with a similar load, so it keeps its place against the slower `ck`.

The slower edges moved the out edges of `kr_presc_static` at slow across the start of the window in which the `fallback` deck counts them, so the deck's check failed correct runs at 937.5 and 890.6 MHz. The window now opens and closes on `ck` rises, where no out edge is under way.

## Result

With the new `ck`, `kr_presc_nor` divides correctly in both moduli from the 100 MHz floor up to 3675 MHz at typical (3650 MHz at 125 C), 2650 MHz at slow and the 4 GHz ceiling at fast. `kr_presc_static` divides correctly from its 100 MHz floor up to 2089 MHz at slow and 2883 MHz at typical, both at 125 C. Every bottom figure is a floor and so a bound, as is the top at fast.

# nor bench: range ends and a real ck

## Seen

The first `nor` deck searched a 200 MHz grid from 1 GHz and printed its own floor and ceiling as `f_min_mhz` and `f_max_mhz` at every corner. The frequencies that the limits name (500, 750, 1250 and 1500 MHz) never ran. The deck also drove `ck` far harder than the chip does. On chip `ck` comes from the tap buffer of `kr_dco` and loads both prescalers, `kr_counters`, `kr_outmux` and about 10 fF of wire.

## Change

The deck now walks a list of frequencies out from 1 GHz. The list holds the 100 MHz floor, 200 MHz, the named 500, 750, 1000, 1250 and 1500 MHz, and a 500 MHz grid up to a 4 GHz ceiling. Each way the walk stops at the first failure and bisects to 25 MHz from it. Named frequencies beyond a failure run at the end, so all five always run in both moduli.

`krinor.post.nor` refuses a folder without the five named frequencies. The range is the run of passing frequencies around 1 GHz, so any failing frequency inside it ends it there. An end that has no run beyond it must be the floor or the ceiling, or the post fails. It also prints `f_min_at_floor` and `f_max_at_ceiling`, 1 where the range reached the end of the walk. There the printed figure is a bound, not the end of the range, and a row that compares it still holds, since the counter divided correctly there.

`ck` now comes through an `sg13g2_inv_1` and an `sg13g2_inv_2`. Its load is the counter under test, the static prescaler parked with `en` low from an `sg13g2_tielo`, kit cells in place of the clock inputs of `kr_counters` (an `sg13g2_buf_2` and an `sg13g2_inv_1`) and `kr_outmux` (two `sg13g2_inv_1`), and 10 fF of wire. `en` passes through the same two cells with a similar load, so it keeps its place against the slower `ck`.

## Result

At 1 GHz the 10-90% edges at `ck` take 173 ps rising and 137 ps falling at slow, 128 ps and 98 ps at typical, and 92 ps and 77 ps at fast (raw runs of the bench's circuit, `build/work/blocks/nor/CORNER_1000_4`, 2026-12-22).

With this clock the `nor` bench (`signoff sim -j 1 signoff/krinor.toml nor --corner CORNER --samples 0 --out build/signoff/nor-CORNER`, schematic, 2026-12-22) finds `kr_presc_nor` correct in both moduli from the 100 MHz floor up to 3675 MHz at typical (3650 MHz at 125 C), 2650 MHz at slow and the 4 GHz ceiling at fast. Every bottom figure is the floor and so a bound, as is the top at fast. The walk ran 14 frequencies at slow and took 4.2 CPU minutes for one corner.

# Static counter ck-to-out delay of 320 ps at typical

## Seen

The first `kr_presc_static` measured 320 ps in a scratch deck from ck to the rising edge of `out` at typical, with the bench load (two `sg13g2_inv_1`, one `sg13g2_buf_1`, 10 fF). The plan's estimate for a static flip-flop is 236 ps.

## Cause

That version parked the counter by replacing the forward inverter of each latch with a NAND or NOR gate driven by `en`. The output bit was parked low, so its slave ended in a NOR with two 2.4 um PMOS in series, which took 73 ps to rise. Two more inverters buffered it to `out`, and the slave transmission gate passed the edge only once the late clock phase `ckd` arrived.

## Fix

- The counter is parked by the local clock instead: `ckb = NOR(ck, enb)` holds every flip-flop in the ck-high phase while `en` is low, and the master keepers (NAND or NOR with `en`) set the state. The forward path of every latch is now a plain inverter.
- The output bit `q2` is parked high and `out` is one inverter from it. The edge that makes `out` rise reaches the slave as a rising storage node, through the PMOS of the transmission gate that opens on the early phase `ckb`.
- The clock NMOS, the slave transmission gates and the master inverters were widened.

The delay fell to 214 ps at typical, 25 C, and 298 ps at slow (schematic, fallback bench, run folders `build/signoff/fallback-typical-25/spec/fallback/typical_temp_25.0` and `build/signoff/fallback-slow/spec/fallback/slow_temp_125`).

# kr_counters: NOR path to the retiming flip-flop close to its limit

## Seen

In the first full runs of the `divider` bench, the delay from the ck edge that moves `pn` to the crossing at the retiming flip-flop's input reached 554 ps at the slow corner, against the 0.6 ns allowed there. The static path reached 453 ps. The worst edge was the fall of `pn`; its rising edge reached the flip-flop input in 470 ps.

## Cause

`pn` and `ps` each drove four gate inputs in the counters (the retiming NAND, two NANDs of the counter-clock multiplexer and the agreement XOR) besides the wire. The NOR prescaler's output inverter has a 0.6 µm NMOS, so its falling edge was slow under that load.

## Fix

Only the retiming NAND now hangs on `pn` and `ps` directly. The counter-clock multiplexer and the XOR take them through a `sg13g2_buf_1` each, which costs nothing that matters: the counter clock has two ck periods to reach the prescalers' modulus inputs, and the XOR is sampled a whole ck period later.

The slow corner then gave 504 ps on the NOR path and 425 ps on the static path (run folder `build/signoff/divider-slow`, schematic).

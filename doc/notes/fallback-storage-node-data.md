# Static counter miscounts above 1.3 GHz at the slow corner

## Seen

In a scratch deck with the bench's drivers, an early `kr_presc_static` took the data of the second flip-flop from the first flip-flop's slave storage node (`q1b`) to save an inverter. At the slow corner (ss, 1.14 V, 125 C) it divided correctly up to 1.3 GHz, and at 1.4 GHz divide by 4 became divide by 5 and divide by 5 became divide by 6.

## Cause

The second master samples while ck is low. In that phase the first slave is shut, so `q1b` is held only by its 0.3 um keeper. Opening the master's transmission gate shares charge between the two nodes, and the weak keeper needed about 330 ps to bring the master node and its inverter to the new value, which no longer fits in half a period.

## Fix

Every flip-flop's data input is now a driven node: the output of a NAND gate, or the first flip-flop's output inverter (`q1`). Slave storage nodes drive only gate inputs (`q2b` into the modulus NAND). With the other changes in `fallback-ck-to-out.md`, the counter now divides correctly up to 2274 MHz at the slow corner (schematic, fallback bench, run folder `build/signoff/fallback-slow/spec/fallback/slow_temp_125`).

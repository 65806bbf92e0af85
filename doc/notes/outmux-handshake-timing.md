# Ring enable settling late in the low phase

## Seen

In the first `kr_outmux`, with a 1.0 GHz stand-in ring at the slow corner, the last ring-domain flip-flop changed `en_ck` 267 ps to 310 ps after the falling edge of `ck`. The clock gate must see the new enable before `ck` rises again, so only about 200 ps of a 500 ps low phase was left, and less with a ring duty below 50%.

## Cause

The clock phase inverters were minimum-sized (0.3 um / 0.45 um) and drove the transmission gates of two flip-flops, about 8 fF, so each took 84 ps at the slow corner. The slave gate and the output inverter of the flip-flop were small as well.

## Fix

The `ck` phase inverters are 0.8 um / 1.2 um and 1.0 um / 1.5 um, the slave transmission gate 0.8 um / 1.1 um and the master NAND 0.8 um. `en_ck` now settles 199 ps after the falling edge at the slow corner, so about 300 ps of the low phase remain at 1.0 GHz. These figures come from the schematic with a kit-buffered stand-in ring in place of `kr_dco`. The reference-domain inverters stay small because that domain runs at 62.5 MHz.

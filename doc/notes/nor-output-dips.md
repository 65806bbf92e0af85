# kr_presc_nor: dips on outputs that stay high

## Seen

In 1 GHz runs of `kr_presc_nor` the flip-flop outputs dip when they should stay high across a clock edge. At the slow corner `q1` and `q3` fall to 0.48 V (40% of the supply) for a few tens of picoseconds, and `qb2` to 0.70 V. At the fast corner (-40 C) the dips reach 0.59 V and 0.83 V. These are scratch runs of the `nor` bench's circuit at 1 GHz with the internal nodes written out.

## Cause

This is the usual TSPC output glitch. When the clock rises, the output stage's clocked NMOS turns on while the precharged node `y` is still high and has not yet been discharged. For that moment both NMOS of the stack conduct and pull the held-high output down, until `y` falls and the PMOS restores it.

## Why it is left in

Every flip-flop output feeds a ratioed input stage. While the clock is high that stage's PMOS is off, so its node can only fall, and a dip on an input that is already high cannot make it rise. `qb2` also drives the output inverter and the `q2` inverter. The dip there stays above 0.70 V at the slow corner, and `out` and `q2` move by less than 20 mV. So no change was made. If `out` gets a heavier or more sensitive load, the first thing to do is to check this dip again.

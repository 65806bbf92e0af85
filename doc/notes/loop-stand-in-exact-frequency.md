# Stand-in DCO parked outside the lock window

In the first loop with every block a stand-in, lock was asserted and then dropped eight cycles later, although the ref-to-div offset was flat. The stand-in DCO then ran at 1130 MHz − 7 MHz × band − 0.4 MHz × fine, which gives exactly 1000 MHz at band 18 and fine 10. With no frequency error left, the phase stood still at a TDC error of −4, just outside the ±3 lock window, and the tracking integral (6/1024 of a step per cycle) needed tens of cycles to move the fine code.

A real ring never lands on 1.0 GHz exactly, so this is a property of the stand-in and not of the logic. The stand-in's top frequency is now 1130.17 MHz, so no fine code hits 1.0 GHz exactly and the loop keeps correcting as it does with the transistors.

The stand-ins have since been removed. The settling run now uses a ring and a divider fitted at each corner (`benches/loop/kr_ring_fit.sv`, `benches/loop/kr_divider_fit.sv`).

# Bias noise reached the ring unfiltered

## Seen

The first noise budget at typical (`krinor.noise`, schematic device noise, an estimate) gave about 19 ps rms from 10 kHz to 31.25 MHz, of which about 17 ps came from the bias. `vbn` and `vbp` carried about 220 nV/rtHz at 100 kHz (flicker) and 70 nV/rtHz white, anti-correlated, and the ring moves 237 MHz/V on `vbn` and -531 MHz/V on `vbp`, so the two add. The beta-multiplier core made about 90 % of it.

## Cause

The only filter was the 0.5 pF MIM on each diode-connected output, which the diode's own conductance (about 0.3 mS at 60 uA) turns into a corner near 100 MHz. Nothing stood between the core's flicker noise and the ring's starving gates, while the plan had counted the bias at 3 ps.

## Fix

Each output now passes through a 200 kOhm `rhigh` resistor into a 2 pF MIM, a 400 kHz low-pass well below the loop's 1.2 to 2.8 MHz bandwidth. The starving gates draw no DC current, so the resistor drops nothing and adds no flicker noise, and every DCO frequency stays where it was. The cost is settling time. A transient of `kr_bias` with the ring's gates as load at typical (`build/work/coord/bias_settle.cir`, 2026-12-22, schematic) gives a time constant of about 0.47 us: `vbn` is 0.797 V at 1 us, 0.891 V at 2 us and 0.9021 V at 3 us against 0.9036 V final, and `vbp` 0.433 V, 0.330 V and 0.3154 V against 0.3131 V. The sequencer therefore waits about 4 us before band search, inside the lock-time margin. A switch across each resistor for the first microsecond would cut that wait, but the block has no port for it.

With the filter in place the noise budget (`krinor.noise`, N = 16, schematic device noise, an estimate, runs `build/work/noise/CORNER/rc_n16` of 2026-12-22) gives 12.5 ps rms at typical with 9.6 ps from the bias, 10.5 ps at slow and 9.7 ps at fast, against 18.9, 11.6 and 13.1 ps before it. The bias is still the largest term at typical, because below the 400 kHz corner the core's flicker passes and the loop removes it only well below its bandwidth. Doubling the core devices' W and L would take a few more picoseconds off, at the cost of new bias levels and so a new band table.

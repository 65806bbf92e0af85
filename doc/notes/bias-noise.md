# Bias noise reached the ring unfiltered

## Seen

The first noise budget at typical (`krinor.noise`, schematic device noise, an estimate) gave about 19 ps rms from 10 kHz to 31.25 MHz, of which about 17 ps came from the bias. `vbn` and `vbp` carried about 220 nV/rtHz at 100 kHz (flicker) and 70 nV/rtHz white, anti-correlated, and the ring moves 237 MHz/V on `vbn` and -531 MHz/V on `vbp`, so the two add. The beta-multiplier core made about 90 % of it.

## Cause

The only filter was the 0.5 pF MIM on each diode-connected output, which the diode's own conductance (about 0.3 mS at 60 uA) turns into a corner near 100 MHz. Nothing stood between the core's flicker noise and the ring's starving gates, while the plan had counted the bias at 3 ps.

## Fix

Each output now passes through a 200 kOhm `rhigh` resistor into a 2 pF MIM, a 400 kHz low-pass well below the loop's 1.2 to 2.8 MHz bandwidth. The starving gates draw no DC current, so the resistor drops nothing and adds no flicker noise, and every DCO frequency stays where it was. The cost is settling time. A transient of `kr_bias` with the ring's gates as load at typical (`build/work/coord/bias_settle.cir`, 2026-12-22, schematic) gives a time constant of about 0.47 us: `vbn` is 0.797 V at 1 us, 0.891 V at 2 us and 0.9021 V at 3 us against 0.9036 V final, and `vbp` 0.433 V, 0.330 V and 0.3154 V against 0.3131 V. The sequencer therefore waits about 4 us before band search, inside the lock-time margin. A switch across each resistor for the first microsecond would cut that wait, but the block has no port for it.

With the filter in place the noise budget (`krinor.noise`, N = 16, schematic device noise, an estimate, runs `build/work/noise/CORNER/rc_n16` of 2026-12-22) gives 12.5 ps rms at typical with 9.6 ps from the bias, 10.5 ps at slow and 9.7 ps at fast, against 18.9, 11.6 and 13.1 ps before it. The bias is still the largest term at typical, because below the 400 kHz corner the core's flicker passes and the loop removes it only well below its bandwidth. Doubling the core devices' W and L would take a few more picoseconds off, at the cost of new bias levels and so a new band table.

## Below the integral zero

The 400 kHz corner still left the bias as the largest term at typical. It lies between the loop's integral zero (about 0.12 MHz) and its crossover (about 2.4 MHz), where the loop passes the DCO's noise, and there the beta multiplier's core devices made 88 % of the ring's frequency noise at 100 kHz. The corner is now 30 kHz, from four 6.6 pF MIM capacitors on each 200 kOhm resistor. A larger resistor would have done it in less area, but the ring's gate leakage flows through it (`bias-filter-leakage.md`), and the bypass had to grow with the capacitors (`bias-bypass-charge.md`).

The bias deck of `krinor/noise.py`, run on its own through a typical header in a scratch folder with the parked ring as load (schematic, 2026-12-25), and the same deck inside the `model` bench at typical (`signoff sim signoff/krinor.toml model --corner typical`, folder `build/work/bias/model-typical`, 10.0 CPU minutes) give for the old and new `kr_bias`, from 10 kHz to 31.25 MHz:

| | vbn | vbp | vbn at 100 kHz | vbp at 100 kHz | Bias term, N = 12 |
|---|---|---|---|---|---|
| 400 kHz filter | 142.9 uV rms | 159.5 uV rms | 222.9 nV/rtHz | 253.0 nV/rtHz | 8.03 ps (`model` bench on 9d60871, `noise-budget.md`) |
| 30 kHz filter | 68.3 uV rms | 79.2 uV rms | 59.0 nV/rtHz | 67.5 nV/rtHz | 1.33 ps (`model` bench above) |

The standalone deck with the ring sensitivities and loop of `noise-budget.md` gives 8.99 and 1.66 ps for the same bias term, so the ratio agrees. The `model` bench at typical read the budget at N = 12 as 6.39 ps (ring 5.09, bias 1.33, tdc 2.20, dac 2.87 ps) and its cycle-level `jitter_ps` as 9.10 ps. At slow (`--corner slow`, `build/work/bias/model-slow`, 9.6 CPU minutes) the bias term is 0.44 ps at N = 12 and 0.33 ps at N = 16, and `jitter_ps` is 14.71 ps, set there by the TDC and the arithmetic. At fast (`build/work/bias/model-fast`, 11.9 CPU minutes) they are 0.98 and 0.78 ps, and `jitter_ps` is 8.78 ps. All of these are estimates from the schematic's device noise.

The core is still where the bias noise comes from. Doubling the W and L of its four devices halves the bias term again (1.66 to 0.83 ps in the standalone deck), but it moves `vbn` by +28 mV at typical and +60 mV at fast and `vbp` by +53 mV, which would need new output diodes and a new band table. Summed in power with the rest of the budget it would take about 0.2 ps off, so the core was kept.

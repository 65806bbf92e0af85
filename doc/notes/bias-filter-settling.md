# Bias taking 3.5 us to settle behind its noise filter

## Seen

With the 200 kOhm and 2 pF low-pass now on each output of `kr_bias`, the bias and ring enabled together at fixed codes (`benches/dco_drift.sp`, schematic, 2026-12-22, `runs/ring-drift.md`) give:

| Corner | vbn within 0.1 % | vbp within 0.1 % | time constant | first ck edge |
|---|---|---|---|---|
| typical | 3.23 us | 3.51 us | 0.47 to 0.52 us | 238 ns |
| slow | 3.46 us | 3.73 us | 0.50 to 0.54 us | 192 ns |
| fast | 2.53 us | 2.80 us | 0.36 to 0.40 us | 203 ns |

The vbp times at typical and slow are extrapolated from the exponential tail, because the runs end at 3.5 us. The ring is within one fine step of its final frequency only after about 3.7 to 3.8 us. The plan gives the bias 1 us.

## Cause

The filter's time constant is 200 kOhm times 2 pF, 0.4 us, and the diode node behind it adds a little. Settling to 0.1 % takes about seven time constants, and the filter capacitor starts from the rail, because it is discharged while `en` is low.

## Fix

A bypass switch across each filter resistor is closed for the first 200 to 270 ns after `en` rises, so the diode branches charge the 2 pF capacitors directly. The switch across `XRN` is a PMOS, because `vbn` sits only 0.2 to 0.3 V below VDD and an NMOS with its gate at VDD would hardly conduct there. The switch across `XRP` is an NMOS for the same reason at the other rail. Both are 0.5 um by 0.13 um, small so that the charge they inject when they open leaves the drives within 0.1% (table below).

A one-shot inside `kr_bias` drives them. Its delay node is a 0.5 pF MIM capacitor fed from the inverted enable through a 510 kOhm `rhigh` resistor. While `en` is low the node sits at VDD. When `en` rises the node discharges with a 255 ns time constant, a long-channel inverter squares the ramp up, and a NOR of that and the inverted enable gives the pulse. After `en` falls the node takes about four time constants (1 us) to recharge, so a new enable sooner than that gets a shorter pulse.

Open, the switches sit between two nodes at the same DC level, so their leakage makes no error, and by their size each adds about a femtofarad to a 2 pF node. At DC both gates are at their off rail (`kick` at 0 V and `kick_b` at 1.2 V in the operating point). A `.noise` run of the old and the new `kr_bias` side by side at typical, each loaded by a parked ring (deck `build/work/dco/tree/scratch/bias_noise.sp`, not in the tree, run `build/work/dco/biasnoise-typical`, schematic), gave the same output noise to 0.02% at every frequency from 10 kHz to 10 MHz, and 143.3 uV and 160.1 uV rms from 10 kHz to 31.25 MHz on `vbn` and `vbp` for both. The filter corner is where `doc/notes/noise-budget.md` puts it.

Figures from `benches/dco_drift.sp` with the fixed `kr_bias` and `kr_dco` as landed at 00:34 (schematic, 2026-12-22/23, `runs/ring-drift.md`). A drive is settled when every 16 ns window mean stays within 0.1% of its mean over the 100 ns before the first band change (1.1 to 1.2 us).

| Corner | Pulse | vbn within 0.1 % | vbp within 0.1 % | vbn | vbp | Ring within one fine step |
|---|---|---|---|---|---|---|
| typical | 251 ns | 240 ns | 192 ns | 0.9036 V | 0.3128 V | 240 ns |
| slow | 266 ns | 224 ns | 192 ns | 0.9913 V | 0.1712 V | 204 ns |
| fast | 201 ns | 208 ns | 144 ns | 0.8335 V | 0.3840 V | 196 ns |

The bias now settles within 0.25 us of `en` at the three corners, inside the plan's 1 us. The final levels are those of the earlier runs to 0.1 mV.

## With the 30 kHz filter

The filter's corner has since moved below the loop's integral zero, to take the bias's flicker out of the band where the loop cannot suppress it (`bias-noise.md`). Each output keeps its 200 kOhm resistor and now has four 6.6 pF MIM capacitors, 26.6 pF and a 30 kHz corner, a time constant of 5.3 us. The resistor was not raised instead, because the ring's gate leakage flows through it and a larger resistor scales that drop and its slow tail (`bias-filter-leakage.md`).

The bypass had to grow with the capacitors. Each is now a transmission gate of two 4 um devices, closed while `en` is low and for 0.95 to 1.25 us after it rises. While disabled the diode node's own off switch empties the `vbn` filter (and fills the `vbp` one to `vring`) through it, so no discharge switch sits on a filter node any more. The diode branches carry 120 uA, twice as much as before, so that they charge 26.6 pF within the pulse (`bias-bypass-charge.md`). The one-shot's delay node is 1.02 MOhm and 1.2 pF, and the kick is the delay node's level through two inverters, so the bypass also closes once that node has recharged past the inverter's threshold after `en` falls, 0.57 to 0.84 us later (transient of `kr_bias` with the parked ring, scratch deck, 2026-12-25). The filters are then empty, or full to `vring`, within about half a microsecond. A new enable within a few microseconds of a disable gets a shorter pulse.

These figures come from `benches/dco_drift.sp` with the bias enabled together with the ring (schematic, 2026-12-25, `runs/ring-drift.md`). The band bits now flip at 1.601 us, so the settled value is the mean from 1.501 to 1.601 us, after the pulse at every corner.

| Corner | Pulse | Ring within one fine step | vbn within 0.1 % | vbp within 0.1 % | vbn | vbp |
|---|---|---|---|---|---|---|
| typical | 1184 ns | 772 ns | 784 ns | 608 ns | 0.9038 V | 0.3128 V |
| slow | 1251 ns | 656 ns | 688 ns | 624 ns | 0.9914 V | 0.1710 V |
| fast | 949 ns | 596 ns | 576 ns | 432 ns | 0.8336 V | 0.3841 V |

The levels are those of the 2 pF filter to 0.2 mV. Opening the bypass moves the ring by a tenth of a fine step at most, within the scatter of the windows, and from 1.3 to 1.6 us the ring drifts by -13, -39 and +90 ppm/us at typical, slow and fast, about the scatter of the windows. The sequencer's bias settle is 96 cycles (1.54 us), about twice the slowest settle, and ends after the pulse at every corner.

What these runs cannot show is the leakage drop, which builds up over the 5.3 us after the pulse. `benches/bias_leak.sp` gives it from the operating point with the parked ring as load (schematic, 2026-12-25). The frequency column uses the ring's sensitivities of `noise-budget.md` and is an estimate.

| Corner | Drop on vbn | Drop on vbp | Ring moves by | Fine steps |
|---|---|---|---|---|
| typical (tt, 1.20 V, 25 C) | 0.19 mV | 0.18 mV | -0.14 MHz | 0.39 |
| slow (ss, 1.14 V, 125 C) | 0.12 mV | 0.19 mV | -0.08 MHz | 0.20 |
| fast (ff, 1.26 V, -40 C) | 0.26 mV | 0.32 mV | -0.28 MHz | 0.87 |
| ff, 1.14 V, 125 C | 1.26 mV | 0.81 mV | about -0.9 MHz | about 2.8 |
| ss, 1.26 V, 125 C | 0.20 mV | 0.22 mV | about -0.1 MHz | about 0.25 |

At the three sign-off corners the whole drop is under one fine step, so the ring stays within a step of its final frequency from the end of the bias settle on. At ff, 1.14 V, 125 C the ring comes within a step of its final value about 5.5 us after the pulse, during band search and acquisition, which the fine range absorbs. The two hot corners take the resistor and capacitor spread of their process (bcs with ff, wcs with ss) and the ring's sensitivities of the fast and slow corners. The drops were read with a scratch configuration outside the tree that adds these two corners (`signoff sim build/work/bias/bias.toml leak --corner CORNER`, `runs/ci-cpu.md`).

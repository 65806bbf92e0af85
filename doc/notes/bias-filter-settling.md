# Bias takes 3.5 us to settle behind its noise filter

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

## Proposed fix

Charge the filter capacitors through a bypass at enable. A switch across each 200 kOhm resistor (an NMOS across `XRN`, a PMOS across `XRP`) is closed for the first 200 to 300 ns after `en` rises and then opened. The diode branches carry 60 uA, so they would bring 2 pF to within 1 % in well under 100 ns (slewing 0.9 V takes about 40 ns), and the filter would then only have to remove the switch's small charge injection. The switch needs a one-shot inside `kr_bias` timed from `en` (for example a kit resistor and MIM capacitor delay into a gate), because the block has no other input. Open, the switch adds only its leakage to the filter.

Without the fix, the logic's bias settle before band search must be about 3.8 us (240 reference cycles), which takes 2.8 us of the 6.9 us lock-time margin in the plan, and acquisition must follow the tail of the drift.

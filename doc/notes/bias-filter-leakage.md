# Bias filter resistor drops too much under leakage

## Seen

The first form of the fix that moves the bias low-pass corner below the loop's integral zero raised each filter resistor from 200 kOhm to 2 MOhm and kept the 2 pF capacitors, a 40 kHz corner. With that resistor the operating point of `benches/bias_leak.sp` (schematic, 2026-12-25) drops 15.2 mV across the `vbn` resistor and 22.1 mV across the `vbp` one at ff, 1.14 V, 125 C, and 1.9 mV on each at typical. Worked through at the hot corner in the design review (W5), that is about 18 MHz of ring frequency. It appears only after the bypass has opened and settles with the filter's 4 us time constant, so the band search would run on a ring that is still moving, a wait to one fine step would take about 15 us, and the lock time would grow to 29 to 31 us against the 25 us limit.

## Cause

We took the leakage apart with `benches/bias_leak.sp`, an operating point of `kr_bias` with the parked ring's starving gates as load, by removing one group of devices at a time (schematic, 2026-12-25). Each figure is the DC drop across the 200 kOhm resistor of that time, in mV, `vbn` first and `vbp` second.

| Devices on the filter nodes | ff, 1.14 V, 125 C | ss, 1.26 V, 125 C | typical | fast |
|---|---|---|---|---|
| as they were | 1.62, 2.29 | 0.23, 0.22 | 0.19, 0.19 | 0.26, 0.32 |
| without `XMOFF_F` and `XMOFF_G` | 1.26, 0.75 | 0.21, 0.14 | 0.19, 0.18 | 0.26, 0.32 |
| without those and the ring's starving gates | 0.01, 0.04 | 0.01, 0.02 | 0.00, 0.00 | 0.00, 0.00 |

So two sources matter. The discharge switches (`XMOFF_F`, 0.5 um NMOS to VSS, and `XMOFF_G`, 1 um PMOS to `vring`) held their full off-state voltage and leaked 1.8 nA and 7.7 nA when hot and fast. The ring's own starving gates leak about 1 nA into each line at typical, 1.3 to 1.6 nA at fast and up to 6.3 nA at ff, 1.14 V, 125 C. That current is gate tunnelling, so it hardly falls with temperature, and it flows through the filter resistor whatever the switches are. A larger resistor therefore scales the drop and its slow tail, and the bypass switches (`XMBY_N`, `XMBY_P`) added nothing measurable, because they sit between two nodes at the same level.

## Fix

The corner now comes from capacitance. The resistors stay at 200 kOhm and each filter has four 6.6 pF MIM capacitors (26.6 pF), a 30 kHz corner. The discharge switches are gone from the filter nodes. Each bypass is a transmission gate that is closed while `en` is low, so the filter is emptied (or filled to `vring`) through the bypass by the diode node's own off switch, and the only devices left on a filter node are the bypass halves, whose channels see no voltage. The drop is then the ring's gate leakage times 200 kOhm, the same as before the filter grew, and at the sign-off corners it moves the ring by less than one fine step. Figures after the fix are in `bias-filter-settling.md`.

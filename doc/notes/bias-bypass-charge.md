# Bias bypass too weak for the 26.6 pF filters

## Seen

The first circuit with the 26.6 pF filters kept the 60 uA diode branches and made each bypass a transmission gate of two 1 um devices, with the one-shot stretched to about 1.2 us. In a transient of `kr_bias` with the parked ring as load (schematic, typical, 2026-12-25, scratch deck outside the tree), `vbn` was still 16.6 mV below its operating point when the bypass opened at 1.18 us, and 12.2 mV below at 3 us. With the ring's sensitivities that is about 4 MHz, more than ten fine steps, left to settle through the 200 kOhm resistor with a 5.3 us time constant. Fast and slow were 2.4 MHz and 1.6 MHz off at 3 us.

## Cause

Through the bypass the filter charges from the diode node, so its time constant is the filter capacitance times the diode's output resistance plus the switch's. At 60 uA the `vbn` diode and a 1 um switch come to about 9 kOhm, roughly 250 ns with 26.6 pF, and the last 0.1 mV from a start at 0 V takes about ten time constants. The 60 uA also limits the first part of the rise to about 0.45 us.

## Fix

The output branches now carry 120 uA (`XMON_P` and `XMOP_N` at six times the core, the diodes twice as wide, so `vbn` and `vbp` keep their levels to 0.1 mV), and each half of the bypass is 4 um wide. In the same transient the ring came within one fine step of its settled frequency 729 ns after enable at typical, 538 ns at fast and 646 ns at slow, while the pulse lasts 1.18, 0.95 and 1.25 us. The bias draws 253 uA at typical against 146 uA before, 0.13 mW more (`benches/bias_leak.sp`, ring parked). The `dco_drift` runs with the ring running are in `bias-filter-settling.md`.

# Regulator: a divider on vbn put the slow corner out of regulation

## Seen

The first `kr_ldo` set `vdd_ring` to 1.167 times `vbn` through a resistive divider. In a scratch AC deck (schematic, the regulator with `kr_bias`, a parked ring and a 2.5 kOhm load, not in the tree) the pass device sat in triode at every corner and `vdd_ring` moved more than `vdd_dco`: the rejection read -1.9 dB at typical, -2.2 dB at slow and +4.9 dB at fast. At slow `vdd_ring` read 0.960 V against the 1.157 V it aimed at.

## Cause

`vbn` is an NMOS diode voltage at a large overdrive, and it is highest where the supply is lowest. The first `ldo` bench read it at 0.904 V at typical, 0.991 V at slow and 0.834 V at fast. Any gain on `vbn` that gives the ring enough speed at slow therefore asks for more than the 1.14 V input there.

## Fix

The output now sits a fixed share above `vbn` with no divider: the amplifier's `vbn` input is twice as wide as its feedback input, which gives about 6 % of offset. The level then reads 0.963 V at typical, 1.060 V at slow and 0.889 V at fast, so slow keeps about 80 mV of headroom and the ring keeps its speed there. Without the divider the amplifier sees `vdd_ring` directly, so the divider's thermal noise is gone too.

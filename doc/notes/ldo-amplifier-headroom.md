# Regulator: the amplifier's input pair in triode

## Seen

With the level fixed, the regulator still rejected only 16 dB at typical in the scratch AC deck (schematic, not in the tree). The operating point showed the feedback input at 0.109 V of drain-source voltage against a saturation voltage of 0.166 V. A smaller second-stage NMOS raised its gate to 0.80 V and gave 18.6 dB at typical, but at slow the amplifier's output railed at 0.995 V and the rejection fell to 3 dB.

## Cause

The input pair takes its common mode from `vbn`, so its tail sits 0.45 to 0.6 V above ground, highest at slow. An NMOS second stage holds the amplifier's output at its own gate-source voltage, close to the tail, so the pair ran out of drain voltage. At slow `vbn` is only 0.15 V under the supply, which leaves little room for the loads either.

## Fix

The second stage is a PMOS (`XMD`) whose source sits on the supply, so the amplifier's output sits one PMOS gate-source voltage under `vdd_dco`, as its mirror node does. The PMOS loads are made very wide, so they run in weak inversion with little source-gate voltage, and the pair keeps 0.15 V or more of drain-source voltage at slow. The stage feeds an NMOS mirror and the PMOS diode that drives the pass device.

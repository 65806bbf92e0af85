# Regulator: ringing after a load step

## Seen

With the PMOS second stage and a high-impedance amplifier output, the scratch AC deck (schematic, not in the tree) read 39 dB of rejection at DC and 35 dB at 1 and 3 MHz at typical. A scratch transient with a 200 uA load step showed the output ringing at about 40 MHz, each half cycle about half the one before, at typical and fast. That is a phase margin near 35 degrees.

## Cause

The amplifier's output carried the second stage's gate (0.3 pF) on tens of kOhm, a pole at a few MHz next to the output pole of the 300 pF output capacitor.

## Fix

A PMOS diode (`XMOD`) now loads the amplifier's output. The node is low-ohmic and its pole sits far above the crossover, and the loop's gain comes from the current ratios after it (`XMD` ten times `XMOD`, `XMN2` four times `XMN`, the pass device four times its diode). The output capacitor grew to 400 pF and the amplifier's tail to 180 uA. The load step now settles in two half cycles at typical and fast and without overshoot at slow, and the rejection is 33 to 36 dB at 1 and 3 MHz.

# Bias output too low for light starving

## Seen

The first `kr_bias` set `vbn` to 0.73 V at typical with the output diode at 0.5 um / 1 um and 20 uA. That starves the ring more heavily than intended and costs speed in the slow corner.

## Cause

The diode was too wide for its current, so its overdrive was small.

## Fix

The output diodes are narrow and long (0.9 um / 1.2 um for `vbn`) and run at 60 uA, three times the core current. `vbn` is now about 0.9 V at typical and `vbp` about 0.9 V below VDD. The larger current also lets the outputs recover quickly from the ring's coupling through the starving gates. The block draws 0.17 mW at typical (0.16 mW slow, 0.23 mW fast) and settles to 1% within 16 to 32 ns of `en` rising.

# Lock lost after a band step at the fast corner

## Seen

After the tracking coefficients were scaled from the trim's inverse gain, the `drift_lock` case of the `logic` bench (model, fast parameter set, 2026-12-22) lost lock right after its band step. The integral was shifted by 64.5 codes, while the fast set's true band step is 57.3 codes (18.5 ps against 0.323 ps a code). The fine code landed 7 codes low, the ring ran about 2.3 MHz fast, and the error walked from -5 to -16 steps in eight cycles.

## Cause

Band search measures the band step from counts over 128 reference cycles. At N = 16 one count is 1.95 MHz, so at fast a band step reads about 9.5 counts and the 63-code fine span about 10.4, each to within one count. Their ratio is therefore only good to about a tenth. A frequency step of that size is more than the tracking set (crossover near 1.2 MHz) can absorb inside the 10-step window, whose peak phase error is then near 300 ps, or 19 steps at fast.

## Fix

For 64 cycles after a band step the filter uses the acquisition coefficients, which pull a few codes of error in about twice as fast, and then returns to the trimmed tracking set. The fast case now peaks at 9 steps, typical and slow at 4. The margin at fast is a single step, so a band step error much above a tenth would still drop lock. Longer counts would close that gap at about 2 us of lock time for each doubling.

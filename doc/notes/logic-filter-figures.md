# Tracking filter figures below the planned 1.1 dB and 1.9 MHz

The tracking coefficients follow the plan: crossover 1.2 MHz (alpha = 482/1024) and the integral zero a decade below (rho = 6/1024). The plan quotes 1.1 dB of peaking and 1.9 MHz of bandwidth for this set with a 1.5-cycle loop delay. Our z-domain model, `tests/test_filter_design.py`, gives 0.67 dB and 1.65 MHz at nominal gain, and 0.53 to 0.83 dB and 1.20 to 2.37 MHz for a gain error of 0.75 to 1.33. It models the loop as the logic runs it: e is sampled on the falling edge, fine moves on the next rising edge, and the phase integrates over one reference cycle, so L(z) = K (alpha + rho/(1 - 1/z)) z^-2/(1 - 1/z).

Neither the delay nor the accumulator convention brings the figures to the planned ones. Moving the zero up to about a fifth of the crossover would give about 1.1 dB. We kept the zero a decade below because both sets of figures meet the specification's 2 dB and 1.0 to 4.0 MHz with margin, and the lower peaking costs nothing here. The model bench at every corner is the check that counts.

These figures describe the first tracking set. The set has since been widened to 600/1024 and 12/1024 with a dithered fine code, which gives 2.27 MHz and 0.86 dB in the same model (`doc/notes/loop-tracking-set.md`).

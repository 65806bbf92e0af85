# TDC bench: default truncation error makes the line late

## Seen

A 40 ns run of the first line at typical with ngspice's default time-step control put the taps up to 186 ps later than a run with a 1 ps maximum step, and the error wandered from tap to tap. With `trtol=2` it was still 4 ps a stage. With `trtol=1` it was about 0.8 ps a stage and smooth, and `reltol=1e-4` gave the same at a higher cost.

## Cause

With a 0.32 ns print step the trapezoidal integrator takes steps of about 36 ps across 40 ps edges, and the local truncation error test at the default `trtol=7` lets each stage's edge slip.

## Fix

The bench sets `.option trtol=1`. The remaining error is a gain error of about 2% on the step, well inside the step limits. A 1 ps maximum step would cost about 30 times the run time.

# Gain trim refused a loop gain of 1.45

## Seen

`tests/rtl/tb_gain.sv` with a DCO gain of 1.45 of the design value at N = 16 ended in calibration failure. The trim read a ramp sum of 27 against the 26 expected (1.45 times 17.92).

## Cause

The sum is made of three TDC readings, each rounded to a step, so it is good to about one step in 18. The first accepted range was 11 to 26, whose top sum is a gain of 1.451, so a gain just inside the specification's 1.5 was refused whenever the readings rounded up.

## Fix

The trim now takes the sums that round into 0.6 to 1.5, that is 11 to 27 (0.61 to 1.51). The testbench checks 0.62 and 1.45 for lock and a trimmed gain within 12 %, and 0.50 and 1.70 for calibration failure.

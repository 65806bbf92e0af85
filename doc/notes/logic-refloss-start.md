# False reference loss on a start with lock already high

## Seen

A model run started from the preloaded locked state (`model/top/kr_model_top.sv`, first divider edge one reference cycle after the preload) raised `lost` at the third falling edge of `div` although `ref` ran, so the lock flag fell and the filter held. It happens in about one start phase in four.

## Cause

`kr_refloss` compares the last two samples of the reference Gray count. With `lock` already high, its arm synchroniser is high from the third `div` fall, when `seen_last` still holds its reset value. If the first real sample is also 00, the two agree and a stopped reference is read.

## Fix

A three-stage `primed` shift register in the `div` domain, filled with ones from reset, enables the compare only from the fourth `div` fall, once both samples are real. A start from reset is unchanged, because `div` runs long before lock.

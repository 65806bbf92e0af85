# Band search result lost at the start of acquisition

## Seen

In the first closed-loop run of band search (Icarus, model, typical parameters, N = 16) the search chose band 18, but acquisition started at band 32 and timed out.

## Cause

The search block reset its band and fine outputs to 32 and 64 whenever its run input was low. The sequencer leaves SEARCH in the same edge at which START loads the search result into `band`, so START read the reset value.

## Fix

The search keeps its last band, fine code, integral preset and band step when it stops, and sets band 32 and fine 64 itself at the first trial.

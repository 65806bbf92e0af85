# TDC bubbles: TSPC aperture differs for rising and falling data

## Seen

With one inverting line sampled tap by tap, the typical sweep gave codes with bubbles in 61 of 101 cycles (patterns like `1100 1100 1`), a DNL of 1.2 LSB, and 27 cycles in which some q bit changed between 1 ns and 9 ns after the div edge.

## Cause

The flip-flop's first stage charges its output node `a` through two PMOS in series while `ck` is low, but discharges it through one NMOS at any time. A falling tap must therefore fall about 100 ps before `ck` to read as passed, while a rising tap still reads as passed if it rises up to 85 ps after `ck` (scratch characterisation at typical, 0.6u/0.9u line, 60 fF clock load). Alternate taps of an inverting line move in opposite directions, so every other pair of taps was sampled about 80 ps off. A falling tap caught mid-transition also leaves `a` floating at a middle level while `ck` is high, which discharges the precharged node `b` slowly and flips q several nanoseconds later.

## Fix

Every flip-flop now samples a rising edge. Lines a and b carry the ref edge, lines c and d its complement, and q takes the rising taps only (a and b at even stages, c and d at odd ones). All 32 flip-flops then share one aperture, which shows up only as part of the fixed offset. The falling taps carry the same dummy input load so that every stage sees the same load.

A weak PMOS keeper on `b` gated by `x` was also tried to stop the slow discharge. At 0.15u/0.5u it held `b` against the evaluation, so q read 1 for data rising up to 110 ps after the clock (the whole range tried), and it was dropped.

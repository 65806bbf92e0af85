# Starting phase error of the transistor loop

## Seen

With every block as transistors, the first divider edge after the counters leave reset came 1159 ps before
its reference edge at typical (run of 2026-12-22 03:14, band 18, fine 70). The TDC spans about 330 ps each
way, so the loop spent its first cycles at the rail and acquisition took most of the run. That run was
stopped after 36 minutes of CPU time, still acquiring.

## Cause

The counters count 15 ck edges from the first one after their release and then need about 160 ps to retime
`div`, so with the ring near 1.0 GHz the first divider edge lands about one ck period short of the next
reference edge. Where exactly it lands within that period depends on the ring's phase at the release, which
the bench does not set.

## Fix

`krinor/loop.py` first runs the same deck until the first divider edge (the phase probe), then delays the
counters' release in the bench's d_cosim top by the whole number of ck periods that brings that edge nearest
to 150 ps early. A release one ck period later starts the count one ck edge later, so it moves the first
divider edge by exactly one period. The residual error lies within half a ck period of the target, which is
inside or just outside the TDC's range. A continuous correction, by delaying the ring's start, was tried on
paper and dropped, because the count's start edge can wrap by one period at an unknown point.

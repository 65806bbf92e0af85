# Starting phase error of the transistor loop

## Seen

With every block as transistors, the first divider edge after the counters leave reset came 1159 ps before
its reference edge at typical (run of 2026-12-22 03:14, band 18, fine 70). The TDC spans about 330 ps each
way, so the loop spent its first cycles at the rail and acquisition took most of the run. That run was
stopped after 36 minutes of CPU time, still acquiring.

## Cause

The counters count periods of the static prescaler, which runs from the ring's start because its enable is held high while the counters are in reset. The first divider edge is the fourth `ps` period after the release, retimed on ck, so where it lands against the reference edge depends on the ring's phase and the prescaler's state at the start, which the bench does not set.

## Fix

`krinor/loop.py` first runs the same deck until the first divider edge (the phase probe). The loop run then releases the counters at the same time, which leaves that edge where the probe saw it, and delays the reference source so that the load edge lies the wanted error (about 8 TDC steps, div late) ahead of it. A first version moved the release by whole ck periods instead; a release moves the edge only by whole prescaler periods, and that version started the run 824 ps off (`loop-start-saturated.md`).

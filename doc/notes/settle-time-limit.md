# Settling run stopped by its time limit

## Seen

In the clean-clone CI of commit 2c44088 (2026-12-24, run folder `build/signoff/krinor/spec/settle/typical`) the
settling runs at typical and fast were stopped by signoff's 45-minute limit, the typical one at 3.23 us of simulated time. The run ends by its
cycle count after 16 held NOR cycles, which at typical fall at about 3.8 us. The slow run finished inside the limit.

## Cause

The least-squares gain trim takes 74 reference cycles in place of 12 and waits for a steady integral first, so the
settling run now reaches the NOR switch after about 220 reference cycles. Alone on one thread that run took 43.9 CPU
minutes at typical (`runs/ci-cpu.md`), against 19.8 in the CI of 151aec1, and on a full machine it runs at about 0.9
of a core. The bench's limit had been sized for the old run.

## Fix

The limit went to 90 minutes of wall time first (commit a3bd934), which with the fault check's model runs would
have put CI near its 120 minutes. The run is now shortened instead. Calibration is run in the loop model's cold
start and the logic bench's trim cases, so the settling run loads the trim's result where the sequencer would start
the trim: half a cycle before, the bench writes the trimmed gain (from the corner's DCO fit and a 13-delay TDC fit),
and ACQUIRE goes to QUALIFY on that edge. Three forms were run with `signoff sim signoff/krinor.toml settle`, one
corner a run, on 2026-12-24:

| Form | Corner | Run folder | Result |
|---|---|---|---|
| Trim loaded as the sequencer enters START | fast | `build/work/settle-fast-load` | stopped after 84 cycles. ACQUIRE, which with a trimmed gain asks only for 16 cycles inside the lock window, handed over at +3 steps while the ring still drifted (-1695 ppm, time constant 0.51 us), and the tracking set let the error walk to +8 and sit at +5 with no lock |
| Trim loaded where the trim would start | slow, typical, fast | `build/work/settle-CORNER-load2` | every row met. 129 cycles in acquisition at fast, 113 at typical, waiting for the integral to stop following the ring's drift. Deck 18.8, 28.1 and 33.3 CPU minutes at slow, typical and fast, fits about 7 more |
| As the second, with the ring started settled | slow, typical, fast | `build/work/settle-CORNER-settled` | every row met. 33, 49 and 49 cycles in acquisition, first lock at 0.79, 1.04 and 1.04 us, hold error 21.9, 9.0 and 6.6 ps at slow, typical and fast. Deck 13.8, 18.1 and 18.5 CPU minutes, fits about 6 more |

The first form also showed that ACQUIRE could wait for a centred, steady loop when the gain is already trimmed. That
was tried in the logic bench and kept the 61 verdicts, but the relock after a reference loss took 27 to 36 cycles
longer (170 against 143 at the typical set), so the sequencer keeps its form. The product only re-enters ACQUIRE
with a trimmed gain after RECOVER, with the ring warm and the integral held.

In the third form the ring's drift from its enable counts from ten time constants before the enable, so the run
starts from the ring's settled state as it does from the bias's, and the preset fine code is placed two codes from
the settled code for 1 GHz. This is the state in which a cold start reaches acquisition after its band search.

The loaded gain stands in for the trim's reading. It is computed from the run's own DCO and TDC fits at the
corner, the same as the gain the logic bench's trim cases hold each parameter set to (read within 0.976 to
1.024 of it, `doc/notes/logic-trim-resolution.md`). In the clean-clone CI of bcdb20a the run went through the
states IDLE, BIAS, START, ACQUIRE, QUALIFY, RING, FALLBACK, NOR_CHECK and NOR_MODE at every corner, and never
entered TRIM, so the load took effect at each corner (`trace.txt` of `build/signoff/krinor/spec/settle/CORNER`).
The loaded gains were 60, 73 and 86 in Q2.6 at slow, typical and fast.

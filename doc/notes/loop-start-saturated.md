# Transistor run starts outside the TDC's reach

## Seen

Every `loop` run of 2026-12-22 at typical (`build/work/loop/lm` at 20:27, `build/coord/loop-typical` at 20:42, and the clean-clone CI run) read an error of -16, a TDC code with no ones, in every cycle after the preload, and the tracking filter walked the fine code up by about one code a cycle from 86.

The loop deck of the 20:42 run was rerun to 56 ns with the edges, the TDC's taps and the counters' controls saved (`build/work/loop/diag1`, schematic, typical, 2026-12-22 23:36). Its edges:

| Edge | Phase probe | Loop deck |
|---|---|---|
| counters released by the bench top | 1.0 ns | 2.0 ns |
| first ck edge after the release | 1.757 ns | 2.755 ns |
| reference edge 2, the load edge | 18.157 ns | 18.738 ns |
| first divider edge | 17.914 ns | 17.914 ns |

The first divider edge came 824 ps before the load edge, so every tap read low, and the logic's first update (at 34.75 ns) took an error of -16. The probe had planned it 176 ps after the load edge.

## Cause

The phase plan assumed that a release one ck period later moves the first divider edge by one period. It does not. The counters are clocked by the static prescaler's output `ps`, and `kr_counters` holds the static prescaler's enable high while the counters are in reset, so `ps` runs with the ring from the start (in the loop deck it rises at 0.966, 4.965 and 8.965 ns, before the release at 2.0 ns). The first divider edge is the fourth `ps` period after the release, retimed on ck. A later release moves it only when it passes a `ps` edge, and then by four ck periods. The plan moved the release by one period and, to make up for that period, delayed the reference by only 0.58 ns, so the reference came 1.0 ns later than it should have.

## Fix

The run now releases the counters at the probe's time, takes the probe's first divider edge as fixed, and moves only the reference source (`phase_plan` in `krinor/loop.py`). The reference is delayed so that reference edge 2, where the state is loaded, lies exactly the wanted error ahead of that divider edge. The delay may be negative (-0.42 ns in the case above), since the source starts at 2 ns. After the run the mode compares the first divider offset with the plan and fails if they differ by more than three TDC steps. The tests in `tests/test_loop.py` check the plan on the edges above, with the error of either sign.

# Switch to the NOR counter on the edge that lost lock

## Seen

The whole transistor loop at slow (the `loop` bench run once with the preset typed in as band 7, fine 85, schematic) locked at 722 ns, but the ring was still drifting and the edge offset walked to -222 ps. The lock flag fell on the same reference edge at which `sel_nor` rose (1.010 us), and the divider then ran 18 cycles in NOR mode with the flag low, because nothing acted on a loss of lock after the hand-over.

## Cause

The sequencer decided the switch from the lock flag as registered in the previous cycle, while the detector dropped the flag in the same edge. After the switch, NOR mode did not watch the lock flag at all.

## Fix

The NOR check ends in NOR mode only when the detector's next value keeps lock, and it goes back to FALLBACK when lock is low. A loss of lock in NOR mode leaves through NOR_LEAVE to the static counter, and 64 cycles without lock send the output to bypass and restart. The `logic` bench's `nor_switch_edge` case places a phase jump of 30 steps so that the fourth cycle outside the window lands on each of the edges around the end of the check window, and checks that `sel_nor` never rises on an edge where lock falls and that the NOR counter is never kept for 12 cycles without lock. The ring drift itself is covered by the longer run-in before band search (`runs/ring-drift.md`).

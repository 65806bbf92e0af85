# Preset fine code wrapped by the FINE register

A closed-loop run at half the nominal DCO gain took 1,619 cycles to lock instead of about 170, slipping cycles with the TDC at both rails for most of that time. The testbench had scaled only the fine step, so the band step no longer fitted inside the fine range, and the computed preset fine code came out at 131. FINE holds seven bits and ignores bit 7 of a write, so the loop started from fine code 3, 116 steps from lock.

The gain testbench now scales the band and fine steps together, as a process corner does, and the preset helper fails when it computes a band or fine code out of range. The wrap itself is the documented behaviour of FINE, so the fix is on the writer's side.

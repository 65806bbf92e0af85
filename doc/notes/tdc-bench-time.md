# TDC bench takes about 10 minutes a corner

## Seen

The tdc bench (101 cycles of 16 ns, four lines, 32 flip-flops, `trtol=1`) took 9.9 CPU minutes at typical, 9.2 at slow and 11.1 at fast with `signoff sim` (`build/signoff/tdc-CORNER`, 2026-12-22, on a shared machine), against an aim of about 5 minutes.

## Cause

Each cycle has four groups of edges that the tight truncation error resolves at about 1 ps, and the devices are PSP models. Dropping `trtol=1` would roughly halve the time but makes the line up to 100 ps late (see the time-step note).

## Fix

None yet. The bench stays within its 20-minute allowance in `krinor.toml`. A coarser sweep (fewer cycles) would meet the aim at the cost of step and DNL resolution.

At ss and -40 C the same deck ran out of its 20 minutes in the linear solver, which the node shunt now set in the deck cures (`tdc-slow-cold.md`). With the shunt the bench took 9.8 CPU minutes at typical, 11.4 at slow, 9.8 at fast and 7.8 at the slow-and-cold crossing (`build/work/blocks/r2/tdc-CORNER-rshunt`, 2026-12-22 and 23, with a load average of 5 to 7 on the machine).

These times are of the bench before eab5ffa, which sweeps 101 cycles upwards only. The present bench adds 50 cycles going down, and it has not been timed yet.

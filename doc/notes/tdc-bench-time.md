# TDC bench takes about 10 minutes a corner

## Seen

The tdc bench (101 cycles of 16 ns, four lines, 32 flip-flops, `trtol=1`) took 9.9 CPU minutes at typical, 9.2 at slow and 11.1 at fast with `signoff sim` (`build/signoff/tdc-CORNER`, 2026-12-22, on a shared machine), against an aim of about 5 minutes.

## Cause

Each cycle has four groups of edges that the tight truncation error resolves at about 1 ps, and the devices are PSP models. Dropping `trtol=1` would roughly halve the time but makes the line up to 100 ps late (see the time-step note).

## Fix

None yet. The bench stays within its 20-minute allowance in `krinor.toml`. A coarser sweep (fewer cycles) would meet the aim at the cost of step and DNL resolution.

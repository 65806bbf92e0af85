# Sequencer stuck in acquisition with a short lock count

## Seen

With TIMING.LOCK_CODE at 0 or 1 (a lock count of 4 or 8) the settling run stayed in ACQUIRE for 800 ns with the error within one step (settle bench at typical and slow, 2026-12-22).

## Cause

The lock detector's good-cycle count stopped at the lock count, while the sequencer leaves acquisition only once that count reaches 16 (`settled`).

## Fix

The count runs on until it has reached both the lock count and 16.

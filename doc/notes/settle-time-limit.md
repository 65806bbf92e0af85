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

The limit is 90 minutes of wall time (commit a3bd934). The run itself is still ended by its cycle count. A shorter
run would start the trim from a loaded acquisition state, as the transistor run starts from a loaded lock.

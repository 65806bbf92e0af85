# Settling run slowed by the TDC and the bridged ring

## Seen

The settling run at typical first ran to its end by hand (2026-12-22 21:43, `build/work/coord/settle-rerun`, schematic): 1.83 us of circuit time from reset and about 33 CPU minutes for the deck alone, with the fits on top. The command's own 28-minute budget stopped the same run in CI, so no corner had figures from the bench.

## Cause

Two things set the cost: how many reference cycles the run simulates, and what each cycle costs once the ring's edges reach the transistor multiplexer.

The run went through 114 reference cycles. From a preset 5 codes off lock it spent 33 cycles in acquisition, 17 in qualification with a lock count of 16, and 21 in NOR mode, of which the figures count 16. The register writes took five cycles before the bias settle began.

Timed copies of the typical deck in `build/work/settle/` (schematic, 2026-12-22/23, beside six to eight other simulations) split the cost per cycle:

| Copy | What it showed |
|---|---|
| `base`, 600 ns | 7 to 10 CPU seconds a reference cycle before the ring reaches the multiplexer. Each Newton iteration evaluates the TDC's 600 or so PSP devices, and between edges the 40 ps largest step sets most of the 33 time points a nanosecond. |
| `full250`, `cos250`, `cos40` | 50 to 60 CPU seconds a cycle once the ring runs into the multiplexer. Each ck edge takes the buffer, the multiplexer and the spine buffer with its 0.3 pF through 100 to 150 Newton iterations (`micro/mux.cir` alone: 216 iterations a nanosecond), and each of them evaluates the TDC as well. A d_cosim output delay of 40 or 250 ps, which stops the co-simulation cutting the time step at every ck edge, did not change this. |
| `tdcsweep` | The TDC alone with `div` swept across `ref` in 6.25 ps steps. With a 20 or 40 ps largest step it reads an offset of -3.4 and -3.2 ps and departs from a straight line by 0.37 and 0.44 codes rms. With 100 or 250 ps the offset moves to +5.6 and +6.1 ps and the departure grows to 1.0 code, and the delay through the kit buffers in front of it moves by up to 6.8 ps. |
| `t250`, `t1n` | A 250 ps or 1 ns largest step made the first 600 ns 38% cheaper and kept every TDC code of that short run, but the sweep above shows that it moves the TDC's timing. |

## Fix

- The bench top writes enable with the reset release and the other registers during the bias settle, which loads the presets on every cycle. The settle, lock count and NOR window are the shortest the registers allow (8, 4 and 4 cycles). `kr_lockdet` still waits for 16 good cycles before the gain trim, so the short lock count only shortens the qualification after it.
- The preset is 2 codes above the fit's code for 1 GHz. The fitted ring and the loop's lock code differ by about a code, so the loop starts 2 to 3 codes off lock.
- The run ends when 16 whole NOR cycles are complete (`stop_held(16)` is 17 edges with `sel_nor` high), which is exactly what `nor_cycles` counts. `tests/test_loop.py` checks both that count and that one edge fewer fails.
- `ck` reaches the multiplexer only while a hand-over runs and for two reference cycles after `ring_ack` answers. Nothing in the multiplexer or the spine reaches the loop, since they have their own supplies and the ring and divider are in the logic top, so the loop sees the same edges with or without them. The spine is therefore still after those two cycles, and the output's pulse widths come from the transistor run (`loop`).
- The largest step stays at 40 ps, because a larger one moves the TDC's timing by about 9 ps.
- The command has no wall-time budget of its own. The deck ends on its cycle count (at most 320 reference cycles since the trim takes 74 cycles, 200 before), the fits on theirs, and signoff's bench `minutes` bound the whole.

With the old ring and bias the fixed deck ran in 921 CPU seconds (`build/work/settle/gate40`, typical, schematic, full machine): 84 reference cycles to 1.35 us, nor_cycles 16, lock_drops 0, hold_error_ps 39.3, switch_error_ps 34.1. The four cycles with the ring in the multiplexer cost 120 s of it.

The bench itself (`signoff sim signoff/krinor.toml settle --corner CORNER --out build/signoff/settle-CORNER`, 2026-12-23 00:46 to 00:55, schematic, the ring and bias of the 00:34 landing with the fine DAC before 01:11, full machine) gave:

| Corner | Reference cycles | CPU (deck and fits) | nor_cycles | lock_drops | hold_error_ps | switch_error_ps |
|---|---|---|---|---|---|---|
| typical | 94 | 15.5 + 5.3 min | 16 | 0 | 15.9 | 15.9 |
| slow | 84 | 12.8 + 5.2 min | 16 | 0 | 22.3 | 22.1 |
| fast | 134 | 21.0 + 5.9 min | 16 | 0 | 41.6 | 41.6 |

Fast takes longest because its fitted ring drifts by -1749 ppm with a 0.43 us time constant after enable. The loop follows that drift with an error of 2 to 5 steps, and the sequencer waits in acquisition (57 cycles) and qualification (19 cycles) until the drift has slowed enough for the error to come within the window.

On the fine DAC of 01:20 (L = 0.215 um, `build/signoff/settle-CORNER-2`) typical gave 16, 0, 74.9 ps and 72.1 ps in 18.0 CPU minutes and slow 16, 0, 13.5 ps and 13.5 ps in 17.1. At typical the offset stayed near +65 ps after the gain trim, with the fine code on one side of the lock code while the tracking integral crept towards it, so the hold error is larger there but still within the specification's 150 ps. Fast on that DAC reached the cap of 160 cycles then in force, 12 cycles after the NOR switch, and failed; the cap is now 200. No run was made on the DAC of 01:32 (L = 0.21 um).

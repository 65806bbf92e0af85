# Loop model: a step on the ring's supply

In `kr_pll` the ring sits on `vdd_dco` and its bias on `vdd_bias`, and the bias filters `vbp` to its own supply. A step on `vdd_dco` alone therefore moves the ring's inverters and the sources of its starving PMOS, while their gates stay where the bias holds them. The `dco` bench measures the pushing with the ring and the bias on one supply (13.0 to 15.7 MHz per 10 mV, `runs/crossings-dco.md`), which leaves that term out. The `model` bench now measures the pushing as the loop sees it and steps the model's ring by it in lock.

## Pushing fit

`fit.pushing` runs one deck of two rings at the corner's codes for 1 GHz from the DCO fit, each with its own `kr_bias` on the corner's supply, at a largest time step of 10 ps. Ring 0 has its supply stepped by +10 mV at 24 ns (100 ps edge). Ring 1 runs 10 mV high from the start, so its `vbp` sits at the bias's own level, as it does once the bias filter has relaxed after a step. The frequencies come from straight-line fits of the rising edges in two windows, 10 to 24 ns and 26 to 42 ns.

| Field | Meaning |
|---|---|
| `pushing_hz_per_v` | ring 1 in the first window against ring 0 in the first window, over the step; the model uses this one |
| `step_hz_per_v` | ring 0 across its own step |
| `lag_share` | change between the two halves of the second window, as a share of the step's change; above 5 % the fit fails, since the deck is too short to fit a time constant |
| `vbp_follow_share` | how far `vbp` of ring 0 followed the step, as a share of the step |
| `tau_ns` | 0: the model applies the step at once |

At every corner the stepped ring reached its new frequency within the first half of the window (lag share 2.0 % or less), so the model's ring moves at once. `vbp` followed 12 to 16 % of the step through the gate capacitance of the starving PMOS, and it relaxes through the bias's 200 kOhm filter over about half a microsecond, which the deck is too short to show. The held ring gives the relaxed end of that. The model takes the held ring's figure, which lies above the instant response by 0.8 % at typical and 5.9 % at fast, and 3.8 % below it at slow. So at slow the model's ring moves a few percent less than the transistor ring does in the first half microsecond after the step, which is where the error peaks. A 1 mV step held there with 9 TDC steps of peak error against the detector's 10, so that difference could decide the 1 mV case at slow. It was not run with the instant figure.

The rings run without the loop's loads, which sit behind the tap buffer on their own supplies. One loaded deck at typical (both prescalers, the counters and the multiplexer on each ring, same codes and step) read 17.023 MHz per 10 mV against 17.018 without them, and took 244 CPU seconds against 22 (`build/work/push-try1` and `build/work/push-try3`, scratch decks through the header and netlist of `build/work/model-before-typical`, schematic, commit 38880dc with the fit added).

Since `kr_ldo`, each ring of the deck sits on a regulator of its own and the step is on `vdd_dco`. The windows moved to 40 to 60 ns and 62 to 96 ns, with the step at 60 ns, and `pushing_hz_per_v` is the larger of the held and the stepped figure (`ldo-design.md`). The figures below are from before the regulator.

## Model

`kr_dco_model` adds `pushing_hz_per_v` times the step to its frequency from the step's time on, in every band. The pushing is taken at 1 GHz, so at N = 12 (750 MHz) the model steps the ring by the same number of hertz. If the ring's pushing scales with its frequency, N = 12 is stepped about a third too hard. That was not measured.

Each step run starts cold in NOR mode, as the lock runs do, waits 4 us after lock in mode, steps the supply at a reference edge and runs 6 us more. A step is held when the lock flag stays high, the output stays on the ring in NOR mode, and the ring's frequency over every reference period stays within 0.5 % of N times 62.5 MHz. Each run prints the peak TDC reading and the peak shift of the divider edge from its mean over the microsecond before the step, both read up to the flag's fall, since after it the loop searches again.

`supply_step_held_mv` is the largest of 2 and 20 mV held up and down at N = 12 and 16, where a size counts only if every smaller one held too. `supply_step_small_held_mv` is the same for 0.5 and 1 mV. Neither is a row.

## Results

Every figure is from the model with the block fits of its own run (schematic blocks, the NOR counter extracted), `signoff sim signoff/krinor.toml model --corner CORNER -j 1 --out build/work/RUN`, run folder `build/work/RUN/spec/model/CORNER`.

| Corner, run | Band, fine | Pushing, MHz per 10 mV (held / stepped) | `vbp` follow | Lag share | `supply_step_held_mv` | `supply_step_small_held_mv` |
|---|---|---|---|---|---|---|
| typical, `model-supply-typical2` (d58ab67) | 18, 91 | 17.02 / 16.89 | 13.7 % | 1.0 % | 0 | 0.5 |
| slow, `model-supply-slow` (d58ab67) | 7, 108 | 16.92 / 17.58 | 11.9 % | 2.0 % | 0 | 1 |
| fast, `model-supply-fast` (d58ab67) | 36, 61 | 15.39 / 14.53 | 16.0 % | -0.1 % | 0 | 0.5 |

Against the `dco` bench, where the bias moves with the ring's supply (13.25 MHz per 10 mV at typical and 15.72 at slow, at fine 64 with the circuits of 2026-12-23 00:34, `runs/crossings-dco.md`), the bias on its own supply adds about 28 % at typical and 8 % at slow.

Step runs at typical (`model-supply-typical2`, d58ab67). The first typical run (`model-supply-typical`, 9ef051d) ran the 2 and 20 mV steps alone and printed the same outcomes, with its peak shift taken over the whole 6 us.

| Step | N | Peak error, TDC steps | Peak divider shift | Flag | Left NOR mode | Largest output deviation |
|---|---|---|---|---|---|---|
| +0.5 mV | 12 | 7 | 151 ps | held | no | 0.137 % |
| -0.5 mV | 12 | 6 | 121 ps | held | no | 0.114 % |
| +1 mV | 12 | 12 | 269 ps before the fall | fell | yes | 43.0 % |
| -1 mV | 12 | 11 | 245 ps before the fall | fell | yes | 42.5 % |
| +2 mV | 12 | 16 | 428 ps before the fall | fell 8 periods after the step | yes | 43.2 % |
| -2 mV | 12 | 16 | 408 ps before the fall | fell 8 periods after | yes | 42.3 % |
| +20 mV | 12 | 16 | 3334 ps before the fall | fell 5 periods after | yes | 4.92 % |
| -20 mV | 12 | 16 | 3624 ps before the fall | fell 5 periods after | yes | 38.2 % |
| +0.5 mV | 16 | 5 | 94 ps | held | no | 0.087 % |
| -0.5 mV | 16 | 4 | 98 ps | held | no | 0.083 % |
| +1 mV | 16 | 9 | 183 ps | held | no | 0.172 % |
| -1 mV | 16 | 9 | 201 ps | held | no | 0.168 % |
| +2 mV | 16 | 14 | 311 ps before the fall | fell 9 periods after | yes | 26.7 % |
| -2 mV | 16 | 15 | 352 ps before the fall | fell 10 periods after | yes | 27.3 % |
| +20 mV | 16 | 16 | 2484 ps before the fall | fell 5 periods after | yes | 3.87 % |
| -20 mV | 16 | 16 | 2675 ps before the fall | fell 5 periods after | yes | 30.4 % |

Step runs at slow (`model-supply-slow`, d58ab67):

| Step | N | Peak error, TDC steps | Peak divider shift | Flag | Left NOR mode | Largest output deviation |
|---|---|---|---|---|---|---|
| +0.5 mV | 12 | 5 | 156 ps | held | no | 0.110 % |
| -0.5 mV | 12 | 4 | 103 ps | held | no | 0.116 % |
| +1 mV | 12 | 9 | 282 ps | held | no | 0.223 % |
| -1 mV | 12 | 8 | 234 ps | held | no | 0.229 % |
| +2 mV | 12 | 14 | 469 ps before the fall | fell | yes | 33.3 % |
| -2 mV | 12 | 14 | 429 ps before the fall | fell | yes | 34.2 % |
| +20 mV | 12 | 16 | 3266 ps before the fall | fell | yes | 4.89 % |
| -20 mV | 12 | 16 | 3536 ps before the fall | fell | yes | 38.3 % |
| +0.5 mV | 16 | 3 | 71 ps | held | no | 0.087 % |
| -0.5 mV | 16 | 4 | 120 ps | held | no | 0.083 % |
| +1 mV | 16 | 6 | 167 ps | held | no | 0.171 % |
| -1 mV | 16 | 7 | 221 ps | held | no | 0.167 % |
| +2 mV | 16 | 12 | 357 ps before the fall | fell | yes | 50.0 % |
| -2 mV | 16 | 12 | 391 ps before the fall | fell | yes | 50.7 % |
| +20 mV | 16 | 16 | 2432 ps before the fall | fell | yes | 3.78 % |
| -20 mV | 16 | 16 | 2593 ps before the fall | fell | yes | 53.7 % |

Step runs at fast (`model-supply-fast`, d58ab67). Every 2 mV and 20 mV step fell, as at slow, with 16 TDC steps of peak error.

| Step | N | Peak error, TDC steps | Peak divider shift | Flag | Left NOR mode | Largest output deviation |
|---|---|---|---|---|---|---|
| +0.5 mV | 12 | 6 | 94 ps | held | no | 0.106 % |
| -0.5 mV | 12 | 8 | 136 ps | held | no | 0.099 % |
| +1 mV | 12 | 12 | 205 ps before the fall | fell | yes | 43.6 % |
| -1 mV | 12 | 13 | 229 ps before the fall | fell | yes | 43.2 % |
| +2 mV | 12 | 16 | 366 ps before the fall | fell | yes | 43.8 % |
| -2 mV | 12 | 16 | 372 ps before the fall | fell | yes | 43.0 % |
| +20 mV | 12 | 16 | 3023 ps before the fall | fell | yes | 4.43 % |
| -20 mV | 12 | 16 | 3309 ps before the fall | fell | yes | 39.3 % |
| +0.5 mV | 16 | 6 | 90 ps | held | no | 0.079 % |
| -0.5 mV | 16 | 6 | 102 ps | held | no | 0.075 % |
| +1 mV | 16 | 11 | 175 ps | held | no | 0.156 % |
| -1 mV | 16 | 11 | 188 ps before the fall | fell | yes | 17.9 % |
| +2 mV | 16 | 16 | 275 ps before the fall | fell | yes | 17.4 % |
| -2 mV | 16 | 16 | 287 ps before the fall | fell | yes | 18.0 % |
| +20 mV | 16 | 16 | 2281 ps before the fall | fell | yes | 3.43 % |
| -20 mV | 16 | 16 | 2418 ps before the fall | fell | yes | 20.8 % |

The deviations of the runs that fell come from the band search that follows, not from the step. N = 12 is the worst divide. A 1 mV step is lost there either way at typical and fast, so the IP tolerates 0.5 mV steps on `vdd_dco` at every corner in the model.

## Failure: 2 mV on the ring's supply throws the loop out of lock

The loop does not hold a 2 mV step at any corner, either way, at N = 12 or 16, and at typical and fast it loses a 1 mV step at N = 12. With the bias on its own supply the ring pushes 1.7 MHz per millivolt, so 2 mV moves it 3.4 MHz, while the trimmed proportional path corrects about 0.16 MHz a TDC step. The error stays beyond the lock detector's 10 steps for four cycles before the integral catches up, so the flag falls 8 to 10 reference periods after the step at typical, and the sequencer sends the output back to the reference and searches the band again. This is fault V3 of `doc/design_review.rst`.

The circuit is not changed here. The fix lies in the ring's supply rejection: `vbp` decoupled to the ring's own supply, then a regulated ring supply or a ring that starves harder, with at least 28 dB of rejection (W4). Until then the datasheet must give the supply step the IP tolerates, 0.5 mV on `vdd_dco` from the model at every corner (`supply_step_small_held_mv`, 0.5 at typical and fast, 1 at slow).

## Runs

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml model --corner typical -j 1 --out build/work/model-before-typical` at 38880dc | `build/work/model-before-typical/spec/model/typical` | typical | 18.0 min (GNU `time`, user+sys), 17.9 min by the bench's own count | lock_us 15.58, bandwidth_mhz 1.565, peaking_db 0.5673, flag_drop_periods 2.167, holdover_pct 0.02855, jitter_ps 13.15 |
| `python3 build/work/try_push.py` (scratch script calling `fit.pushing` with loads, before the bare rings) | `build/work/push-try1` | typical | first attempt failed at once (no `.spiceinit` with the kit's OSDI models outside signoff); then 4.1 min | 17.023 / 16.893 MHz per 10 mV, lag 1.0 %, `vbp` follow 13.7 % |
| scratch deck, bare rings, 40 ps | `build/work/push-try2` | typical | 0.19 min | 16.83 / 16.67 MHz per 10 mV, 995 MHz (the step's speed error) |
| scratch deck, bare rings, 10 ps | `build/work/push-try3` | typical | 0.37 min | 17.018 / 16.888 MHz per 10 mV |
| scratch deck, bare rings, 20 ps | `build/work/push-try4` | typical | 0.24 min | 16.98 / 16.86 MHz per 10 mV |
| `signoff sim signoff/krinor.toml model --corner typical -j 1 --out build/work/model-supply-typical` at 9ef051d | `build/work/model-supply-typical/spec/model/typical` | typical | 15.7 min (GNU `time`), 15.6 min by the bench's count; pushing fit 0.36, step runs 0.01 | the six rows as before, unchanged; supply_step_held_mv 0 |
| `signoff sim signoff/krinor.toml model --corner typical -j 1 --out build/work/model-supply-typical2` at d58ab67 | `build/work/model-supply-typical2/spec/model/typical` | typical | 17.3 min (GNU `time`), 17.3 min by the bench's count; pushing fit 0.58 (the same deck as in the first typical run, which took 0.36), step runs 0.02 | the six rows as before, unchanged; supply_step_held_mv 0, supply_step_small_held_mv 0.5 |
| `signoff sim signoff/krinor.toml model --corner fast -j 1 --out build/work/model-supply-fast` at d58ab67 | `build/work/model-supply-fast/spec/model/fast` | fast | 17.6 min (GNU `time`), 17.6 min by the bench's count; pushing fit 0.41, step runs 0.02 | lock_us 17.45, bandwidth_mhz 1.533, peaking_db 0.597, flag_drop_periods 2.168, holdover_pct 0.003838, jitter_ps 9.924; supply_step_held_mv 0, supply_step_small_held_mv 0.5 |
| `signoff sim signoff/krinor.toml model --corner slow -j 1 --out build/work/model-supply-slow` at d58ab67 | `build/work/model-supply-slow/spec/model/slow` | slow | 17.8 min (GNU `time`), 17.8 min by the bench's count; pushing fit 0.40, step runs 0.02 | lock_us 17.71, bandwidth_mhz 1.626, peaking_db 0.7834, flag_drop_periods 2.168, holdover_pct 0.002994, jitter_ps 10.39; supply_step_held_mv 0, supply_step_small_held_mv 1 |

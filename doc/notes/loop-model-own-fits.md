# Loop comparison on the model bench's own fits

## Design

The `loop` bench judges its transistor run against the model that the `model` bench runs at the same corner. It
runs the same block fits (`model.fit_blocks`: the DCO, the divider and the TDC) before its init run, takes its band
table from that DCO fit, and keeps only its own 13-delay TDC fit for the loaded gain and the phase plan. After the
run, the model starts from three things the run gives: the loaded band, the loaded gain and the first divider
offset as the phase error. Its fine code and integral are its own lock code at that band, the code whose period in
the model's table lies nearest 1/(N f_ref). The run's later offsets are what the model is compared with and nothing
else. `model_error_pct` is the largest difference over the run's cycles, as a share of the starting phase error
(`krinor.loop.own_state`, state in `loop_state.json`).

The comparison of the earlier benches, with the model's ring scaled to the run's own frequency, the divider delays
taken from the run and the TDC offset fitted to the codes the run read, is still printed as
`model_refit_error_pct` (state in `loop_refit_state.json`). No row reads it.

## Seen

Before the first run we replayed the judged comparison on the transistor runs of the clean-clone CI of bcdb20a,
whose circuits are the present ones, with the block fits of that CI's `model` bench at each corner
(`build/work/preview.py`, folders `build/work/preview/CORNER`). It gave 24.9 % at typical, 8.5 % at slow and 17.1 %
at fast, so typical misses the 20 % of `loop_model_agreement`. The re-fitted comparison on the same states gave
9.12, 5.16 and 9.05 %, the figures of that CI.

## Cause

We replaced one of the model's fits at a time with what the run gave (`build/work/diag.py`, `build/work/diag2.py`,
same states):

| Model fits, with | typical | slow | fast |
|---|---|---|---|
| nothing replaced | 24.9 % | 8.5 % | 17.1 % |
| the TDC offset the run's logic read | 14.9 % | 17.1 % | 3.1 % |
| the TDC step and offset of the run | 14.9 % | 14.4 % | 4.9 % |
| the divider delays of the run, the NOR counter's included | 22.0 % | 7.7 % | 15.0 % |
| the fine step of the init run | 39.6 % | 22.4 % | 17.1 % |
| the TDC offset and the fine step of the run | 25.6 % | 5.5 % | 3.1 % |
| nothing replaced, integral at the fractional lock code | 28.7 % | 8.5 % | 21.0 % |

Two things set the figure. The first is the TDC offset. The model's TDC fit drives `div` from kit buffers and reads
-0.2, +3.5 and +6.7 ps at typical, slow and fast, while the run's logic read -37.6, -48.2 and -26.9 ps
(`tdc-offset.md` has the bench's figures). The model therefore settles about 40 ps from where the transistors
settle, which is a fifth of the 8-step start. The second is the start itself. Both the run and the model start on a
whole fine code, so each ring stands off N f_ref by up to half a code (the run by +0.37, -0.47 and -0.32 codes, the
model by -0.05, -0.28 and -0.06). Half a code at typical is 200 kHz, or 3.2 ps of phase a reference cycle, and over
twelve cycles the two starts alone part by tens of picoseconds. This is why the fine step moves the figure so much:
it moves the model's lock code by three codes and with it the start's residue.

The divider fit ran the counters on the static prescaler only, so the model took the static delay for the NOR
counter as well, 5 ps slower than the run's NOR counter at typical.

## Attempts

The transistor run is `signoff sim signoff/krinor.toml loop --corner typical -j 1 --out build/work/loop-typ` on
ca4cfbb (2026-12-24, schematic with the extracted NOR counter). Every other row of the bench was met in it, and the
re-fitted comparison gave 9.12 %. The later attempts compare the model with the same run, from its `loop_state.json`,
with one fit changed (`build/work/replay.py`, folders `build/work/replay/NAME`).

| Attempt | Change | typical |
|---|---|---|
| 1 | the judged comparison as built, on the fits of the bench's own `fit_blocks` | 22.84 % |
| 2 | the divider fit runs the counters with `run_nor` high and `sel_nor` raised at 30 ns and gives the NOR counter's delay as well (159.0 ps against the run's 155.0 ps at typical, `build/work/fitb-typical/divider`) | 21.13 % |

The second form of the divider fit read 227.2 ps static and 220.7 ps NOR at slow (`build/work/fitb-slow/divider`),
but at fast its deck found no operating point ("Timestep too small", at `xb0_band5.net1`, `build/work/fitb-fast/divider`),
the failure that `fit-operating-point.md` describes, now with `run_nor` high. It ran 97 to 119 s against 48 s, and it
was not kept. The divider fit is the committed one, and the model takes the static delay for the NOR counter.

The row stays unmet at typical after two attempts. Its best figure is 21.1 %, from a fit that is not committed, and the bench as committed gives 22.8 %. The slow and fast corners were not
run with this bench. The replay of the CI runs above gives 8.5 % and 17.1 % there.

With the TDC offset the run's logic read, the same run gives 12.5 %. The offset is the TDC fit's, which drives `div`
from kit buffers where the loop drives it from the counters. We leave that fit alone here, because it is being
rebuilt to drive `div` as the counters do and to sweep both ways. The figure must be taken again once it lands.

## Runs

| Command | Run folder | Corner | CPU | Figures |
|---|---|---|---|---|
| `signoff sim signoff/krinor.toml loop --corner typical -j 1 --out build/work/loop-typ` (ca4cfbb) | `build/work/loop-typ/spec/loop/typical` | typical | 39.8 min (model fits 5.0, init, probe and loop deck 33.5, the rest 1.3) | count_errors 0, sign_errors 0, nor_periods 4, min_pulse_pct 46.89, power_mw 2.949, model_error_pct 22.84 (missed), model_refit_error_pct 9.12 |
| `python3 build/work/preview.py typical slow fast` on the CI states of bcdb20a | `build/work/preview/CORNER` | all three | under a minute each | judged 24.9, 8.5 and 17.1 %, re-fitted 9.12, 5.16 and 9.05 % |
| `python3 build/work/replay.py NAME CHANGES` on the state of `loop-typ` | `build/work/replay/NAME` | typical | under a minute each | as in the tables above |
| divider fit of the second form, by `krinor.fit.divider` on the CI header and netlist | `build/work/fitb-CORNER/divider` | typical, slow, fast | 118.8, 97.3 and 21.4 s | as above; failed at fast |

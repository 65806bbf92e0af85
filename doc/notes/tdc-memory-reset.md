# TDC flip-flop memory: reset of x before each sample

## Seen

With the keeper off from before `ck` (`tdc-hysteresis.md`), the TDC still remembered its last code. The `model` bench's TDC fit read boundary widths of 0.447, 0.759 and 0.940 steps at typical, slow and fast. At slow the `model` bench's jitter row read 15.44 ps against its limit of 15 ps (schematic fits, run folder `build/work/model2-slow/spec/model/slow` of a copy of the tree at 9999c56), and the cycle-level run on that folder gave 11.5 ps with the width set to 0 (`python3 -m krinor.cycle --set 600,12,1 --without width FOLDER`). In the review's up and down cycles with the same line and `ck` timing (`doc/design_review.rst`, X1), `x` started the decision at 1.2 V after a 0 and at 0 V after a 1. For a tap within about 7 ps of the aperture, `b` stopped part way (0.55 to 0.65 V), `x` drifted from its old level while the keeper was off, and the keeper then restored the old value.

## Cause

`x` floats while `ck` is low and the keeper is off, so it holds the last decision into the next one. A flip-flop caught near its threshold resolves towards that old level, which is the width the fit reads. The keeper comments claimed that the keeper being off kept the old state out of the decision. That was only true of the keeper's own stack nodes, not of `x`.

## Fix

Two series PMOS from VDD (`MP9` gated by `keep`, `MP10` by `ck`, 0.6u/0.13u each) pull `x` high in the part of the keeper-off window before `ck` rises. Every decision then starts from `x` high, and a flip-flop caught near its threshold resolves the same way whatever it held. q pulses low before each sample, which the logic never reads because it takes the count on the falling edge of ref. In the review's scratch copy a 0.3u pair left the reset incomplete.

The reset moved the line's centre. Its gates add 0.6u to the 1.5u of each flip-flop's `ck` load, so the clock driver (`kr_tdc_invd`) grew by the same 1.4 times, to 3.4u/5.1u. That raised the offsets by 14, 29 and 12 ps (typical, slow, fast), and one more offset load and a `kr_tdc_trim` on `o4` took most of it back. One load moves fast by 10 ps, and a trim moves typical by 5 ps and fast by 4 ps. The driver moves slow by more steps than the loads do. From the measured shift of a load, no count of loads alone would bring all three corners nearer the middle than the 0.38 step that the reset left, and a second trim moved typical to -0.35 step.

## Result

TDC fit, short form as the `model` bench runs it, schematic, run folders in `runs/tdc.md`:

| Corner | Width before | Width after (resolution) | Offset before, up / down | Offset after, up / down | Step after |
|---|---|---|---|---|---|
| typical | 0.447 | 0.043 (0.149) | +0.90 / -9.23 ps | -2.54 / -3.54 ps | 23.12 ps |
| slow | 0.759 | 0.065 (0.108) | +8.47 / -15.69 ps | -3.02 / -5.16 ps | 32.65 ps |
| fast | 0.940 | -0.034 (0.164) | +17.09 / +1.21 ps | +6.26 / +6.83 ps | 17.08 ps |

Every width is now inside the fit's resolution, the standard error of the difference between the two intercepts. The `model` bench takes a negative width within it as 0 (`krinor/model.py`, `tdc_width`). The mean offsets are -0.13, -0.13 and +0.38 step, against -0.18, -0.11 and +0.54 before. The step rose by 1 to 3 %.

The loop form of the fit (`fit.tdc_loop`: 16 ns cycles, q read on the falling edge of ref, 8.0 ps between delays both ways) read -0.066 step at typical (resolution 0.085), 0.118 at slow (0.055) and -0.022 at fast (0.082), in 807, 778 and 772 CPU s against 130, 121 and 145 s for the short form. The width at slow is twice its resolution, so a memory of about a tenth of a step may remain there. The loop form is not the `model` bench's fit, whose five-minute allowance it would overrun.

The `tdc` bench at slow on the final circuit (`build/work/RUNtdcff/tdc-slow`, 13.6 CPU minutes) read a width of 0.054 step, an offset of -6.38 ps (up -5.52, down -7.24), a step of 31.8 ps, a DNL of 0.25 LSB, no bubble, 121.38 uW against 97.75 before, and a last q settled 1.812 ns after the div edge against 1.979 ns before. The bench has not been run at typical or fast with this circuit.

The reset adds settling after `ck`, because each q that reads 1 now rises from 0 after every sample, where before it stayed high. The bench's settling at slow still fell by 0.17 ns with the larger clock driver (the two changes were not measured apart), but q now moves in every cycle and 134 of the bench's 151 cycles miss its aim of steady q 1 ns after the div edge (42 before). The logic reads q much later. `flow/constraint.sdc` budgets the code at 2.5 ns after ref, from a last bit settled 1.6 ns after the div edge at slow in an earlier fit. With 1.81 ns, and div within a few steps of ref in lock, the code settles about 1.9 ns after ref and 0.6 ns of the budget is left. Its comment now quotes the 1.81 ns, and the flow's timing is taken again in CI.

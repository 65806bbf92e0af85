# Cycle-level jitter with single sources left out

`python3 -m krinor.cycle FOLDERS --set 600,12,1 [--without SOURCE]` reruns the `model` bench's cycle-level
jitter on the fits and noise terms of finished model runs, with the tracking set of `rtl/kr_filter.sv`
(600/1024, 12/1024, dithered fine code). Each source that is left out is taken away in every run: `bias`
scales the bias block's frequency noise by 1e-12, `ring_flicker` sets the ring's own flicker to zero, and
`width` sets the TDC's boundary width to zero, so each flip-flop decides without memory.

The folders are the `model` runs at typical, slow and fast of the clean-clone CI of df6104a (schematic
fits; TDC widths 0.45, 0.76 and 0.94 step). Figures are ps rms from 10 kHz to 31.25 MHz at N = 12 / 16,
with the arithmetic alone (no device noise) in parentheses. The first row repeats that CI's `jitter_ps`.

| Left out | typical | slow | fast |
|---|---|---|---|
| nothing | 10.52 / 10.63 (1.39 / 4.06) | 14.85 / 14.84 (1.50 / 17.12) | 10.04 / 9.89 (9.35 / 9.64) |
| bias | 8.93 / 8.92 | 14.40 / 14.71 | 8.58 / 8.46 |
| ring flicker | 9.70 / 9.87 | 13.78 / 13.35 | 9.17 / 8.99 |
| TDC width | 9.41 / 9.49 (1.39 / 3.07) | 10.92 / 10.84 (1.50 / 4.25) | 7.25 / 7.33 (2.26 / 3.34) |
| TDC width and bias | 7.69 / 7.69 | 10.61 / 10.58 | 5.83 / 5.82 |

At slow the TDC's boundary width sets the figure. A quieter bias alone takes slow from 14.85 to about
14.4 ps, while a memoryless TDC takes it to about 10.9 ps and both together to 10.6 ps. The 10.7 ps aim at
slow therefore needs the TDC's width brought down as well as the bias noise.

## The three changes, model runs of 2026-12-25

`signoff sim signoff/krinor.toml model --corner CORNER --samples 0 -j 1 --out build/work/RUN` on copies of the
tree outside CI, schematic fits. `jitter_ps` is the row's figure (cycle-level, worst of N = 12 and 16); the
budget is the frequency-domain split at N = 12 in NOR mode. CPU is the bench's own count.

| Tree | Run | typical | slow | fast | CPU, min |
|---|---|---|---|---|---|
| f990824: the ring on `kr_ldo`, the code buffers on `vdd_ring` | `model-typical`, `model-slow` | 10.75 ps | not measured, the noise budget stopped (`doc/notes/noise-regulated-ring-start.md`) | | 7.7 / 7.2 |
| 9999c56: the noise budget's regulated rings read once settled | `model2-slow`, `model2-fast` | | 15.44 ps, 15.55 from the arithmetic alone; TDC width 0.76 step | 9.16 ps | 9.9 / 10.2 |
| b74e37a: the regulator's kick fixed, wider starving devices, band-line capacitors | `model3-slow`, `model3-fast`, `model3b-typical` | 9.94 ps | 15.78 ps | 9.37 ps | 12.4 / 11.6 / 12.4 |
| 48efff2: the TDC's flip-flops reset before each decision | `model4-typical`, `model4-slow`, `model4-fast` | 8.79 ps | 12.17 ps | 6.56 ps | 12.7 / 12.5 / 12.9 |

With the reset the TDC fit reads widths of 0.043 / 0.065 / -0.034 step (the last taken as none, being inside
the fit's resolution), and the arithmetic alone gives 3.61 / 6.27 / 3.33 ps at N = 16. The budget at slow, N = 12,
reads 11.88 ps: ring 7.71, regulator 7.77, fine DAC 3.18, TDC 3.09, bias 1.18 ps. The regulator's output noise
(`ldo` bench) is largest at slow, so the 10.7 ps aim there now needs a quieter regulator or ring.

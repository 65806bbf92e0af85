# Ring supply pushing with the bias on its own supply

## Seen

The `dco` bench gave the supply pushing as 13.0 to 15.7 MHz per 10 mV (`runs/crossings-dco.md`), but it moved the ring, its tap buffer, the bias and every logic cell together. In `kr_pll` the bias has its own pin (`vdd_bias`), so the figure the loop needs is the pushing of `vdd_dco` alone with the bias held. The ring alone pushes more than the old figure, about 17 MHz per 10 mV at typical.

## Cause

The PMOS starving devices take their source from the ring's supply and their gate from `vbp`. When the bias shares that supply, `vbp` follows it and their gate drive changes little. With the bias on its own supply `vbp` stays put, so a step of the ring's supply is a step of their gate drive as well. This is the likely cause; `vbp` was not probed in these runs.

## Change

The bench now puts the bias on its own source (`vbsup`) at the corner's voltage, and the code buffers, loads and logic on another (`vlog`), also at the corner's voltage. After the band table it picks the band for 1 GHz as before and the fine code nearest 1 GHz on a straight line between that band's fine-0 and fine-127 frequencies. It then runs that code twice from the operating point, with `vdut` at the corner's voltage plus 10 mV and minus 10 mV, and times rises 9 to 17 of `ck`. The post script prints

| Figure | Meaning |
|---|---|
| `push_mhz_per_10mv` | (f at +10 mV minus f at -10 mV) / 2, positive when the ring speeds up as `vdd_dco` rises |
| `push_fine` | the fine code of the two runs |
| `push_f_mhz` | the mean frequency of the two runs |

The bias and logic on one supply are no longer stepped, so the older figure is no longer printed. The power and the frequency at mid-scale fine are taken as before, from one run at the corner's voltage, and the power still counts the ring, the tap buffer and the bias.

## Result

Schematic runs of the `dco` bench, `signoff sim signoff/krinor.toml dco --corner CORNER --samples 0 -j 1 --out build/work/new2-CORNER`, at 621db86 (typical) and 43c7d2a (slow and fast, one comment changed). The older figure is from the same corner's run of 38880dc (`dco-bench-time.md`).

| Corner | Band | Fine code | Mean frequency | Pushing, `vdd_dco` alone | Older figure, every supply together (fine 64) |
|---|---|---|---|---|---|
| typical | 18 | 92 | 998.0 MHz | +16.97 MHz per 10 mV | +13.61 MHz per 10 mV |
| slow | 8 | 14 | 998.8 MHz | +16.34 MHz per 10 mV | +15.68 MHz per 10 mV |
| fast | 36 | 60 | 998.9 MHz | +15.40 MHz per 10 mV | +13.01 MHz per 10 mV |

By their length, two runs of 19 periods near 1 GHz against about 800 periods in the rest of the bench, the pushing runs take about 5 % of a run, some 0.4 CPU minutes. They were not timed alone. No row reads the figure.

# Ring drift after enable

The ring was run at fixed codes from the moment that the bias and the ring are enabled together, as the sequencer does. The deck is `benches/dco_drift.sp`: schematic `kr_dco` and `kr_bias` with the `dco` bench's ck load (both prescalers running, the output multiplexer on bypass, an inv_4 and an inv_2 for the counters' ck input, wire estimates), codes through kit buffers, trapezoidal rule with a 20 ps step (50 steps a cycle at 1 GHz). `bias_en` and `dco_en` rise together at 1 ns. The fine code is 64 and the band is the one the `dco` bench gave for 1.0 GHz at that corner before the plate pull-ups (18, 7 and 36). Every band bit flips at 1.601 us and flips back at 1.801 us, and the run ends at 2.001 us. Before the 30 kHz bias filter the deck flipped the bits at 1.201 us and 1.401 us and ended at 1.601 us, and the runs of the sections after the first were made that way.

## With the 30 kHz bias filter

These runs have `kr_bias` with 26.6 pF on each filter resistor, the transmission-gate bypass of 0.95 to 1.25 us and the 120 uA diode branches (`doc/notes/bias-filter-settling.md`), and `kr_dco` as committed in 4824fa3 (the tap buffer's output stage on `vtap`, plate pull-ups on bits 3 to 5). The deck is `benches/dco_drift.sp` with its band flips moved to 1.601 us and 1.801 us and its end to 2.001 us, so that the settled value (1.501 to 1.601 us) comes after the bypass pulse at every corner. Everything else is as below. The runs were made on 2026-12-25 with a scratch configuration outside the tree (`build/work/bias/bias.toml`). It lists the leaf cells as schematics, the three corners of the locked limits with the band as a corner parameter (18, 7 and 36, as below), and one bench `drift` with this deck. From the project's root:

    signoff sim build/work/bias/bias.toml drift --corner CORNER
    SIGNOFF_DIR=RUN SIGNOFF_VDD=VDD python3 -m krinor.post.dco steps FINE_STEP_MHZ 1601 1801

The diode devices' drain and source perimeters were corrected after these runs (`XMON_D`, `XMOP_D`), which moves no operating point by more than 0.01 mV. The CPU column is GNU `time` of the whole `signoff sim` call, user plus system, on a machine that other simulations shared.

| Corner | Band, fine | Fine step | CPU | Run folder |
|---|---|---|---|---|
| typical (tt, 1.20 V, 25 C) | 18, 64 | 0.3607 MHz | 13.9 min | `build/work/bias/drift-typical` |
| slow (ss, 1.14 V, 125 C, wcs) | 7, 64 | 0.3873 MHz | 12.2 min | `build/work/bias/drift-slow` |
| fast (ff, 1.26 V, -40 C, bcs) | 36, 64 | 0.3267 MHz | 14.3 min | `build/work/bias/drift-fast` |

| From enable (ns) | typical (MHz) | ppm | slow (MHz) | ppm | fast (MHz) | ppm |
|---|---|---|---|---|---|---|
| 128 | 293.095 | -709574 | 314.435 | -691920 | 659.309 | -337839 |
| 256 | 895.865 | -112293 | 914.570 | -103913 | 964.416 | -31413 |
| 330 | 965.994 | -42802 | 983.631 | -36248 | 985.894 | -9842 |
| 500 | 1003.371 | -5765 | 1017.332 | -3228 | 994.816 | -881 |
| 700 | 1008.515 | -668 | 1020.418 | -205 | 995.553 | -141 |
| 1000 | 1009.123 | -65 | 1020.612 | -15 | 995.714 | 20 |
| 1100 | 1009.161 | -28 | 1020.619 | -8 | 995.667 | -27 |
| settled, 1.501 to 1.601 us | 1009.2 | 0 | 1020.6 | 0 | 995.7 | 0 |

| Figure | typical | slow | fast |
|---|---|---|---|
| first ck edge after enable | 100 ns | 99 ns | 73 ns |
| ring within one fine step after enable | 772 ns | 656 ns | 596 ns |
| bypass pulse (`kick` above VDD/2 after enable) | 1184 ns | 1251 ns | 949 ns |
| within one fine step after every bit flips | 16 ns (575.7 MHz) | 4 ns (326.0 MHz) | 28 ns (1181 MHz) |
| within one fine step after they flip back | 48 ns | 84 ns | 12 ns |
| settled value after flipping back, against before | -80 ppm | -63 ppm | -39 ppm |
| drift, line through the windows from 1.3 to 1.6 us | -13 ppm/us | -39 ppm/us | +90 ppm/us |
| `vbn` within 0.1 % | 784 ns | 688 ns | 576 ns |
| `vbp` within 0.1 % | 608 ns | 624 ns | 432 ns |

The post's own drift rate, a line from 600 ns, reads 980, 347 and 155 ppm/us here, because the ring is still coming up through the bypass at 600 ns. The rate from 1.3 us, after the pulse, was read from the same windows with a scratch script. The ring is within one fine step of its settled frequency 0.6 to 0.8 us after enable, so the sequencer's bias settle of 96 cycles (1.54 us) is about twice the slowest. The leakage drop that builds up after the pulse with the filter's 5.3 us time constant lies beyond these runs. Its size at each corner, from `benches/bias_leak.sp`, is in `doc/notes/bias-filter-settling.md`, and it moves the ring by under one fine step at the three corners.

### Bias on from the start

The loop bench's init run now starts with the bias on at its operating point and enables the ring alone. The same deck was run once that way at typical, with `bias_en` tied high, the band flips moved to 0.601 us and 0.801 us and the end to 1.001 us (scratch copy `build/work/bias/drift_biasop.sp`, bench `driftop` of the same configuration, 7.6 CPU minutes, folder `build/work/bias/driftop-typical`). The ring's first edge came 0.6 ns after its enable. Against the 1009.19 MHz that the joint enable settles to, its 16 ns windows read 1009.03 MHz at 50 ns, 1009.08 MHz at 280 ns and 1009.11 MHz at 520 ns (-0.45, -0.31 and -0.22 fine steps), and `vbn` and `vbp` stayed at 0.9037 V and 0.3128 V within 0.1 mV throughout.

## With the plate pull-ups and the filter bypass

These runs have a weak PMOS on the bottom plates of band bits 3 to 5 (`doc/notes/dco-band-plate-drift.md`) and a bypass across each bias filter resistor for the first 200 to 270 ns (`doc/notes/bias-filter-settling.md`), as landed in `spice/` at 00:34 on 2026-12-23. They have the fine DAC of 00:34 (0.2 um units). The later change to 0.215 um units in `spice/kr_dco.spice` (01:11) is not in them. The runs were made on 2026-12-22/23 in a copy of the tree (`build/work/dco/tree`) with a scratch configuration, `build/work/dco/tree/signoff/dcowork.toml`, which is not in the tree. It lists the leaf cells of `signoff/krinor.toml`, the three corners of the locked limits with the band as a corner parameter, and one bench `drift3` with the deck above. From the copy's root:

    signoff sim signoff/dcowork.toml drift3 --corner CORNER -j 1 --out build/work/dco/drift3-CORNER
    SIGNOFF_DIR=RUN SIGNOFF_VDD=VDD python3 -m krinor.post.dco steps FINE_STEP_MHZ 1201 1401

The second line writes `steps_table.csv` and prints the figures below. A segment's settled frequency is the mean over its last 100 ns (1.101 to 1.201 us for the first). A settling time is the time from the segment's start after which every 16 ns window, moved 4 ns at a time, is within the tolerance of that value. The tolerance is one fine step near 1 GHz from the `dco` bench run of the same circuits (`runs/crossings-dco.md`).

| Corner | Band, fine | Fine step | ngspice CPU | Run folder |
|---|---|---|---|---|
| typical (tt, 1.20 V, 25 C) | 18, 64 | 0.3607 MHz | 11.8 min | `build/work/dco/drift3-typical` |
| slow (ss, 1.14 V, 125 C, wcs) | 7, 64 | 0.3873 MHz | 13.5 min | `build/work/dco/drift3-slow` |
| fast (ff, 1.26 V, -40 C, bcs) | 36, 64 | 0.3267 MHz | 11.8 min | `build/work/dco/drift3-fast` |

| From enable (ns) | typical (MHz) | ppm | slow (MHz) | ppm | fast (MHz) | ppm |
|---|---|---|---|---|---|---|
| 128 | 984.361 | -26724 | 1008.448 | -14301 | 988.973 | -8690 |
| 256 | 1011.224 | -164 | 1023.110 | 31 | 997.443 | -200 |
| 330 | 1011.270 | -119 | 1023.151 | 71 | 997.462 | -181 |
| 500 | 1011.274 | -114 | 1023.133 | 53 | 997.520 | -123 |
| 700 | 1011.316 | -73 | 1023.107 | 28 | 997.598 | -44 |
| 1000 | 1011.340 | -49 | 1023.080 | 2 | 997.680 | 38 |
| 1100 | 1011.401 | 11 | 1023.076 | -2 | 997.658 | 16 |
| settled, 1.101 to 1.201 us | 1011.3 | 0 | 1023.1 | 0 | 997.6 | 0 |

| Figure | typical | slow | fast |
|---|---|---|---|
| first ck edge after enable | 56 ns | 53 ns | 46 ns |
| ring within one fine step after enable | 240 ns | 204 ns | 196 ns |
| within one fine step after every bit flips | 16 ns (576.5 MHz) | 4 ns (326.3 MHz) | 28 ns (1184 MHz) |
| within one fine step after they flip back | 44 ns | 80 ns | 12 ns |
| settled value after flipping back, against before | -79 ppm | -61 ppm | -19 ppm |
| drift left, line through the windows from 0.6 to 1.2 us | +111 ppm/us | -61 ppm/us | +134 ppm/us |
| `vbn` within 0.1 % | 240 ns | 224 ns | 208 ns |
| `vbp` within 0.1 % | 192 ns | 192 ns | 144 ns |
| bypass pulse (`kick` above VDD/2) | 251 ns | 266 ns | 201 ns |

The ring is within one fine step of its settled frequency about 0.25 us after enable at every corner, and within one fine step at most 80 ns after a band change. The drift that remains is under half a fine step a microsecond. It comes from bits 0 to 2, which have no pull-up, and at slow, where those bits are on, from the tail of the bias filter. A single 16 ns window reads to about 20 ppm, so the rates carry about 20 ppm/us of noise.

The same deck was run once more at typical on the tree as it stood at 01:18, with the fine DAC's 0.215 um units (command `signoff sim build/work/dco/tree/signoff/dcowork.toml drift3 --corner typical -j 1 --out build/work/dco/drift4-typical` from the tree's root, 10.2 CPU minutes, tolerance still 0.3607 MHz because the `dco` bench was not rerun here). Band 18 settled at 1008.3 MHz, the ring was within one fine step 236 ns after enable and 12 ns and 44 ns after the two band changes, the value after flipping back was -84 ppm against before, the drift left was +89 ppm/us, and `vbn` and `vbp` were within 0.1 % at 240 ns and 192 ns.

## Earlier circuits: filtered bias without bypass, floating plates

These runs had `kr_bias` with 200 kOhm and 2 pF after each diode node (a 0.47 us time constant) and no bypass, and `kr_dco` with every off plate floating. The deck then held the band fixed and ran to 3.5 us. They were made on 2026-12-22 with a scratch configuration of kind models, `build/work/dco/drift.toml` (not in the tree), whose corners carried the band as a parameter (`signoff sim build/work/dco/drift.toml drift2 --corner CORNER`, then `SIGNOFF_DIR=RUN SIGNOFF_VDD=VDD python3 -m krinor.post.dco drift`). Each frequency is the mean over the whole ring periods inside a 16 ns window that starts at the given time, and the final values come from an exponential through three 64 ns window means 0.45 us apart at the end of the run.

| Corner | Band, fine | ngspice CPU | Run folder |
|---|---|---|---|
| typical (tt, 1.20 V, 25 C) | 18, 64 | 22.8 min | `build/work/dco/drift2-typical` |
| slow (ss, 1.14 V, 125 C, wcs) | 7, 64 | 20.9 min | `build/work/dco/drift2-slow` |
| fast (ff, 1.26 V, -40 C, bcs) | 36, 64 | 20.0 min | `build/work/dco/drift2-fast` |

The ring does not oscillate until `vbn` has risen to about 0.3 V. Its first ck edge comes 238 ns after enable at typical, 192 ns at slow and 203 ns at fast. Its frequency then follows the bias up.

| From enable (ns) | typical (MHz) | ppm | slow (MHz) | ppm | fast (MHz) | ppm |
|---|---|---|---|---|---|---|
| 330 | not running |  | 230.984 | -772296 | 230.283 | -767237 |
| 500 | 425.308 | -575620 | 574.824 | -433339 | 568.679 | -425196 |
| 700 | 701.825 | -299706 | 804.240 | -207181 | 795.134 | -196302 |
| 1000 | 881.600 | -120323 | 924.878 | -88256 | 917.082 | -73040 |
| 1100 | 909.495 | -92488 | 944.170 | -69238 | 935.654 | -54268 |
| 1500 | 966.081 | -36025 | 985.343 | -28650 | 971.465 | -18071 |
| 2000 | 989.784 | -12375 | 1003.725 | -10529 | 984.445 | -4952 |
| 2500 | 997.726 | -4450 | 1010.304 | -4043 | 987.974 | -1385 |
| 3000 | 1000.466 | -1715 | 1012.755 | -1627 | 988.937 | -412 |
| 3400 | 1001.415 | -769 | 1013.639 | -755 | 989.213 | -133 |
| final, extrapolated | 1002.185 | 0 | 1014.405 | 0 | 989.344 | 0 |
| time constant of the tail | 507 ns | | 542 ns | | 381 ns | |

From the tail, the ring comes within a given distance of its final frequency at these times after enable:

| Within | typical | slow | fast |
|---|---|---|---|
| 1000 ppm | 3.3 us | 3.3 us | 2.6 us |
| one fine step near 1 GHz (385, 437, 323 kHz) | 3.8 us | 3.7 us | 3.1 us |
| 100 ppm | 4.4 us | 4.5 us | 3.5 us |

The drift rate that remains is the tail's distance from final divided by its time constant: about 1270 ppm/us at 3.5 us, 470 ppm/us at 4 us and 70 ppm/us at 5 us at typical and slow, and 270, 70 and 5 ppm/us at fast. The exponential describes the bias settling only. The ring's own slower drift seen with the earlier bias (below) comes on top of it and is not in the extrapolation.

### Bias settling, earlier filtered bias

The settling time is the time after enable from which every 16 ns window mean of the gate drive stays within 0.1 % of its final value (`vbn` from VSS, VDD minus `vbp`), so the ring's own ripple on the bias lines is averaged out. Where the run ended before that, the time is extrapolated from the same exponential tail and marked so.

| Corner | vbn settle | vbp settle | vbn final | vbp final | time constants (vbn, vbp) |
|---|---|---|---|---|---|
| typical | 3.23 us | 3.51 us, extrapolated | 0.9037 V | 0.3128 V | 469 ns, 517 ns |
| slow | 3.46 us | 3.73 us, extrapolated | 0.9913 V | 0.1712 V | 500 ns, 541 ns |
| fast | 2.53 us | 2.80 us | 0.8335 V | 0.3840 V | 359 ns, 401 ns |

`kr_bias` therefore no longer meets the 1 us that the plan gives it, by design of the new filter. A bias settle before band search must be about 3.8 us (240 reference cycles) for the ring to be within one fine step, and the drift that remains after it must be followed by acquisition and tracking.

## Earlier circuits: unfiltered bias, floating plates

These runs were taken before the filter was added, with `benches/dco_drift.sp` run to 2.1 us without KLU (command `signoff sim build/work/dco/drift.toml drift --corner CORNER`, folders `build/work/dco/drift-CORNER`). Here the final value is the mean over the last 100 ns (1.999 to 2.099 us after enable), because the bias had settled. They are kept because they separate the ring's own drift from the bias: the bias drives settled within 0.1 % in 48 ns at typical (48 ns for `vbp`), 48 ns and 64 ns at slow and 32 ns at fast, and at typical their window means stayed within 10 ppm from 64 ns to the end, while the frequency still moved by 750 ppm. `doc/notes/dco-band-plate-drift.md` gives the cause.

| From enable (ns) | typical (MHz) | ppm | slow (MHz) | ppm | fast (MHz) | ppm |
|---|---|---|---|---|---|---|
| 32 | 1000.028 | -2386 | 1007.106 | -7161 | 989.585 | -298 |
| 64 | 1001.689 | -730 | 1012.535 | -1808 | 989.627 | -255 |
| 128 | 1001.804 | -616 | 1012.955 | -1394 | 989.671 | -210 |
| 256 | 1001.990 | -429 | 1013.291 | -1063 | 989.706 | -175 |
| 330 | 1002.018 | -401 | 1013.483 | -874 | 989.743 | -138 |
| 500 | 1002.083 | -337 | 1013.673 | -686 | 989.718 | -163 |
| 700 | 1002.197 | -223 | 1013.870 | -492 | 989.770 | -111 |
| 1000 | 1002.231 | -189 | 1014.050 | -314 | 989.775 | -106 |
| 1100 | 1002.288 | -132 | 1014.104 | -262 | 989.811 | -69 |
| 1500 | 1002.368 | -53 | 1014.211 | -156 | 989.856 | -23 |
| 2000 | 1002.438 | 17 | 1014.380 | 11 | 989.829 | -51 |
| last 100 ns | 1002.421 | 0 | 1014.369 | 0 | 989.879 | 0 |

The frequency always rose. Its rate, from a line through every 16 ns window from 1 us to the end, was still 149 ppm/us at typical, 287 ppm/us at slow and 51 ppm/us at fast. A single 16 ns window reads to about 20 ppm, so the fast corner's last rows are at the resolution of the method. The CPU times were 12.2, 14.1 and 14.5 minutes.

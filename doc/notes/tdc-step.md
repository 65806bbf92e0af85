# TDC step: one inverter a tap is too slow

## Seen

The first cut of `kr_tdc` was a single 32-stage inverter line with one sampling flip-flop on each tap. Its step was 42 ps at typical, against the specification's 25 ps. A chain of bare inverters with no tap load (scratch deck, tt, ss and ff) gave 26 ps at typical and 37 ps at slow for a fanout-of-one stage, and upsizing to 2u/3u only brought the loaded stage to 29 ps (41 ps slow).

## Cause

The step of a plain line is one gate delay, and in SG13G2 at 1.2 V even an unloaded inverter is slower than the 25 ps and 35 ps limits allow.

## Fix

We interleave lines that start half a stage apart. Each line has 16 stages of 0.6u/0.9u inverters (about 44 ps a stage at typical), and the taps of the late line fall midway between those of the early one, so the step is about 20 ps. The half-stage lag comes from extra dummy flip-flop inputs on the launch node of the late line, which scale with the line over the corners because they are the same gates that load every tap.

With four lines (true and complement, each pair half a stage apart, see the aperture note) the `tdc` bench on the schematic gives a step of 21.76 ps at typical, 30.91 ps at slow and 15.66 ps at fast (`signoff sim -j 1 signoff/krinor.toml tdc --corner CORNER --samples 0 --out build/work/blocks/r2/tdc-CORNER-rshunt`, 2026-12-22 and 23, after the offset fix in `tdc-offset.md`). At the slow-and-cold crossing it is 29.97 ps (`tdc-slow-cold.md`).

The figures in this note are of the TDC before fa28fd5, with the keeper disabled from `ck` and the bench's div from kit buffers. `tdc-offset.md` has the steps of the present form.

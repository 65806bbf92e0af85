# Two benches at fast stopped on the regulator's and the counters' operating points

## Seen

The clean-clone CI of 9621e0a (2026-12-25, from 14:54) met every row at typical and slow and most at fast, but two benches at fast gave no figures:

- The `glitch` bench's band search stopped at its first coarse run: `t_coarse_first` found no second rise of `ck` in 14 ns. Its operating point had `vdd_ring` at 0.654 V, the regulator's reference `ref` at 0.647 V and the divider tap `refd` at 1.022 V, against about 1.14 V for all three.
- The `loop` bench's phase probe wrote one sample and stopped: `div` stood at 1.255 V in its starting state, so `stop when v(div) > 0.63` ended the run at once, and ngspice then reported "Too many iterations without convergence".

## Cause

In the `glitch` deck at fast both gmin and source stepping failed, and ngspice fell back to a pseudo-transient operating point. That ends long before the reference filter (1 MOhm and 17.3 pF behind 0.37 MOhm, about 23 us) has charged, so `ref` was left part way and the regulator held the ring's supply near 0.65 V, where the ring does not run. The other benches with `kr_ldo`, and this deck at typical and slow, found the operating point without the fallback.

The probe starts the counters from their own operating point, a static solution of flip-flops that can come out either way. Which way it came out moved with the circuit changes elsewhere, and at fast `div` came out high.

## Fix

The `glitch` deck starts `ref`, `refs` and the follower's gate at the divider's level (`.ic`, 0.904 of the supply), which represents a `vdd_bias` that has been up for longer than the filter's settling. The probe no longer stops on `div` and runs to its 60 ns end, and the first rise of `div` is read from its waveform as before. Both benches were run again at fast on 37f7810, outside CI: `glitch_pulse` read 45.51 %, and the loop's probe, again starting with `div` high, read its first divider rise at 26.2 ns, after which the loop met every row with `model_error_pct` 7.09 % (`runs/ci-cpu.md`, `runs/loop-cpu.md`).

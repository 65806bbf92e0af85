# Glitch bench checks the whole run

## Seen

`krinor.post.glitch` passed a spine that went dead after the switch back to bypass. With every spine pulse after 300 ns removed from the test waveform, it still reported `min_pulse_pct` = 48. The script also left out every pulse that touched a `rst_n` low stretch, while its description said only pulses that begin in reset were left out. `benches/glitch.sp` printed its band search measures once for each step of the search, so `t_coarse_first`, `t_coarse_last`, `t_first` and `t_last` appeared several times in the log as if they were figures. Both benches loaded `ck` with kit inverters in place of the prescalers and counters.

## Cause

The pulse figure only looks at pulses that exist, so a spine with no pulses gave it nothing to judge. Switch time was only taken after `sel_ring` rose, so nothing required the reference to come back after the ring was deselected.

## Fix

The script now also requires the spine to carry the selected clock through the whole run. After each `sel_ring` edge the new clock must reach the spine within three reference periods. After a reset release with `sel_ring` low the reference must pass at its next rise, since the multiplexer comes out of reset on the reference. From then until the next edge every spine period must lie between 0.8 and 1.25 times the selected clock's period, and so must the gaps at either end of the stretch. On the ring the expected period is the `ck` cycle at that moment, so band changes are followed. On bypass the stretches with no reference are left out, and the reference must show again on the spine once it returns. A run that breaks this prints `min_pulse_pct = 0`, so the glitch row fails, and names the stretch on standard error. Tests cover a dead spine after the switch back, a dead or half-rate spine while the ring is selected, the reference on the spine while the ring is selected, a dead spine after the first reset and after the reference returns, and a clean run with and without a lost reference on bypass.

`rst_n` clears the multiplexer asynchronously, so a high pulse under way when `rst_n` falls is cut short. Only a high pulse that starts before `rst_n` falls and ends while it is still low is left out. A pulse that begins while `rst_n` is low is a glitch of the cleared multiplexer and is judged. Tests check both, and the cut pulse would read 32% if it were judged.

The band search measures are sent to `/dev/null`, as in `benches/dco.sp`, so the glitch log holds no `name = number` lines from the bench itself.

In both benches `ck` now drives `kr_presc_nor`, `kr_presc_static` and `kr_counters`, with a 10 fF wire estimate. The counters are held in reset with `run_nor` and `sel_nor` low, M = 4 and S = 0, all through kit buffers. In reset the counters hold `en_static` high and `en_nor` low, so the static prescaler runs from the counters' enable and the NOR prescaler from its own kit-buffered enable, which rises at 2 ns. `sel4` and `sel5` come from the counters, and `pn` and `ps` go back to them with 3 fF each. `benches/dco.sp` also loads `ck` with `kr_outmux`, held on bypass with the reference low, in place of the `sg13g2_inv_4`. All of this runs on the logic supply, so the ring and output-path power figures are unchanged in what they include.

## Results

`signoff sim signoff/krinor.toml glitch --corner typical --samples 0 -j 1` picked band 18 (1005 MHz), as before, and gave `min_pulse_pct` 46.85, `duty_pct_min` 47.11, `duty_pct_max` 47.33, `switch_ns` 22.06 and `power_mw` 1.473, with no clock fault. The same run at the slow corner picked band 7 (1019 MHz), as before, and gave 48.21, 48.61, 48.75, 22.01 and 1.345, also with no clock fault. The fast corner has not been run with the new load. Both prescalers ran for as long as the ring did. At typical the narrowest pulse is still the ring pulse at the first band step. Each corner took 16 to 17 minutes instead of about 2.5, because both prescalers now switch at the ring's rate and every run's operating point now needs source stepping, as in the divider bench.

The dco deck with the new load was run in a copy limited to band 0. It gave 2079.6 MHz and 1.016 mW at fine 0 and 1903.2 MHz and 1.002 mW at fine 127, against 2080.2 MHz and 0.958 mW and 1903.5 MHz and 0.946 mW in the last typical run with the kit inverters. The ring frequency barely moves, but the power on the ring supply, which includes the tap buffer that drives `ck`, rises by about 6%. Each of its short runs took about 35 s instead of about 5 s, so the full band table would take over an hour a corner.

# Jitter budget from device noise

The `model` bench takes its `jitter_ps` from a cycle-level run of the locked loop (`krinor/cycle.py`), which takes its device noise from the decks of `krinor/noise.py`, and prints the frequency-domain budget by source beside it. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from the schematic's device noise and simulated sensitivities. None of it is measured jitter, and no noiseless transient is read as random jitter.

## How the estimate is made

The budget runs five short decks of its own at the corner, through the corner's header and netlist, and combines them with the loop's transfers.

**Ring.** We run the ring alone at the band that gives the output frequency (fine 64), with `vbn` and `vbp` held at the bias block's operating point so that the bias noise stays a separate term. In one transient we inject 48 charge kicks of 1 fC (10 ps triangles), 16 phases on each stage node, three cycles apart. The same deck is run once more with the kicks at zero charge, so both runs share their breakpoints, and the change in the n1 edge delay across each kick gives the impulse sensitivity h (seconds of edge delay per coulomb). The two runs agree to a few femtoseconds against shifts of about 1 ps. At each kick instant we take the three stage voltages from the zero-charge run, hold all three nodes there with voltage sources, and run `.noise` on the current into the kicked node, with one summary a point so that every device's contribution is kept. Each device's spectrum is fitted as white plus k/f.

The free-running timing PSD is then (W + F/f)/(2 pi f)^2, with W the cycle mean of h^2 times the node's white noise, summed over the nodes, and F the sum over devices of the squared cycle mean of h times the square root of that device's k. Flicker is summed device by device because the PMOS and NMOS of a stage act on opposite edges, where h has opposite signs. A common sum would let them cancel, which independent sources never do. This is the impulse sensitivity arithmetic of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), with the cyclostationary noise taken at the bias points.

**Bias.** `.noise` of `kr_bias` (with the parked ring's gates as load) gives the noise of `vbn`, `vbp`, their sum and their difference, and the last two give the correlation. Five rings at ±10 mV on each bias line give the ring's frequency sensitivity. The two lines move in opposite directions and the ring speeds up on both, so their noise adds.

**Quantization.** The TDC is taken as white at step^2/12 a reference cycle, and the fine code as 1/12 code^2 a cycle, which moves the divider edge by N kdco / f_out^2 a cycle.

**Edges.** One TDC line stage with its tap load is held at half supply with its input at each rail. The charging current, the node capacitance from an AC run, and the stage's noise current give the delay tau = C (vdd/2) / I, a white variance S tau / (2 I^2) per edge and a flicker term (tau/I)^2 k. We count 5 such stages on the divider side (retiming flop, div driver, TDC clock drivers) and 19 on the reference side (two buffers, the launch stage and a whole line). The prescaler's own edge noise does not reach the TDC, because `kr_counters` retimes `div` on `ck`, so both prescaler modes give the same figure.

**Reference.** The reference floor is assumed at -150 dBc/Hz at 62.5 MHz. It is not simulated.

**Cycle-level run.** The budget below takes the quantizers as white, which they are not near lock. The filter rounds the fine code, and the TDC rounds the phase, so with no noise at all the loop settles into a limit cycle that the budget cannot see. The cycle-level run therefore steps the loop one reference cycle at a time with the filter's integer arithmetic, bit for bit as `rtl/kr_filter.sv` in tracking (a pytest compares the two in Icarus over 8000 random errors at three trimmed gains), the tracking set scaled by the trim's rounded inverse gain, and the TDC as a rounding of the phase with its fitted step and offset. The fine code acts on the divider period that ends two edges after the error it came from. Device noise enters as seeded sequences shaped in the frequency domain from the terms above: the ring and bias as the free-running DCO's timing increments, and the divider path, TDC line and reference at the TDC's input. The run takes 4096 cycles to settle and 2^16 cycles (1.05 ms) to measure, so the lowest line is at 954 Hz. The output's timing error goes through a Hann-windowed periodogram, and the bins from 10 kHz to 31.25 MHz are summed. The run is repeated with no noise, which gives the arithmetic's own share. We run N = 12 and 16 and print the worse as `jitter_ps`.

The TDC fit gives no boundary width yet, so the TDC is taken as memoryless (width 0). With a width the code keeps its last value until the phase passes a boundary by half the width, which `krinor/cycle.py` models when the fit gives `width_steps`. The ring and bias terms are taken at the N = 16 band and used at N = 12 too. A slower band has a lower frequency sensitivity and a lower frequency noise in about the same proportion, so the timing noise is kept.

**Loop.** The open loop is L(z) = K (alpha + rho/(1 - 1/z)) z^-2 / (1 - 1/z), with K = N kdco / (f_out^2 step) and the tracking set after gain trim, which scales alpha and rho so that K alpha stays at the design's value (0.15 for the tracking set of 600/1024). In the `model` bench alpha and rho are instead fitted to the model's own measured transfer. Ring and bias noise see 1/(1 + L), the TDC, edges and reference see L/(1 + L), and the fine-code error sees (N kdco / f_out^2) / (1 - 1/z) / (1 + L). Each term is integrated from 10 kHz to 31.25 MHz and the terms are summed in power. The decks run once a corner and serve both modes, because the prescaler modes differ only in the fitted loop transfer.

## Results

The `model` bench on commit 302df42 (run folders `build/work/model-CORNER-after`, tracking set 600/1024 and 12/1024 with the fine code dithered) gave these estimates, in ps rms from 10 kHz to 31.25 MHz. The budget's columns are its NOR-mode figures at N = 16, and the fallback mode differed by 0.01 ps at most.

| Corner | Cycle-level, N = 12 | Cycle-level, N = 16 | Arithmetic alone, N = 12 / 16 | Budget | Ring | Bias | TDC | Fine code | Noise decks, CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 9.33 | 9.36 | 2.78 / 3.73 | 9.66 | 5.29 | 6.68 | 2.09 | 4.03 | 2.6 min |
| slow | 10.69 | 10.67 | 4.16 / 4.20 | 8.77 | 6.88 | 2.48 | 2.94 | 3.82 | 2.4 min |
| fast | 7.25 | 7.29 | 1.66 / 1.61 | 7.66 | 4.17 | 5.25 | 1.59 | 3.35 | 2.7 min |

The bench also prints the budget's split at N = 12 and 16 as `jitter_SOURCE_nN_ps`, each in the mode whose budget is larger, with the ring and bias terms of the N = 16 band at both N. At typical (model, `signoff sim signoff/krinor.toml model --corner typical` on commit 9d60871, 2026-12-25, beside a cycle-level 10.52 and 10.63 ps) it read, in ps rms:

| N | Mode | Budget | ring | bias | tdc | dac | divider | tdc_line | reference |
|---|---|---|---|---|---|---|---|---|---|
| 12 | NOR | 10.18 | 5.087 | 8.028 | 2.206 | 2.881 | 0.1314 | 0.2562 | 0.2145 |
| 16 | fallback | 9.39 | 5.216 | 6.297 | 2.165 | 4.069 | 0.1301 | 0.2537 | 0.2105 |

The bias term is larger at N = 12, because the same frequency noise is a larger timing noise at 750 MHz, and the fine code's term is smaller, because one code moves the divider edge less there (4.8 against 6.7 ps a cycle, from the run's DCO fit).

With the bias filter's corner moved from 400 kHz to 30 kHz (`bias-noise.md`) the same bench at typical read `jitter_bias_n12_ps` = 1.332 and `jitter_bias_n16_ps` = 1.057, a budget of 6.39 ps at N = 12, and a cycle-level `jitter_ps` of 9.10 ps (model, `signoff sim signoff/krinor.toml model --corner typical`, 2026-12-25).

`doc/plots/phase_noise.png` (drawn by `krinor/plot_noise.py` through `make plots`) shows a typical model run at N = 16 in NOR mode, the budget by source beside the cycle-level spectrum, and its title names the run. The earlier figures below were taken with the old tracking set (482/1024 and 6/1024, rounded) and describe that form only.

### Old tracking set

Runs of `python3 -m krinor.noise --n N --kdco-hz K --tdc-step-s T` on 2026-12-22, folders `build/work/noise/CORNER/rc_nN`. The netlist is the schematic netlist (`cells.spice`) that `signoff sim signoff/krinor.toml settle --corner fast` wrote, with `kr_bias` replaced by the current `spice/kr_bias.spice` (200 kOhm and 2 pF on each output). The fast header is that run's. The typical and slow headers were written in the same form from the limits file's corners. The fine step (0.385, 0.437 and 0.323 MHz a code) is the `dco` bench's and the TDC step (21.8, 30.8 and 15.7 ps) the `tdc` bench's, both on the schematic. At N = 12 we took 0.22 MHz a code, the 1 GHz step scaled by (750/1000)^2. The ring's band was searched by the budget itself.

| Corner, N | Total | Ring | Bias | TDC | DAC | Divider | TDC line | Reference | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical, 16 | 12.5 | 6.69 | 9.55 | 1.78 | 4.00 | 0.12 | 0.23 | 0.18 | 172 s |
| typical, 12 | 12.3 | 6.52 | 9.83 | 1.78 | 3.05 | 0.12 | 0.23 | 0.18 | 215 s |
| slow, 16 | 10.5 | 8.41 | 3.57 | 2.52 | 4.54 | 0.17 | 0.32 | 0.18 | 168 s |
| fast, 16 | 9.7 | 5.20 | 7.36 | 1.28 | 3.35 | 0.08 | 0.16 | 0.18 | 189 s |

All figures are ps rms, 10 kHz to 31.25 MHz, against the specification's 15 ps. The same runs with the earlier `kr_bias`, which had no low-pass (folders `CORNER/nN`), gave 18.9, 19.2, 11.6 and 13.1 ps, with 17.2 ps of bias noise at typical (`doc/notes/bias-noise.md`).

The bias is still the largest term at typical and fast. Below the filter's 400 kHz corner the beta-multiplier core still makes 87% of the `vbn` minus `vbp` noise at 100 kHz (XMC3, XMC4 and XMC1), and the two 200 kOhm resistors add 4%. A larger core would lower it further, since its flicker goes as 1/(W L).

| Ring, free running | typical | slow | fast |
|---|---|---|---|
| Band, frequency | 18, 1003.3 MHz | 7, 1015.8 MHz | 35, 1008.2 MHz |
| L(1 MHz) | -93.4 dBc/Hz | -91.3 dBc/Hz | -95.5 dBc/Hz |
| 1/f^3 corner | 7.5 MHz | 5.9 MHz | 8.7 MHz |
| df/dvbn, df/dvbp | 237, -531 MHz/V | 169, -288 MHz/V | 348, -609 MHz/V |

The ring's flicker comes mostly from the minimum-length inverter PMOS of the three stages (83% at typical, N = 16), the inverter NMOS give 12% and the starving devices 5%. Lengthening those PMOS would lower the ring term, at the cost of the slow corner's speed.

## What is coarse

- The ISF and the noise are sampled at 16 phases a node. Their product is peaked, so the cycle means may be off by some tens of percent.
- The flicker of each device is taken as one source modulated along the cycle. Its upconversion near the harmonics is left out.
- The ring is run on fixed `vbn` and `vbp`, without the coupling of its edges into the bias filters.
- The edge terms use one line stage for every gate on both paths. They are two orders below the ring, so a factor of a few there changes nothing.
- The frequency-domain budget takes quantization as white. The cycle-level run does not, and its figure is the one the bench prints.
- The cycle-level run reuses the N = 16 ring at N = 12, and takes the TDC as memoryless while its fit gives no boundary width (`doc/notes/tdc-hysteresis.md` measured 1.1 to 1.4 steps).
- The reference floor is assumed.

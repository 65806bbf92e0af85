# krinor

krinor is the core clock of a many-core accelerator in IHP SG13G2 at 1.2 V. It is an all-digital PLL that
turns a 62.5 MHz reference into 750 MHz to 1.0 GHz (N = 12 to 16) for a 0.3 pF clock spine. A three-stage
current-starved ring with 64 switched-capacitor bands and a 128-step fine DAC is the DCO. A delay-line TDC
compares the reference with the divider output, and a proportional-integral filter in SystemVerilog, clocked
by the reference, sets the fine code.

What sets krinor apart is its first divider: a 4/5 dual-modulus prescaler whose synchronous counter merges the
NOR gate into ratioed, true-single-phase-clocked flip-flops, with parallel input NMOS in place of the series
stack of the NAND form ("A NOR-type High-Speed Dual-Modulus Prescaler", Sung and Kim, IEEK Journal, 2000,
section III). A plain static 4/5 counter serves start-up and the fallback mode. The loop starts on the static
counter, checks the NOR counter against it while both run, and then hands the divider to the NOR counter at a
terminal count.

```
 ref ──┬──────────────────────────────┬──────────────► kr_outmux ─► kr_spinebuf ─► clk_out (0.3 pF)
       │                              │                  ▲ sel_ring, rst_n │ ack
       ▼                              │    ck            │                 ▼
    kr_tdc ◄── div ◄── kr_counters ◄──┬── kr_presc_nor ◄──┬──── kr_dco ◄── band[5:0], fine[6:0]
       │ q[31:0]        ▲   ▲         └── kr_presc_static ◄┘      ▲
       ▼                │   │ run_nor, sel_nor, m, s              │ vbn, vbp
     kr_ctrl (ref domain)┴───┘  lock, codes, registers          kr_bias
```

## Results

Every figure in the first table is taken from the run folders of `.ci/run` on a clean clone of commit dced7b2,
started on 2026-12-24 at 19:45 with an empty HOME (`build/signoff/krinor/spec/BENCH/CORNER`; `runs/ci-cpu.md`
has its time: exit 0 after 85.9 minutes, both configurations SIGNOFF PASS, the three faults caught).
Each row says whether it comes from the schematic (transistors with junction areas and estimated wire loads), the
extracted layout or the model, and gives the worst corner. `kr_presc_nor` is simulated from its extracted layout
in every bench and loop run that holds it, and every other block from its schematic. Signoff's own table labels the
NOR rows "schematic", because the kit cells that drive and load the counter in the `nor` bench are not extracted in
this configuration. The logic goes through the stock OpenROAD flow in the same run with no routing violation,
+0.396 ns of setup slack at slow and +0.165 ns of hold slack at fast (`runs/flow.md`,
`doc/notes/flow-half-cycle-setup.md`).

| Row | Limit | Figure | Worst at | Source and run |
|---|---|---|---|---|
| dco_low (lowest band, fine all on) | at most 750 MHz | 660 MHz | fast | schematic, `dco` bench |
| dco_high (highest band, fine all off) | at least 1000 MHz | 1499 MHz | slow | schematic, `dco` bench |
| dco_overlap | at least 10 % | 20.22 % | slow | schematic, `dco` bench |
| dco_overlap_mismatch (6 samples) | at least 10 % | 35.0 % | typical sample 2 | schematic, `dco` bench |
| nor_low (125 C) | at most 500 MHz | 3 MHz (the walk's 1 MHz floor at slow and typical) | fast | extracted counter, `nor` bench |
| nor_high (125 C) | at least 1250 MHz | 2375 MHz | slow | extracted counter, `nor` bench |
| nor_operating / nor_operating_high | at most 750 / at least 1000 MHz | 1 MHz, the floor / 2375 MHz | every corner / slow | extracted counter, `nor` bench |
| nor_mismatch (6 samples) | at least 1250 MHz | 3175 MHz | typical sample 2 | extracted counter, `nor` bench |
| nor_stretch (printed only) | at least 1500 MHz | 2375 MHz | slow | extracted counter, `nor` bench |
| fallback_high (125 C) | at least 1100 MHz | 2089 MHz | slow | schematic, `fallback` bench |
| divider_ratios (N = 12 to 16, both modes, both switches) | 0 cycles | 0 | every corner | schematic counters with the extracted NOR counter, `divider` bench |
| glitch_pulse | at least 40 % | 45.0 % | typical | schematic, `glitch` bench |
| lock_time (cold start, N = 12 and 16) | at most 25 us | 17.97 us | slow | model, `model` bench |
| bandwidth (N = 12 to 16, both modes) | 1.0 to 4.0 MHz | 2.30 MHz at the low end, 2.57 MHz at the high end | typical, slow | model, `model` bench |
| peaking | at most 2 dB | 1.43 dB | fast | model, `model` bench |
| jitter (10 kHz to 31.25 MHz, N = 12 and 16) | at most 15 ps rms | 14.85 ps | slow | model, cycle-level estimate with the schematic's device noise |
| flag_drop | at most 4 periods | 2.17 periods | typical | model, `model` bench |
| holdover (20 us) | at most 0.5 % | 0.035 % | slow | model, `model` bench |
| logic_bench | 0 failed checks | 0 | | model, `logic` bench |
| logic_reset | 0 unknown bits | 0 | | Icarus, `reset` bench |
| loop_lock_typical / loop_lock (settle) | at least 16 NOR cycles | 16 | every corner | behavioural ring and divider, TDC and output on transistors, `settle` bench |
| loop_lock_drops (settle) | 0 | 0 | every corner | `settle` bench |
| loop_hold_error (settle) | at most 150 ps | 15.2 ps | fast | `settle` bench |
| loop_pulse, loop_count, loop_sign, loop_nor_periods (loop) | at least 40 %, 0, 0, at least 4 | 46.8 %, 0, 0, 4 | fast, every corner | every block on transistors, the NOR counter extracted, `loop` bench |
| loop_model_agreement (loop) | at most 20 % | 14.1 % (12.4 % at typical, 10.6 % at fast) | slow | `loop` bench against the model built from the `model` bench's own block fits |
| power (loop, NOR mode, 1.0 GHz) | at most 18 mW | 2.96 mW | typical | `loop` bench, analog supplies |

The `dco`, `divider` and `glitch` benches ran in their shortened forms (`doc/notes/dco-bench-time.md`, `doc/notes/counters-bench-time.md`, `doc/notes/outmux-glitch-bench-time.md`).

In the same run `signoff/kr_presc_nor.toml` signed off the drawn counter on its own (SIGNOFF PASS). The kit's KLayout
deck found no DRC error, LVS matched 43 devices and 6 ports, and the extraction gave 57.95 fF of wiring. The area is
667.13 um2. `nor_drawn_high` read 2450, 3350 and 4650 MHz at slow, typical and fast at 125 C, with the bench's kit
cells extracted too, and the layout fault (`tests/faults/kr_presc_nor_cki_via.patch`) was caught by LVS.

The model rows ran at every corner in that run (lock 16.86, 17.97 and 17.71 us, jitter 10.63, 14.85 and 10.04 ps
at typical, slow and fast). The jitter is a cycle-level run of the filter's exact arithmetic with the TDC's
rounding and boundary width and seeded device noise (`krinor/cycle.py`, `doc/notes/loop-tracking-set.md`), and
the tracking set is 600/1024 and 12/1024 with the fine code dithered. The logic bench runs 18 cases at each of three parameter sets taken from the block
benches of that run (`tests/cases/logic/`), plus the review's slow-corner cases and the gain trim from spread
start phases at the slow and fast sets. Among them is calibration on gapped bands, which must end in CAL_FAIL
after three attempts (`doc/registers.md`), and the logic fault (`tests/faults/logic_band_shift_sign.patch`)
makes four of them fail, which CI's fault check confirmed.

Two circuit faults are planted as well (`runs/faults.md`). A TDC delay stage drawn at twice the minimum length
nearly doubles the TDC step, so the gain trim refuses the loop gain and `lock_time` fails, and a static-counter NAND
wired to `q2` in place of `q2b` divides by 3 for 5, so `fallback_high` fails. Both catches were shown with
`signoff sim` on patched copies of the tree on 2026-12-24, and CI's fault check caught both in the run of dced7b2
(the TDC fault at typical and slow; at fast the loop still locked under it).

The closed loop is verified in two runs at every corner. The settling run (`settle`) has a behavioural ring and
divider fitted by its own short simulations at the corner, the TDC, output multiplexer and spine buffer as
transistors, and `kr_ctrl` in d_cosim. It starts with the bias and the ring settled, two fine codes and three TDC
steps off lock, and runs through acquisition, lock, hand-over, NOR check and switch to 16 held NOR cycles, ended by
its cycle count. Where the sequencer would start the gain trim, the bench loads the trimmed gain from its own DCO and
TDC fits, because calibration is run in the model and the logic bench (`doc/notes/settle-time-limit.md`).
The transistor run (`loop`) has every block as transistors and starts in lock from a loaded logic state with
about 8 TDC steps of phase error, and goes through the switch to the NOR counter. The run's init simulation enables the bias and the ring together,
as the sequencer does, and takes the ring's state 280 ns later, once the band plates and the bias have settled
(`doc/notes/loop-start-ring-rise.md`). In the clean-clone CI of dced7b2 it met every row at every corner, in 29.9, 34.6 and 38.5 CPU minutes at slow,
typical and fast on a machine with all eight cores busy, the `model` bench's block fits included, and the
settling runs took 16.6 to 23.1 CPU minutes with their fits (`runs/ci-cpu.md`). Every attempt is in `runs/loop-cpu.md`.
`doc/plots/lock_transient.png` is drawn by `krinor/plot_loop.py` from a settling run at typical (`signoff sim` at
363545a, 21.6 CPU minutes with its fits), in which the lock flag first rises 1.30 us into the run and the NOR switch
comes at 1.52 us, with 16 held NOR cycles and 3.0 ps of hold error.

Other figures, against the plan's budgets:

| Figure | typical | slow | fast | Source and run |
|---|---|---|---|---|
| DCO band used at 750 MHz / 1.0 GHz | 31 / 18 | 15 / 8 | 54 / 36 | schematic, `dco` bench, `build/coord/dco-CORNER`, 2026-12-23 |
| DCO fine step near 1.0 GHz | 0.416 MHz | 0.429 MHz | 0.353 MHz | schematic, `dco` bench, clean-clone CI of dced7b2 |
| Ring, tap buffer and bias power near 1.0 GHz | 0.93 mW | 0.67 mW | 1.33 mW | schematic, `dco` bench, clean-clone CI of 151aec1 |
| Ring supply pushing near 1.0 GHz, `vdd_dco` alone with the bias held | 16.97 MHz per 10 mV | 16.34 MHz per 10 mV | 15.40 MHz per 10 mV | schematic, `dco` bench, clean-clone CI of dced7b2 (`doc/notes/dco-ring-supply-pushing.md`) |
| Ring within one fine step of final after enable | 240 ns | 204 ns | 196 ns | schematic, `benches/dco_drift.sp` with the fine DAC at 0.2 um (`runs/ring-drift.md`) |
| TDC step / offset at zero phase | 21.8 / -2.0 ps | 30.9 / +3.2 ps | 15.7 / +0.7 ps | schematic, `tdc` bench, 2026-12-22 (`doc/notes/tdc-offset.md`), the TDC and bench before fa28fd5; CI does not run this bench, because no row reads it |
| TDC step / offset up and down / boundary width, the model's fit | 22.68 / +0.90, -9.23 ps / 0.45 step | 31.84 / +8.47, -15.69 ps / 0.76 step | 16.90 / +17.09, +1.21 ps / 0.94 step | schematic, TDC fit of the `model` bench (the counters' drive, swept both ways), clean-clone CI of dced7b2 |
| Supply step on `vdd_dco` held in lock, N = 12 and 16 (of 0.5, 1, 2 and 20 mV) | 1 mV | 1 mV | 0.5 mV | model with the fitted pushing, `model` bench, clean-clone CI of dced7b2 (`doc/notes/loop-supply-step.md`) |
| NOR prescaler power, ck to out at 1 GHz | 0.23 mW, 253 ps | 0.17 mW, 358 ps | 0.32 mW, 184 ps | extracted counter, `nor` bench at each corner's own temperature, clean-clone CI of 151aec1 |
| Jitter estimate by source (ring / bias / DAC / TDC) | 6.9 / 10.3 / 4.3 / 1.8 ps | 8.4 / 3.4 / 4.1 / 2.6 ps | 5.3 / 7.4 / 3.6 / 1.4 ps | device noise, `krinor.noise` (`doc/notes/noise-budget.md`), `model` bench at N = 16, clean-clone CI of 151aec1, with the tracking set before 5a51b28 |

The four `dco` rows of the first table are from the form of the `dco` bench before 621db86, which timed `ck` and read some codes wrong by up to 0.15 %. The present form gives 36.19, 20.22 and 49.72 % as the least overlap at typical, slow and fast, and the same range ends within 0.1 % (`doc/notes/dco-bench-time.md`, schematic, `build/work/new2-CORNER`). CI has not yet run it.

The slow corner's band overlap is below the plan's 40 %, although the locked row holds
(`doc/notes/dco-slow-overlap.md`). The bias outputs pass through a 400 kHz low-pass against the core's flicker
noise (`doc/notes/bias-noise.md`), which a one-shot bypasses for about 250 ns after enable, so the sequencer waits
32 cycles and a 16-cycle run-in before band search. Weak pull-ups hold the bottom plates of the band bits that are
off, so the ring no longer creeps for microseconds after enable and band changes (`doc/notes/dco-band-plate-drift.md`).
The NOR counter's range rows are judged on its extracted layout. Corner crossings outside CI are in `runs/crossings.md` and `runs/crossings-dco.md`.

## Running it

Two commands do the whole set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | runs the whole closed loop on transistors at the typical corner from reset (over an hour), outside CI |
| `make test` | builds the logic and runs the project's tests (`build/venv/bin/python3 -m pytest -q tests`) |

Either one first makes a virtual environment in `build/venv` from the first `python3` on the path and installs
the packages pinned in `requirements.txt` (numpy, pytest, matplotlib and klayout) into it. Every target runs its
Python there, so the machine's own Python needs none of them and no root is needed.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the NOR counter into `build/layout/kr_presc_nor.gds` |
| `make plots SPEC=build/signoff/krinor/spec RUN="CI of 1a2b3c4"` | redraws the five plots in `doc/plots/` from the run folders of one sign-off run, with `RUN` in every title (see Plots) |
| `make flow` | takes `kr_ctrl` through the stock OpenROAD flow to detailed routing and times it at slow and fast (about 20 minutes on two cores, work folder `build/flow`) |
| `make signoff` | runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` does all of this from a clean clone.

Signoff starts each bench command and post-processing script (`python3 -m krinor...`) with bash in the project's
root and the caller's environment, so they run with whichever `python3` comes first on the path. `make signoff`
and `.ci/run` put `build/venv/bin` first. By hand, do the same:

```
make deps
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/krinor.toml reset
```

## Plots

Each plot in `doc/plots/` is drawn by its own script from the run folders of one sign-off run, and its title
names the corner, the run and whether it comes from the schematic, the drawn layout or the model. `SPEC` is the
`spec` folder that `signoff run signoff/krinor.toml` leaves (`build/signoff/krinor/spec`), or that
`signoff sim signoff/krinor.toml BENCH` leaves (`build/signoff/krinor.sim.BENCH/spec`). A missing or garbled input
makes `make plots` exit non-zero with the script and the file named, after it has drawn the plots whose inputs are
there.

| Plot | Script | Reads |
|---|---|---|
| `dco_tuning.png` | `krinor/plot_dco.py` | `dco/CORNER/dco_table.csv`, the nominal run at each of typical, slow and fast that is present (at least one) |
| `lock_transient.png` | `krinor/plot_loop.py` | `settle/typical/settle.txt` |
| `cold_start.png` | `krinor/plot_start.py` | `model/typical/lock_n12.txt`, `lock_n16.txt` and `dco_table.txt` |
| `phase_noise.png` | `krinor/plot_noise.py` | `model/typical/noise_nor/noise_budget.json` and `model/typical/cycle_n16.json` |
| `kr_presc_nor_layout.png` | `krinor/plot_layout.py` | `build/layout/kr_presc_nor.gds`, which `make layout` writes |

The cold start plot needs the sequencer state lines (`T`) of the model's records, which the model writes from
363545a on, so the model folders of older runs cannot give it.

The plots in the tree are drawn from `signoff sim` runs at typical alone, and slow and fast are not in the tuning
plot. The `dco` bench ran at 9cef8ee with `--samples 0` (6.3 CPU minutes, 36.19 % least overlap, band 18 for
1.0 GHz), the `settle` bench at 363545a (21.6 CPU minutes) and the `model` bench at b042b61 (9.6 CPU minutes, lock
in 16.86 us, 10.63 ps of jitter, the same figures as the clean-clone CI of dced7b2 at typical). The layout plot is
of `make layout` at 9cef8ee.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges every
row of `signoff/krinor.limits.toml` at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row
not met yet and every part of the specification not built yet, each with its reason.

Other tools come with the machine: Python 3 with its `venv` module (`python3-venv` on Debian), ngspice 45 with
XSPICE `d_cosim`, Icarus Verilog, Verilator, Yosys, KLayout (the layout script uses the `klayout` Python package
of `build/venv`), Magic and Netgen (which `signoff` runs for extraction and LVS) and the IHP SG13G2 PDK under
`$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `kr_pll` |
| `layout/` | the script that draws `kr_presc_nor` from the kit's device PCells (`make layout` writes `build/layout/kr_presc_nor.gds`) |
| `rtl/` | the control logic `kr_ctrl` in SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `kr_ctrl`, its corner timing script and `run.py`, which runs both |
| `benches/` | ngspice decks of the block benches, the loop's d_cosim bench tops and fitted ring and divider in `benches/loop/`, and the logic preload used by the bench tops |
| `krinor/` | measurement scripts of the benches, the block fits, the loop command (`model`, `settle`, `loop`), the noise budget and the logic benches |
| `model/` | real-number block models, the logic bench top, and the Verilator loop model in `model/top/` |
| `tests/` | pytest tests of the measurements, the logic's Icarus testbenches, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`krinor.toml` for the whole IP, `kr_presc_nor.toml` for the drawn NOR counter), the locked limits and the pending list |
| `doc/` | design review, register map, notes on design failures, plots |
| `runs/` | records of long runs, crossings and each bench's CPU time (`runs/ci-cpu.md`) |

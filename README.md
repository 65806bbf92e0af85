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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no
layout yet), taken from the run folders of `.ci/run` on a clean clone of 2026-12-22 04:09
(`build/signoff/krinor/spec/BENCH/CORNER`), except the loop, described below the table.
The worst corner is given. The model, the logic's sign-off benches, the flow and the layout are not built yet,
so their rows stand in `signoff/pending`.

| Row | Limit | Figure | Worst at | Run |
|---|---|---|---|---|
| dco_low (lowest band, fine all on) | at most 750 MHz | 660.9 MHz | fast | `dco` bench |
| dco_high (highest band, fine all off) | at least 1000 MHz | 1497 MHz | slow | `dco` bench |
| dco_overlap | at least 10 % | 18.5 % | slow | `dco` bench |
| dco_overlap_mismatch (6 samples) | at least 10 % | 36.8 % | typical sample 4 | `dco` bench |
| nor_low (125 C) | at most 500 MHz | 100 MHz, the sweep's floor | every corner | `nor` bench |
| nor_high (125 C) | at least 1250 MHz | 2650 MHz | slow | `nor` bench |
| nor_operating / nor_operating_high | at most 750 / at least 1000 MHz | 100 / 2650 MHz | slow | `nor` bench |
| nor_mismatch (6 samples) | at least 1250 MHz | 3475 MHz | typical sample 6 | `nor` bench |
| nor_stretch (printed only) | at least 1500 MHz | 2650 MHz | slow | `nor` bench |
| fallback_high (125 C) | at least 1100 MHz | 2089 MHz | slow | `fallback` bench |
| divider_ratios (N = 12 to 16, both modes, both switches) | 0 cycles | 0 of 50 | every corner | `divider` bench |
| glitch_pulse | at least 40 % | 46.7 % | fast | `glitch` bench |
| loop_lock_typical, power | at least 16 cycles, at most 18 mW | not yet shown | typical | see below |

The whole transistor loop (every block as transistors, `kr_ctrl` in d_cosim, N = 16, the NOR counter in the
loop) runs and closes at typical, but no run has yet reached the NOR switch and its 16 held cycles inside the
bench's 60 minutes on this machine. `runs/loop-cpu.md` records each run and how far it got, and
`doc/notes/loop-run-time.md` the reasons. The loop rows at slow and fast wait for the specification's two
shorter runs, which are not built yet. `doc/plots/lock_transient.png` is drawn by `make loop` once a run
finishes, so it is not in the tree yet. The logic's own closed-loop tests around real-number block models
(`tests/rtl/tb_loop.sv`) lock at N = 12 and 16, pass the NOR check, switch and hold.

Other figures of the same runs, against the plan's budgets:

| Figure | typical | slow | fast |
|---|---|---|---|
| DCO band used at 750 MHz / 1.0 GHz | 30 / 18 | 15 / 7 | 54 / 36 |
| DCO fine step near 1.0 GHz | 0.385 MHz | 0.437 MHz | 0.323 MHz |
| Ring, tap buffer and bias power near 1.0 GHz | 0.92 mW | 0.67 mW | 1.32 mW |
| NOR prescaler power at 1.0 GHz | 0.21 mW | | |
| Prescaler output delay at the retiming flop, static / NOR | | 425 / 506 ps (limit 600) | |
| ck to div | | 227 ps | |
| Output multiplexer and spine buffer power at 1.0 GHz | 1.47 mW | | |

The fine step misses the plan's 0.4 MHz at the slow corner, and the slow corner's band overlap (18.5 %) is
below the plan's 40 %, although both locked rows hold. `doc/notes/dco-slow-overlap.md` gives the trade.
The NOR counter's range rows are meant for the extracted layout, which is not drawn yet. The `nor` bench sweeps
from 100 MHz to 4 GHz, so 100 MHz is a bound, not the end of the range.

## Running it

Two commands do the whole set-up on a fresh machine (each installs the Python packages it needs):

| Command | What it does |
|---|---|
| `make loop` | runs the whole closed loop on transistors at the typical corner (over an hour) and draws `doc/plots/lock_transient.png` |
| `make test` | builds the logic and runs the project's tests (`python3 -m pytest -q tests`) |

`make signoff` runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. `.ci/run`
does all of this from a clean clone.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges every
row of `signoff/krinor.limits.toml` at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row
not met yet and every part of the specification not built yet, each with its reason.

Other tools come with the machine: ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Verilator, Yosys and the
IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `kr_pll` |
| `rtl/` | the control logic `kr_ctrl` in SystemVerilog |
| `benches/` | ngspice decks of the block benches, and the loop's d_cosim wrapper in `benches/loop/` |
| `krinor/` | measurement scripts of the benches and the loop command |
| `model/` | real-number block models used by the logic's closed-loop tests |
| `tests/` | pytest tests of the measurements, the logic's Icarus testbenches, and test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, register map, notes on design failures, plots |
| `runs/` | records of long runs |

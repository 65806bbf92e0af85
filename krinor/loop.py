"""Closed loop at one corner in two runs, the settling run (settle) and the transistor run (loop), and the whole loop."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from krinor import fit, wave

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 16e-9
TARGET_HZ = 1.0e9
M, S = 4, 0
N = 4 * M + S
MAX_STEP = fit.MAX_STEP
# Fits run four decks at once, because the transistor loop, the longest bench, needs them first or waits for
# the model or settling bench to end the same fit (krinor.fit.shared).
FIT_JOBS = 4

# Settling run
# TIMING: the shortest settle, lock count and NOR window that the registers allow (8, 4 and 4 cycles).
# The gain trim's result is loaded from the fits where the trim would start, so the run keeps acquisition's wait
# for a centred phase and a steady integral and leaves out the 74-cycle trim.
LOCK_CODE, WINDOW_CODE = 0, 0
# The fitted divider's edge reaches the TDC through a dac bridge and a kit buffer, about this much later
DIV_PATH = 60e-12
HOLD_CYCLES = 16
# The run has no wall-time budget of its own. It ends HOLD_CYCLES after the NOR switch, or at this many
# reference cycles, and signoff's bench minutes bound the command.
SETTLE_MAX_CYCLES = 320
PRESET_OFFSET = 2
RING_SETTLED = 10
START_STEPS = 3

# Whole transistor loop from reset, outside CI
WHOLE_MINUTES = 240
WHOLE_MAX_CYCLES = 480

# Transistor run
# No wall-time budget of its own: every run ends on its cycle count, and signoff's bench minutes bound the
# command.
LOOP_MINUTES = math.inf
LOOP_START_STEPS = 8
LOOP_CYCLES_AFTER_LOAD = 12
LOOP_TDC_DELAYS = 13
LOOP_TDC_REACH = 0.3e-9
# divider edges of the probe after its first one at which the load comes
LOAD_DIVIDER_EDGE = 2
LOAD_EDGE = 2
RELEASE = 1e-9
REFERENCE_START = 2e-9
# A start further than this from the plan means the probe no longer describes the run.
START_TOLERANCE_STEPS = 3
# The init run starts with the bias enabled and settled at its operating point and enables the ring at 1 ns,
# then takes its snapshot at 280 ns. From its enable the ring comes up to speed over about 60 ns
# (doc/notes/loop-start-ring-rise.md). The sequencer enables the bias and
# the ring together, but the bias then needs its 1 us bypass pulse, which would take the init run past a
# microsecond. Behind the 30 kHz filter the ring's start hardly moves the bias: at typical the ring stayed within
# 0.45 fine steps of the frequency it settles to after a joint enable, from 50 ns to 0.5 us (`runs/ring-drift.md`).
# The init reads the frequency over the 40 ns before the snapshot, then moves the fine code by INIT_FINE_APART and
# reads it again for the fine step. Only the part from INIT_SAVED on is kept.
INIT_STOP = 332e-9
INIT_SAVED = 238e-9
INIT_SNAPSHOT = 280e-9
INIT_LATER = 281e-9
INIT_FINE_APART = 32
INIT_WINDOWS = ((240e-9, 280e-9), (296e-9, 331e-9))

SUPPLIES = ("bias", "dco", "tdc", "nor", "static", "cnt", "mux", "spine")
# relative, for the supplies' powers against their total; wrdata rounds far finer
POWER_TOLERANCE = 1e-4
Q = [f"q{k}" for k in range(31, -1, -1)]
SHIM_TIME = fit.SHIM_TIME


class LoopError(Exception):
    """A run or waveform that cannot give the loop's figures."""


# Edges and cycles

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if len(np.asarray(t)) < 2:
        raise LoopError("a waveform is empty")
    try:
        return wave.crossings(t, v, level, edge)
    except wave.WaveError as error:
        raise LoopError(str(error)) from None


def offsets(ref_edges, div_edges, reach=REFERENCE_PERIOD / 2):
    """For each reference edge, the nearest divider edge minus it (positive when div is late), or nan."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.sort(np.asarray(div_edges, float))
    result = np.full(len(ref_edges), np.nan)
    if len(div_edges) == 0:
        return result
    places = np.searchsorted(div_edges, ref_edges)
    for index, (edge, place) in enumerate(zip(ref_edges, places)):
        near = [div_edges[k] - edge for k in (place - 1, place) if 0 <= k < len(div_edges)]
        best = min(near, key=abs)
        if abs(best) < reach:
            result[index] = best
    return result


def sample(t, v, times):
    """v at the given times, linearly interpolated; a time outside the waveform fails."""
    t, times = np.asarray(t, float), np.asarray(times, float)
    if len(times) and (times.min() < t[0] or times.max() > t[-1]):
        raise LoopError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def first_rise(t, v, level, what):
    rises = crossings(t, v, level, "rise")
    if len(rises) == 0:
        raise LoopError(f"{what} never rises")
    return rises[0]


# Figures

def lock_states(t, lock, ref_edges, level):
    """Lock flag of each whole reference cycle, read mid-cycle after the logic has updated it."""
    return sample(t, lock, np.asarray(ref_edges[:-1]) + REFERENCE_PERIOD / 2) >= level


def lock_drops(ref_edges, locked, first_lock):
    """Reference cycles with the lock flag low from the first lock on."""
    starts = np.asarray(ref_edges[:-1])
    after = starts >= first_lock
    if not np.any(after):
        raise LoopError("no whole reference cycle after the first lock")
    return int(np.sum(~np.asarray(locked)[after]))


def nor_cycles(ref_edges, locked, cycle_offsets, switch, prescaler_counts=None, expected_count=None):
    """Whole reference cycles from the NOR switch on, held in lock with one divider edge each."""
    starts = np.asarray(ref_edges[:-1])
    held = 0
    for index in np.nonzero(starts >= switch)[0]:
        if not locked[index] or np.isnan(cycle_offsets[index]):
            break
        if prescaler_counts is not None and prescaler_counts[index] != expected_count:
            break
        held += 1
    return held


def worst_offset(cycle_offsets, first, count):
    """Largest |offset| over count cycles from index first; every cycle needs its divider edge."""
    window = np.asarray(cycle_offsets)[first:first + count]
    if first < 0 or len(window) < count:
        raise LoopError(f"fewer than {count} reference cycles in the window")
    if np.any(np.isnan(window)):
        raise LoopError("a reference cycle in the window has no divider edge")
    return float(np.max(np.abs(window)))


def min_pulse_pct(t, out, level, start, stop):
    """Narrowest complete high or low pulse of out within [start, stop], as % of its median period there."""
    rises, falls = crossings(t, out, level, "rise"), crossings(t, out, level, "fall")
    rises, falls = rises[(rises >= start) & (rises <= stop)], falls[(falls >= start) & (falls <= stop)]
    if len(rises) < 3 or len(falls) < 3:
        raise LoopError("the output has fewer than three edges of each kind in the switch window")
    high = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    low = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    period = float(np.median(np.diff(rises)))
    return 100.0 * min(min(high), min(low)) / period


def average_power(t, power, start, stop):
    """Mean of power over [start, stop] by the trapezoid rule."""
    if not stop > start or start < t[0] or stop > t[-1]:
        raise LoopError("the power window lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def supply_power(t, waves, start, stop, supplies=SUPPLIES):
    """Mean power in mW over [start, stop] of all analog supplies together and of each one. The supplies must
    add up to the total within POWER_TOLERANCE."""
    names = ["power", *(f"power_{name}" for name in supplies)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise LoopError(f"the waveforms lack {', '.join(missing)}")
    total = 1e3 * average_power(t, waves["power"], start, stop)
    each = {name: 1e3 * average_power(t, waves[f"power_{name}"], start, stop) for name in supplies}
    if not all(math.isfinite(value) for value in [total, *each.values()]):
        raise LoopError("a supply's power is not finite")
    if abs(sum(each.values()) - total) > POWER_TOLERANCE * max(abs(total), 1e-3):
        raise LoopError(f"the supplies add up to {sum(each.values()):.6g} mW, where their total is {total:.6g} mW")
    return total, each


def counts_per_cycle(ref_edges, edges):
    """Edges in each whole reference cycle [ref[i], ref[i+1])."""
    places = np.searchsorted(np.sort(edges), ref_edges)
    return np.diff(places)


# Waveform file

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return wave.read(path)
    except wave.WaveError as error:
        raise LoopError(str(error)) from None


# Run length

def stop_held(hold):
    """Reference edges with sel_nor high at which the bench top ends the run.

    sel_nor rises just after reference edge k, the first whole cycle in NOR mode is [k+1, k+2), and the
    top counts edge k+1 as its first. Hold whole cycles are complete at edge k+1+hold, the count's hold+1,
    and the last cycle's lock sample and divider edge both come before it."""
    return hold + 1


# Settling run

def settle_measure(waves, vdd, hold=HOLD_CYCLES):
    """nor_cycles, lock_drops, hold_error_ps and switch_error_ps of a settling run."""
    need = ["time", "v(ref)", "v(div)", "v(lock)", "v(sel_nor)"]
    missing = [name for name in need if name not in waves]
    if missing:
        raise LoopError(f"the waveforms lack {', '.join(missing)}")
    t, level = waves["time"], vdd / 2
    ref_edges = crossings(t, waves["v(ref)"], level)
    div_edges = crossings(t, waves["v(div)"], level)
    if len(ref_edges) < hold + 4:
        raise LoopError(f"only {len(ref_edges)} reference edges")
    cycle_offsets = offsets(ref_edges[:-1], div_edges)
    locked = lock_states(t, waves["v(lock)"], ref_edges, level)
    first_lock = first_rise(t, waves["v(lock)"], level, "lock")
    switch = first_rise(t, waves["v(sel_nor)"], level, "sel_nor")
    starts = ref_edges[:-1]
    after_switch = int(np.searchsorted(starts, switch))
    if len(starts) - after_switch < hold:
        raise LoopError(f"the run ends {len(starts) - after_switch} whole reference cycles after the NOR switch, "
                        f"before {hold}")
    figures = {
        "nor_cycles": nor_cycles(ref_edges, locked, cycle_offsets, switch),
        "lock_drops": lock_drops(ref_edges, locked, first_lock),
        "hold_error_ps": 1e12 * worst_offset(cycle_offsets, len(starts) - hold, hold),
        "switch_error_ps": 1e12 * worst_offset(cycle_offsets, after_switch, 8),
    }
    return figures, {"ref_edges": ref_edges, "offsets": cycle_offsets, "first_lock": first_lock, "switch": switch}


# Transistor run

def period_counts(clock_edges, output_edges):
    """Clock edges in each whole period [out[i], out[i+1]) of an output."""
    if len(output_edges) < 2:
        return np.array([], int)
    return np.diff(np.searchsorted(np.sort(clock_edges), output_edges))


def count_errors(ck_edges, div_edges, prescaler_edges, modulus=N, prescaler_lengths=(4,)):
    """Divider periods that are not modulus ck periods long, and prescaler periods of any other length
    than prescaler_lengths, over every whole period of each output given."""
    errors = int(np.sum(period_counts(ck_edges, div_edges) != modulus))
    for edges in prescaler_edges:
        errors += int(np.sum(~np.isin(period_counts(ck_edges, edges), prescaler_lengths)))
    return errors


def nor_periods(ck_edges, div_edges, use_nor, modulus=N):
    """Whole divider periods that start at or after the counters take the NOR output, each modulus long,
    counted until the first wrong one."""
    div_edges = np.asarray(div_edges, float)
    counts = period_counts(ck_edges, div_edges)
    held = 0
    for start, count in zip(div_edges[:-1], counts):
        if start < use_nor:
            continue
        if count != modulus:
            break
        held += 1
    return held


def sign_errors(errors_steps, fine_codes, integrals, least=2.0):
    """Cycles with an error of at least least TDC steps whose fine code stands on the wrong side of the
    integral. A positive error (div late) means a slow ring, which a fine code below the integral speeds up."""
    errors_steps, fine_codes, integrals = (np.asarray(x, float) for x in (errors_steps, fine_codes, integrals))
    if not len(errors_steps) == len(fine_codes) == len(integrals):
        raise LoopError("the errors, fine codes and integrals differ in length")
    if len(errors_steps) == 0:
        raise LoopError("no cycle to check the correction's sign on")
    if np.any(np.isnan(errors_steps)):
        raise LoopError("a cycle has no divider edge")
    late = (errors_steps >= least) & (fine_codes > integrals)
    early = (errors_steps <= -least) & (fine_codes < integrals)
    return int(np.sum(late | early))


def read_trace(path):
    """Rows of the bench top's logic trace: time (s), band, fine, integral (fine steps), error, lock, state, sel_nor."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no logic trace")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise LoopError(f"{path}: unparsed trace line {line!r}")
        try:
            values = [int(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}: unparsed trace line {line!r}") from None
        rows.append(values)
    if not rows:
        raise LoopError(f"{path}: empty logic trace")
    table = np.array(rows, float)
    table[:, 0] *= 1e-12
    table[:, 3] /= 1024.0
    error = table[:, 4].copy()
    table[:, 4] = np.where(error >= 32, error - 64, error)
    return table


def trace_at(trace, times, column):
    """The trace's column as it stood just after the update at each of the given reference edges."""
    times = np.asarray(times, float)
    places = np.searchsorted(trace[:, 0], times + 1e-12)
    if np.any(places >= len(trace)):
        raise LoopError("the logic trace ends before the last reference edge asked for")
    found = trace[places, 0]
    if np.any(np.abs(found - times) > 100e-12):
        raise LoopError("the logic trace has no row at a reference edge")
    return trace[places, column]


# Decks

def bridges(name, inputs, outputs, low_at_op=None):
    """adc bridges into the logic, d_cosim, and dac bridges out of it. Outputs listed in low_at_op are
    inverted on both sides, so that the operating point, solved while every d_cosim output is 0, sees them
    high."""
    inverted = set(low_at_op or ())
    digital_in = [f"d_in_{k}" for k in range(len(inputs))]
    digital_out = [f"d_{n}" for n in outputs]
    lines = [f"Ain [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
             f"Actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}"]
    plain = [n for n in outputs if n not in inverted]
    flipped = [n for n in outputs if n in inverted]
    if plain:
        lines.append(f"Aout [{' '.join('d_' + n for n in plain)}] [{' '.join(plain)}] from_logic")
    if flipped:
        lines.append(f"Aout_high [{' '.join('d_' + n for n in flipped)}] [{' '.join(flipped)}] from_logic_high")
    return lines


def bridge_models(vdd, vvp, name):
    return [f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
            f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p",
            f".model from_logic_high dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=40p t_fall=40p",
            f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p']


def control(saves, written, output, stop_node, vdd, tstop, derived=(), start=0.0, step=MAX_STEP):
    lines = [".control", "set num_threads=1", "option klu", f"save {' '.join(saves)}"]
    if stop_node:
        lines.append(f"stop when v({stop_node}) > {vdd / 2}")
    lines += [f"tran 5p {tstop:.6g} {start:.6g} {step * 1e12:.0f}p", *derived, "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(written)}", ".endc", ".end", ""]
    return lines


SETTLE_OUT = ["rst_n", "sel_ring", "ck_m", "div_m", "lock", "sel_nor", "done", "bias_en",
              *(f"fine{k}" for k in range(6, -1, -1)), "dco_en"]


def settle_deck(header, netlist, vdd, tstop):
    """Settling run: the TDC, output multiplexer and spine buffer on transistors around kr_settle_top."""
    lines = [
        "krinor settling run, N = 16: fitted ring and divider, TDC and output on transistors",
        fit.includes(header, netlist),
        "",
        "* Supplies",
        "Vbench vdd_bench 0 {vdd}",
        "Vdig vdd_dig 0 {vdd}",
        "Vtdc vdd_tdc 0 {vdd}",
        "Vmux vdd_mux 0 {vdd}",
        "Vspine vdd_spine 0 {vdd}",
        "",
        "* Reference, 62.5 MHz with 50 ps edges, through kit buffers",
        "Vref ref_src 0 PULSE(0 {vdd} 2n 50p 50p 7.95n 16n)",
        "Xref1 ref_mid ref_src vdd_bench 0 sg13g2_buf_2",
        "Xref2 ref ref_mid vdd_bench 0 sg13g2_buf_4",
        "",
        "* Fitted ring and divider from the logic top, through kit buffers",
        "Xck_buf ck ck_m vdd_bench 0 sg13g2_buf_4",
        "Xdiv_buf div div_m vdd_bench 0 sg13g2_buf_2",
        "",
        "* Transistor blocks with the wire estimates of kr_pll",
        f"Xtdc ref div {' '.join(Q)} vdd_tdc 0 kr_tdc",
        "Xb_rst_n rst_n_b rst_n vdd_dig 0 sg13g2_buf_1",
        "Xb_sel_ring sel_ring_b sel_ring vdd_dig 0 sg13g2_buf_1",
        "Xmux ref ck sel_ring_b rst_n_b mux_out ring_ack vdd_mux 0 kr_outmux",
        "Xspine mux_out clk_out vdd_spine 0 kr_spinebuf",
        "* Spine load: a 14.1 um square MIM, 0.30 pF at typical as in the glitch bench",
        "Xspine_load clk_out 0 cap_cmim w=14.1u l=14.1u",
        "Cw_ck ck 0 10f",
        "Cw_div div 0 5f",
        "Cw_ref ref 0 5f",
        "Cw_mux mux_out 0 3f",
        "",
        "* Logic",
        *bridges("settle_logic", ["ref", "ring_ack", *Q], SETTLE_OUT),
        *bridge_models(vdd, "kr_settle.vvp", "settle_logic"),
        "",
    ]
    fine = "+".join(f"{2 ** k}*v(fine{k})" for k in range(7))
    saves = ["v(ref)", "v(div)", "v(clk_out)", "v(lock)", "v(sel_nor)", "v(sel_ring)", "v(done)", "v(dco_en)",
             *(f"v(fine{k})" for k in range(7))]
    written = ["v(ref)", "v(div)", "v(clk_out)", "v(lock)", "v(sel_nor)", "v(sel_ring)", "v(done)", "v(dco_en)", "fine_code"]
    lines += control(saves, written, "settle.txt", "done", vdd, tstop, derived=[f"let fine_code = ({fine})/{vdd}"])
    return "\n".join(lines)


LOOP_OUT = ["rst_n", "bias_en", "dco_en", *(f"band{k}" for k in range(5, -1, -1)), *(f"fine{k}" for k in range(6, -1, -1)),
            "m2", "m1", "m0", "s2", "s1", "s0", "sel_nor", "run_nor", "div_rst", "sel_ring", "lock", "done"]


def operating_levels(band, fine, ring_running):
    """Logic outputs that are high at the operating point of the transistor run: the codes, the enables and the
    ring selected, with the counters held in reset. The probe and the run ask for the NOR counter from the
    start, as the loaded state does. The init run starts with the bias on and the ring off."""
    high = {"rst_n", "sel_ring", "div_rst", "m2", "bias_en"}
    if ring_running:
        high |= {"dco_en", "run_nor"}
    high |= {f"band{k}" for k in range(6) if (band >> k) & 1}
    high |= {f"fine{k}" for k in range(7) if (fine >> k) & 1}
    return high


def operating_mask(high):
    """The same set as a mask over LOOP_OUT, most significant bit first, for the bench top."""
    return sum(1 << (len(LOOP_OUT) - 1 - index) for index, name in enumerate(LOOP_OUT) if name in high)


# Cut-down kr_pll netlists for the init run and the phase probe
BENCH_PLL = {
    "init": (("Xnor", "Xstatic", "Xcnt", "Xtdc"),
             ["* prescalers, counters and TDC left out of the init run", "Cinit_ck ck vss 20f",
              *(f"Rinit_{net} {net} vss 100k" for net in ("div", "ps", "pn", "nor_ok", *Q))]),
}


def bench_pll(path, kind):
    """kr_pll cut down for the init run, as the subcircuit kr_pll_<kind>.

    The init run only brings the ring, bias and output to their running state for the snapshot, with the
    counters held in reset. The clocked counters made it five times dearer (36 s against 7 s for 20 ns at
    slow, build/work/coord/initcost). The ring drives ck through a two-stage output buffer, so their ck gates
    are replaced by a 20 fF estimate: in the CI run of 2026-12-23 the probe, on the whole netlist, read the
    ring within 0.18 MHz (under half a fine code) of 1 GHz at the code that the init had chosen, at every
    corner. Nets left undriven are tied low through resistors so that the logic bridges see a level.

    The probe keeps the whole netlist. Its counters start from the operating point, not from the snapshot,
    and without the TDC that point put div high at fast (2026-12-23), so the probe's first divider edge no
    longer stood for the run's."""
    left_out, added = BENCH_PLL[kind]
    lines, cut = [], []
    for line in (ROOT / "spice/kr_pll.spice").read_text().splitlines():
        words = line.split()
        if line.startswith(".subckt kr_pll "):
            line = line.replace(".subckt kr_pll ", f".subckt kr_pll_{kind} ", 1)
        elif words[:1] and words[0] in left_out:
            cut.append(words[0])
            continue
        elif words[:1] == [".ends"]:
            lines += added
            line = f".ends kr_pll_{kind}"
        lines.append(line)
    if sorted(cut) != sorted(left_out):
        raise LoopError(f"spice/kr_pll.spice holds {', '.join(cut) or 'none'} of {', '.join(left_out)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return f"kr_pll_{kind}"


def loop_deck(header, netlist, vdd, vvp, high, tstop, mode, reference_delay=0.0, initial=None, start=0.0, pll=None):
    """The transistor run: kr_pll with every block, bridges and the logic top. mode is init, probe, loop or whole.
    pll is (netlist, subcircuit) of a cut-down kr_pll from bench_pll."""
    pll_ports = (["ref", *LOOP_OUT[:-2], "ck", "div", "ps", *Q, "nor_ok", "ring_ack", "clk_out", "vdd_dig"]
                 + [f"vdd_{name}" for name in SUPPLIES] + ["0"])
    lines = [
        f"krinor transistor run, N = 16, kr_ctrl in d_cosim ({mode})",
        fit.includes(header, netlist),
        f'.include "{pll[0] if pll else ROOT / "spice/kr_pll.spice"}"',
        "",
        "* Supplies",
        "* Each analog block has its own source so that its power can be read.",
        "Vbench vdd_bench 0 {vdd}",
        "Vdig vdd_dig 0 {vdd}",
        *(f"V{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES),
        "",
        "* Reference, 62.5 MHz with 50 ps edges, through kit buffers",
        f"Vref ref_src 0 PULSE(0 {{vdd}} {REFERENCE_START + reference_delay:.6g} 50p 50p 7.95n 16n)",
        "Xref1 ref_mid ref_src vdd_bench 0 sg13g2_buf_2",
        "Xref2 ref ref_mid vdd_bench 0 sg13g2_buf_4",
        "",
        "* Loop",
        f"Xpll {' '.join(pll_ports)} {pll[1] if pll else 'kr_pll'}",
        "* Spine load: a 14.1 um square MIM, 0.30 pF at typical as in the glitch bench",
        "Xspine_load clk_out 0 cap_cmim w=14.1u l=14.1u",
        "",
        "* Logic",
        *bridges("loop_logic", ["ref", "div", "ps", *Q, "nor_ok", "ring_ack"], LOOP_OUT, low_at_op=high),
        *bridge_models(vdd, vvp, "loop_logic"),
        "",
    ]
    if initial:
        lines += ["* Ring, bias and output from the init run", *(f".ic v({node})={value:.6g}" for node, value in initial.items()), ""]
    power = "+".join(f"v{name}#branch" for name in SUPPLIES)
    if mode == "init":
        # The linearized plot holds every node on a 2 ns grid, from which the snapshot is read.
        lines += [".control", "set num_threads=1", "option klu", "save all",
                  f"tran 2n {tstop:.6g} {INIT_SAVED:.6g} {MAX_STEP * 1e12:.0f}p",
                  "set wr_singlescale", "set wr_vecnames", "wrdata init_ck.txt v(ck) v(ref) v(ring_ack)", "linearize",
                  "wrdata init.txt all", ".endc", ".end", ""]
        return "\n".join(lines)
    if mode == "probe":
        # The counters' operating point can leave div high at the start (fast, 2026-12-25), and a stop on div high
        # then ends the run at once, so the probe runs to its end and the first rise is read from its waveform.
        lines += control(["v(ref)", "v(div)", "v(ck)"], ["v(ref)", "v(div)", "v(ck)"], "probe.txt", None, vdd, tstop)
        return "\n".join(lines)
    saves = ["v(ref)", "v(div)", "v(ck)", "v(ps)", "v(xpll.pn)", "v(xpll.xcnt.use_nor)", "v(clk_out)", "v(lock)",
             "v(sel_nor)", "v(sel_ring)", "v(done)", *(f"v{name}#branch" for name in SUPPLIES)]
    written = ["v(ref)", "v(div)", "v(ck)", "v(ps)", "v(xpll.pn)", "v(xpll.xcnt.use_nor)", "v(clk_out)", "v(lock)",
               "v(sel_nor)", "v(sel_ring)", "v(done)", "power", *(f"power_{name}" for name in SUPPLIES)]
    derived = [f"let power = -{vdd}*({power})", *(f"let power_{name} = -{vdd}*v{name}#branch" for name in SUPPLIES)]
    lines += control(saves, written, f"{mode}.txt", "done", vdd, tstop, derived=derived)
    return "\n".join(lines)


# Logic build and runs

def compile_top(folder, top, parameters, output):
    """iverilog the bench top, its models and the RTL into folder/output."""
    bench = [ROOT / "benches/loop" / f"{top}.sv"] + sorted((ROOT / "benches/loop").glob("kr_*_fit.sv"))
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise LoopError("no RTL in rtl/")
    # The bench files come first so that the RTL takes their timescale.
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(folder / output), "-s", top,
               *(f"-P{top}.{name}={value}" for name, value in parameters.items()), *map(str, bench + logic)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed on {top}: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else done.returncode}")


def run_deck(folder, name, text, minutes):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    try:
        return fit.run_ngspice(deck, minutes, allow_shim_time=True)
    except fit.FitError as error:
        raise LoopError(str(error)) from None


def ring_table(dco):
    """64 rows of band, period at fine 0 and period at fine 127 (ps), from the fit, with the band that holds
    1 GHz taken from the runs near it."""
    rows = []
    for band in range(64):
        low = 1 / fit.interpolate_code(dco["bands"], dco["f_fine0_hz"], dco["f_fine127_hz"], band, 0)
        high = 1 / fit.interpolate_code(dco["bands"], dco["f_fine0_hz"], dco["f_fine127_hz"], band, 127)
        if band == dco["band_for_1ghz"]:
            (fine_low, fine_high), (f_low, f_high) = dco["near_fines"], dco["near_hz"]
            slope = (1 / f_high - 1 / f_low) / (fine_high - fine_low)
            low = 1 / f_low - slope * fine_low
            high = low + slope * 127
        rows.append(f"{band} {low * 1e12:.4f} {high * 1e12:.4f}")
    return "\n".join(rows) + "\n"


def settle(folder, header, netlist, vdd):
    # The run takes the bias as settled. The TDC's fit places the start and, with the ring's fine step, gives
    # the loop gain that is loaded in place of the trim's reading.
    fit.JOBS = FIT_JOBS
    cache = fit.bench_cache()
    dco = fit.shared(cache, fit.dco, folder, header, netlist, vdd, math.inf, bias=False)
    divider = fit.shared(cache, fit.divider, folder, header, netlist, vdd, math.inf, band=dco["band_for_1ghz"])
    tdc = fit.shared(cache, fit.tdc, folder, header, netlist, vdd, math.inf, count=LOOP_TDC_DELAYS, reach=LOOP_TDC_REACH)
    gain = gain_q6(dco, tdc)
    fits = {"dco": dco, "divider": divider, "tdc": tdc}
    (folder / "fits.json").write_text(json.dumps(fits, indent=1))
    (folder / "ring_table.txt").write_text(ring_table(dco))
    # The run starts with the bias and the ring settled, as preset voltages, so the shortest bias settle serves.
    # The ring's drift from its enable is taken as run out (RING_SETTLED time constants before it), and the
    # preset fine code is placed from the settled frequency.
    settle_code = 0
    ppm_per_code = 1e6 * dco["fine_step_hz"] / TARGET_HZ
    settled_fine = dco["fine_for_1ghz"] + dco["drift_ppm"] / ppm_per_code
    band, fine = dco["band_for_1ghz"], min(127, max(0, round(settled_fine) + PRESET_OFFSET))
    start_error = tdc["offset_s"] + START_STEPS * tdc["step_s"] - DIV_PATH
    parameters = {"BAND": band, "FINE": fine, "M": M, "S": S, "TIMING": settle_code << 6 | WINDOW_CODE << 3 | LOCK_CODE, "STOP_HELD": stop_held(HOLD_CYCLES),
                  "GAIN_Q6": gain, "START_ERROR_PS": f"{start_error * 1e12:.3f}", "CK_TO_DIV_PS": f"{divider['ck_to_div_s'] * 1e12:.3f}",
                  "CK_TO_PS_PS": f"{divider['ck_to_ps_s'] * 1e12:.3f}", "DRIFT_PPM": f"{dco['drift_ppm']:.3f}",
                  "DRIFT_TAU_PS": f"{dco['drift_tau_us'] * 1e6:.1f}",
                  "ENABLED_BEFORE_PS": f"{RING_SETTLED * dco['drift_tau_us'] * 1e6:.1f}"}
    compile_top(folder, "kr_settle_top", parameters, "kr_settle.vvp")
    cpu = run_deck(folder, "settle", settle_deck(header, netlist, vdd, SETTLE_MAX_CYCLES * REFERENCE_PERIOD), math.inf)
    figures, detail = settle_measure(read_waves(folder / "settle.txt"), vdd)
    reversals = len(SHIM_TIME.findall((folder / "settle.log").read_text(errors="replace")))
    summary = {"preset": {"band": band, "fine": fine, "gain_q6": gain, "start_error_s": start_error},
               "figures": figures, "first_lock_s": detail["first_lock"], "switch_s": detail["switch"],
               "settle_cpu_s": cpu, "fit_cpu_s": dco["cpu_s"] + divider["cpu_s"],
               "shim_time_reversals": reversals}
    (folder / "settle.json").write_text(json.dumps(summary, indent=1))
    return figures


def table_fit(blocks, folder, header, netlist, vdd, say):
    """The model bench's DCO fit at this corner (`model.fit_block`) into blocks, and the band table that the init
    run takes from it."""
    from krinor import model
    fit.JOBS = FIT_JOBS
    try:
        dco = model.fit_block("dco", blocks, folder, header, netlist, vdd, say)
    except model.ModelError as error:
        raise LoopError(str(error)) from None
    return {"f_fine0_hz": [f / dco["table_scale"] for f in dco["f_fine0_hz"]],
            "f_fine127_hz": [f / dco["table_scale"] for f in dco["f_fine127_hz"]], "cpu_s": dco["cpu_s"]}


def later_fits(blocks, folder, header, netlist, vdd, minutes, say):
    """The model bench's divider and TDC fits into blocks, which the judged comparison runs on, and the TDC's step
    for the run itself; they run beside the init run, which needs only the band table.

    The run's fine step near 1 GHz comes from the init run, and the TDC's offset and the divider's delays from
    the run itself, so its own TDC fit needs only the step. 13 delays over +-0.3 ns serve for it, which keeps ten
    off the rails at fast, where the line is shortest (16 TDC steps of 17 ps)."""
    from krinor import model
    try:
        for name in ("divider", "tdc"):
            model.fit_block(name, blocks, folder, header, netlist, vdd, say)
        return fit.shared(fit.bench_cache(), fit.tdc, folder, header, netlist, vdd, minutes, count=LOOP_TDC_DELAYS,
                          reach=LOOP_TDC_REACH)
    except (model.ModelError, fit.FitError) as error:
        raise LoopError(str(error)) from None


def init_codes(table):
    """Band, and the two fine codes of the init run: the table's code for 1 GHz and one 32 codes from it."""
    band = fit.choose_band(fit.TABLE_BANDS, table["f_fine0_hz"], table["f_fine127_hz"])
    first = fit.code_for(fit.TABLE_BANDS, table["f_fine0_hz"], table["f_fine127_hz"], band)
    return band, first, first + INIT_FINE_APART if first + INIT_FINE_APART <= 127 else first - INIT_FINE_APART


def init_dco(table, band, codes, edges):
    """The DCO fit from the init run: the band table scaled onto the ring's frequency at the two fine codes,
    read from the settled ck edges in INIT_WINDOWS."""
    edges = np.asarray(edges, float)
    near = [fit.settled_frequency(edges[(edges > start) & (edges < stop)], skip=0) for start, stop in INIT_WINDOWS]
    order = np.argsort(codes)
    dco = fit.near_fit(fit.TABLE_BANDS, table["f_fine0_hz"], table["f_fine127_hz"], band,
                       [int(codes[k]) for k in order], [near[k] for k in order])
    return {**dco, "step_s": MAX_STEP, "cpu_s": table["cpu_s"]}


def run_divider(ck_edges, div_edges, ps_edges, use_nor, first_cycle):
    """ck-to-div and ck-to-ps delays of the run from the load on, div split at the NOR counter's hand-over."""
    ck_edges, div_edges, ps_edges = (np.asarray(edges, float) for edges in (ck_edges, div_edges, ps_edges))
    static = div_edges[(div_edges >= first_cycle) & (div_edges < use_nor)]
    nor = div_edges[div_edges > use_nor + REFERENCE_PERIOD]
    ps = ps_edges[(ps_edges >= first_cycle) & (ps_edges < use_nor)]
    if len(static) < 2 or len(nor) < 2 or len(ps) < 4:
        raise LoopError(f"the run gave {len(static)} static and {len(nor)} NOR divider edges and {len(ps)} ps edges")
    delays = {"ck_to_div_s": fit.edge_delays(ck_edges, static), "ck_to_ps_s": fit.edge_delays(ck_edges, ps),
              "ck_to_div_nor_s": fit.edge_delays(ck_edges, nor)}
    return {name: float(np.median(values)) for name, values in delays.items()}


def init_snapshot(path, time_s, prefixes=("xpll.xdco.", "xpll.xbias.", "xpll.xldo.", "xpll.xmux.", "xpll.xspine."),
                  nets=("xpll.vbn", "xpll.vbp", "xpll.vdd_ring", "xpll.mux_out", "ck", "clk_out", "ring_ack")):
    """Node voltages of the ring, bias, ring supply and output at time_s of the init run, for .ic lines."""
    # ngspice writes every vector of the plot, with a second time column before the branch currents, so
    # each name's first column is taken.
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no init waveforms")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path}: fewer than two samples")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise LoopError(f"{path}: unparsed sample") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]):
        raise LoopError(f"{path}: rows do not match the named columns")
    waves = {}
    for index, name in enumerate(lines[0]):
        waves.setdefault(name, table[:, index])
    if "time" not in waves:
        raise LoopError(f"{path}: no time column")
    t = waves["time"]
    if not t[0] <= time_s <= t[-1]:
        raise LoopError(f"the init run does not reach {time_s * 1e9:.1f} ns")
    index = int(np.argmin(np.abs(t - time_s)))
    values = {}
    for name, column in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node or node == "time":
            continue
        if node.startswith(prefixes) or node in nets:
            values[node] = float(column[index])
    if not any(node.startswith("xpll.xdco.") for node in values) or "ck" not in values:
        raise LoopError("the init run's snapshot holds no ring node")
    return values


def phase_plan(first_div, first_reference, error, divider_period, load_edge=LOAD_EDGE):
    """Reference delay that puts reference edge load_edge exactly error ahead of a divider edge of the probe.

    The counters count prescaler periods and the static prescaler runs through their reset, so the first
    divider edge is set by the ring's start and stays where the probe saw it. Only the reference moves. When
    the first divider edge comes too early for the reference to reach it, the plan takes the next one, a
    divider period later."""
    for later in range(3):
        delay = first_div + later * divider_period - error - (first_reference + (load_edge - 1) * REFERENCE_PERIOD)
        if REFERENCE_START + delay > 0:
            return delay
    raise LoopError(f"no divider edge of the probe from {first_div * 1e9:.3f} ns on can meet reference edge {load_edge}")


def gain_q6(dco, tdc):
    """Loop gain against the design's 0.256 TDC steps a fine code and reference cycle, in Q2.6."""
    steps_per_code = N * dco["fine_step_hz"] / TARGET_HZ ** 2 / tdc["step_s"]
    return int(round(64 * steps_per_code / 0.256))


def transistor_loop(folder, header, netlist, vdd, corner, started):
    say = lambda text: print(text, file=sys.stderr)
    blocks = {}
    fits = {"table": table_fit(blocks, folder, header, netlist, vdd, say)}
    band, first, second = init_codes(fits["table"])

    # init run: the ring started from rest, its state, and its frequency at two fine codes in this deck, with
    # the later fits beside it
    high = operating_levels(band, first, ring_running=False)
    compile_top(folder, "kr_loop_top", {"BAND": band, "FINE": first, "FINE_LATER": second,
                                        "LATER_PS": round(INIT_LATER * 1e12), "INIT": 1,
                                        "HIGH_AT_OP": f"28'd{operating_mask(high)}"}, "kr_init.vvp")
    init_pll = (folder / "kr_pll_init.spice", bench_pll(folder / "kr_pll_init.spice", "init"))
    with ThreadPoolExecutor(max_workers=1) as pool:
        later = pool.submit(later_fits, blocks, folder, header, netlist, vdd, LOOP_MINUTES, say)
        cpu = run_deck(folder, "init", loop_deck(header, netlist, vdd, "kr_init.vvp", high, INIT_STOP, "init",
                                                 pll=init_pll), LOOP_MINUTES)
        tdc = fits["tdc"] = later.result()
    notes = {"fit_cpu_s": sum(block["cpu_s"] for block in (*blocks.values(), tdc)), "init_codes": [first, second]}
    initial = init_snapshot(folder / "init.txt", INIT_SNAPSHOT)
    dco = init_dco(fits["table"], band, (first, second), fit.rises(read_waves(folder / "init_ck.txt"), "v(ck)", vdd / 2))
    fits["dco"] = dco
    fine = dco["fine_for_1ghz"]
    gain = gain_q6(dco, tdc)
    notes.update({"init_hz": dco["near_hz"], "init_fine": fine, "fine_step_hz": dco["fine_step_hz"]})

    # phase probe, repeated once if its ring still stands more than a code and a half off
    error = tdc["offset_s"] + LOOP_START_STEPS * tdc["step_s"]
    for attempt in range(2):
        high = operating_levels(band, fine, ring_running=True)
        parameters = {"BAND": band, "FINE": fine, "INTEGRAL_Q10": fine * 1024, "GAIN_Q6": gain,
                      "RELEASE_PS": round(RELEASE * 1e12), "LOAD_EDGE": LOAD_EDGE,
                      "HIGH_AT_OP": f"28'd{operating_mask(high)}"}
        compile_top(folder, "kr_loop_top", parameters, "kr_probe.vvp")
        cpu += run_deck(folder, "probe", loop_deck(header, netlist, vdd, "kr_probe.vvp", high, 60e-9, "probe",
                                                   initial=initial), LOOP_MINUTES)
        waves = read_waves(folder / "probe.txt")
        ck, divs = fit.rises(waves, "v(ck)", vdd / 2), fit.rises(waves, "v(div)", vdd / 2)
        refs = fit.rises(waves, "v(ref)", vdd / 2)
        if len(divs) == 0 or len(refs) == 0:
            raise LoopError("the phase probe saw no divider or no reference edge")
        period = fit.ring_periods(ck, ck[0], divs[0])
        offset = (1 / period - TARGET_HZ) / dco["fine_step_hz"]
        notes[f"probe{attempt}"] = {"fine": fine, "hz": 1 / period, "first_div_s": float(divs[0]), "first_ref_s": float(refs[0])}
        if abs(offset) <= 1.5 or attempt == 1:
            break
        fine = int(np.clip(fine + round(offset), 0, 127))

    # The load comes at the reference edge just ahead of the third divider edge, so the first update reads
    # the code of a whole cycle. The NOR counter, asked to run from the start, is started by the counters'
    # mode control in the divider cycle after the first edge, so by the third it runs and agrees, the NOR
    # window opens at once and the switch comes five cycles after the load. A load at the first edge
    # switched eight cycles after it, and one at the second edge seven (2026-12-23, runs/loop-cpu.md).
    delay = phase_plan(divs[0] + LOAD_DIVIDER_EDGE * N * period, refs[0], error, N * period)
    notes.update({"reference_delay_s": delay, "wanted_error_s": error})

    # the run
    compile_top(folder, "kr_loop_top", parameters, "kr_loop.vvp")
    stop = REFERENCE_START + delay + (LOOP_CYCLES_AFTER_LOAD + 8) * REFERENCE_PERIOD
    cpu += run_deck(folder, "loop", loop_deck(header, netlist, vdd, "kr_loop.vvp", high, stop, "loop",
                                              reference_delay=delay, initial=initial), LOOP_MINUTES)
    waves = read_waves(folder / "loop.txt")
    figures, measured = loop_measure(waves, read_trace(folder / "trace.txt"), vdd, tdc)
    t, level = waves["time"], vdd / 2
    ck_edges = crossings(t, waves["v(ck)"], level)
    f_run = loaded_frequency(ck_edges, measured["ref_edges_s"][1])
    divider = run_divider(ck_edges, crossings(t, waves["v(div)"], level), crossings(t, waves["v(ps)"], level),
                          measured["use_nor_s"], measured["ref_edges_s"][0])
    notes.update({"probe_hz": 1 / period, "run_hz": f_run, "divider": divider})
    # In the loop the TDC reads about 40 ps away from its fit's offset (typical and slow runs of 2026-12-22
    # in build/work/loop), where the fit drives div from kit buffers and the loop from the counters. The re-fitted
    # model takes the offset as this run's logic read it, and the judged one keeps its fit's.
    errors = trace_at(read_trace(folder / "trace.txt"), measured["ref_edges_s"][1:], 4)
    run_tdc = loop_tdc(tdc, measured["div_offsets_s"][:-1], errors)
    state = own_state(corner, vdd, blocks, band, gain, measured)
    refit = run_state(corner, vdd, {**model_fits(fits, band, fine, f_run), "divider": divider, "tdc": run_tdc},
                      band, fine, gain, measured)
    start_error = state["start"]["phase_error_s"]
    (folder / "loop_state.json").write_text(json.dumps(state, indent=1))
    (folder / "loop_refit_state.json").write_text(json.dumps(refit, indent=1))
    notes.update({"run_cpu_s": cpu, "start_error_s": start_error, "figures": dict(figures),
                  "fits_beside_run": fits_beside_run(blocks, divider, run_tdc)})
    (folder / "loop_notes.json").write_text(json.dumps(notes, indent=1))
    if abs(start_error - error) > START_TOLERANCE_STEPS * tdc["step_s"]:
        raise LoopError(f"the run started {start_error * 1e12:.0f} ps from its reference edge, where the probe "
                        f"planned {error * 1e12:.0f} ps")

    from krinor import model
    try:
        figures["model_error_pct"] = float(model.compare(state, folder))
    except (model.ModelError, OSError) as failure:
        # The other figures still print, and the command fails on the missing one.
        print(f"loop: the model comparison failed: {failure}", file=sys.stderr)
        figures["model_error_pct"] = math.nan
    # The comparison with the model fitted to this run is printed for the record only, and no row reads it.
    try:
        notes["model_refit_error_pct"] = float(model.compare(refit, folder, name="model_refit"))
    except (model.ModelError, OSError) as failure:
        print(f"loop: the re-fitted model comparison failed: {failure}", file=sys.stderr)
        notes["model_refit_error_pct"] = math.nan
    print(f"model_refit_error_pct = {notes['model_refit_error_pct']:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.update({"figures": dict(figures), "command_cpu_s": used.ru_utime + used.ru_stime})
    (folder / "loop_notes.json").write_text(json.dumps(notes, indent=1))
    print(f"loop: {notes['command_cpu_s'] / 60:.1f} CPU minutes in ngspice, iverilog and the model", file=sys.stderr)
    return figures


def loaded_frequency(ck_edges, first_update, skip=4):
    """The run's ring frequency at its loaded codes, from its ck edges after the first skip up to the first update
    of the fine code."""
    edges = np.asarray(ck_edges, float)
    return fit.settled_frequency(edges[edges < first_update], skip=skip)


def model_fits(fits, band, fine, hz):
    """The fits with the DCO table scaled so that the model's ring runs at hz at the loaded codes, the run's own
    frequency before its first update. The scale keeps the fitted fine step as a share of the frequency."""
    from krinor import model

    dco = dict(fits["dco"])
    dco["fine_for_1ghz"] = int(fine)
    period = model.period_ns(model.dco_table(dco), band, fine) * 1e-9
    scale = hz * period
    for key in ("f_fine0_hz", "f_fine127_hz", "near_hz"):
        dco[key] = [float(f * scale) for f in dco[key]]
    dco["fine_step_hz"] = float(dco["fine_step_hz"] * scale)
    dco["loop_scale"] = float(scale)
    return {**fits, "dco": dco}


def loop_tdc(tdc, offsets, errors):
    """The TDC as the run's logic read it: the fitted step, and the offset that puts the fitted line through the
    codes of the run's own cycles (error k read at the update after cycle k), those on a rail left out."""
    offsets, errors = np.asarray(offsets, float), np.asarray(errors, float)
    if len(offsets) != len(errors):
        raise LoopError("the offsets and the codes read differ in length")
    inside = np.abs(errors) < 16
    if np.sum(inside) < 4:
        raise LoopError("fewer than four cycles read the TDC off its rails")
    offset = float(np.mean(offsets[inside] - errors[inside] * tdc["step_s"]))
    return {**tdc, "offset_s": offset, "fit_offset_s": tdc["offset_s"]}


def own_state(corner, vdd, fits, band, gain, measured):
    """What the judged comparison starts from: the model bench's own fits, the run's loaded band and gain and its
    first divider offset as the phase error, and the fine code and integral at which the model's own ring runs
    nearest N f_ref in that band. Nothing else of the run reaches the model, and the run's later offsets are
    only what the model is compared with."""
    from krinor import model

    try:
        rows = model.dco_table(fits["dco"])
    except (KeyError, TypeError, model.ModelError) as error:
        raise LoopError(f"the DCO fit gives no table for the model: {error}") from None
    if not measured.get("div_offsets_s"):
        raise LoopError("the run gives no first divider offset to start the model from")
    target = 1e9 / (N * model.F_REF)
    fine = min(range(128), key=lambda code: abs(model.period_ns(rows, band, code) - target))
    return run_state(corner, vdd, fits, band, fine, gain, measured)


def fits_beside_run(blocks, divider, run_tdc):
    """The model fits' TDC offset and divider delays beside those that the run gave."""
    return {"tdc_offset_s": {"fit": blocks["tdc"]["offset_s"], "run": run_tdc["offset_s"]},
            "ck_to_div_s": {"fit": blocks["divider"]["ck_to_div_s"], "run": divider["ck_to_div_s"]},
            "ck_to_ps_s": {"fit": blocks["divider"]["ck_to_ps_s"], "run": divider["ck_to_ps_s"]},
            "ck_to_div_nor_s": {"fit": blocks["divider"].get("ck_to_div_nor_s", math.nan),
                                "run": divider["ck_to_div_nor_s"]}}


def run_state(corner, vdd, fits, band, fine, gain, measured):
    """What the model comparison starts from: the loaded codes and the first divider offset of the run as its
    phase error, with the run's own offsets and fine codes."""
    return {"corner": corner, "vdd": vdd, "m": M, "s": S, "fit": fits,
            "start": {"band": band, "fine": fine, "integral_q10": fine * 1024, "gain_q6": gain,
                      "phase_error_s": measured["div_offsets_s"][0]}, **measured}


def loop_measure(waves, trace, vdd, tdc):
    """count_errors, sign_errors, nor_periods, min_pulse_pct, power_mw and each supply's power_NAME_mw of a
    transistor run, and the state that the model comparison starts from."""
    need = ["time", "v(ref)", "v(div)", "v(ck)", "v(ps)", "v(xpll.pn)", "v(xpll.xcnt.use_nor)", "v(clk_out)",
            "v(sel_nor)", "power"]
    missing = [name for name in need if name not in waves]
    if missing:
        raise LoopError(f"the waveforms lack {', '.join(missing)}")
    t, level = waves["time"], vdd / 2
    ref_edges, div_edges = crossings(t, waves["v(ref)"], level), crossings(t, waves["v(div)"], level)
    ck_edges = crossings(t, waves["v(ck)"], level)
    if len(div_edges) < 3:
        raise LoopError(f"only {len(div_edges)} divider edges")
    use_nor = first_rise(t, waves["v(xpll.xcnt.use_nor)"], level, "use_nor")
    switch = first_rise(t, waves["v(sel_nor)"], level, "sel_nor")

    # cycles from the load edge on; a divider edge may come with the reference edge before it
    if len(ref_edges) < LOAD_EDGE:
        raise LoopError("the run holds no load edge")
    run_edges = div_edges[div_edges > ref_edges[LOAD_EDGE - 1] - REFERENCE_PERIOD / 2]
    if len(run_edges) < 3:
        raise LoopError(f"only {len(run_edges)} divider edges from the load on")
    cycles = ref_edges[(ref_edges > run_edges[0] - REFERENCE_PERIOD / 2) & (ref_edges < run_edges[-1] + REFERENCE_PERIOD / 2)]
    cycle_offsets = offsets(cycles, div_edges)
    if len(cycles) < 10:
        raise LoopError(f"only {len(cycles)} reference cycles with a divider edge")
    errors = (cycle_offsets - tdc["offset_s"]) / tdc["step_s"]
    updates = cycles[1:]
    fine_after = trace_at(trace, updates, 2)
    integral_after = trace_at(trace, updates, 3)
    fine_during = trace_at(trace, cycles, 2)

    # Prescaler periods count from the load edge. The static prescaler starts from the operating point, and at
    # slow its first period after time zero was three ck periods long (run of 2026-12-23 01:11).
    prescalers = [crossings(t, waves["v(ps)"], level), crossings(t, waves["v(xpll.pn)"], level)]

    power_start = ref_edges[ref_edges > use_nor]
    if len(power_start) < 3:
        raise LoopError("fewer than two whole reference cycles in NOR mode")
    power, supplies = supply_power(t, waves, power_start[0], power_start[-1])
    figures = {
        "count_errors": count_errors(ck_edges, div_edges, [prescaler[prescaler >= cycles[0]] for prescaler in prescalers],
                                     N, (4, 5) if S else (4,)),
        "sign_errors": sign_errors(errors[:-1], fine_after, integral_after),
        "nor_periods": nor_periods(ck_edges, div_edges, use_nor),
        "min_pulse_pct": min_pulse_pct(t, waves["v(clk_out)"], level, switch - 2 * REFERENCE_PERIOD, t[-1]),
        "power_mw": power,
        **{f"power_{name}_mw": value for name, value in supplies.items()},
    }
    state = {"ref_edges_s": [float(x) for x in cycles], "div_offsets_s": [float(x) for x in cycle_offsets],
             "fine_codes": [int(x) for x in fine_during], "switch_s": float(switch), "use_nor_s": float(use_nor)}
    return figures, state


def whole(folder, header, netlist, vdd, started):
    """The whole transistor loop from reset, preset codes a few fine steps off lock, to HOLD_CYCLES in NOR mode."""
    fit.JOBS = FIT_JOBS
    dco = fit.dco(folder, header, netlist, vdd, WHOLE_MINUTES, bias=False)
    band, fine = dco["band_for_1ghz"], min(127, dco["fine_for_1ghz"] + PRESET_OFFSET)
    high = {"band5", "fine6", "m2", "div_rst"}
    parameters = {"BAND": band, "FINE": fine, "M": M, "S": S, "TIMING": 3 << 6 | WINDOW_CODE << 3 | 3,
                  "STOP_HELD": stop_held(HOLD_CYCLES), "HIGH_AT_OP": f"28'd{operating_mask(high)}"}
    compile_top(folder, "kr_whole_top", parameters, "kr_whole.vvp")
    left = WHOLE_MINUTES - (time.monotonic() - started) / 60
    run_deck(folder, "whole", loop_deck(header, netlist, vdd, "kr_whole.vvp", high, WHOLE_MAX_CYCLES * REFERENCE_PERIOD,
                                        "whole"), left)
    waves = read_waves(folder / "whole.txt")
    figures, detail = settle_measure(waves, vdd)
    t, level = waves["time"], vdd / 2
    ck_edges, div_edges = crossings(t, waves["v(ck)"], level), crossings(t, waves["v(div)"], level)
    refs = crossings(t, waves["v(ref)"], level)
    after = refs[refs > detail["switch"]]
    figures.update({
        "count_errors": count_errors(ck_edges, div_edges[div_edges > detail["first_lock"]],
                                     [crossings(t, waves["v(xpll.pn)"], level)]),
        "min_pulse_pct": min_pulse_pct(t, waves["v(clk_out)"], level, detail["switch"] - 2 * REFERENCE_PERIOD, t[-1]),
        "power_mw": 1e3 * average_power(t, waves["power"], after[1], after[-1]),
    })
    return figures


TYPICAL_HEADER = """* typical
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 method=trap
.temp 25
.param vdd=1.2
"""


def whole_environment(folder):
    """Header, netlist and ngspice start-up file of the typical corner for the whole loop outside signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(TYPICAL_HEADER.format(models=root / "models"))
    cells = [path for path in sorted((ROOT / "spice").glob("kr_*.spice")) if path.name != "kr_pll.spice"]
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            *(f"osdi {path}" for path in sorted((root / "osdi").glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return header, netlist, folder, 1.2, "typical"


def environment():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
    except (KeyError, TypeError) as error:
        raise LoopError(f"no {error} from signoff") from None
    for path in (header, netlist, folder):
        if not path.exists():
            raise LoopError(f"{path} does not exist")
    return header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in ("model", "settle", "loop", "whole"):
        print("usage: python3 -m krinor.loop model|settle|loop|whole [options]", file=sys.stderr)
        return 2
    mode, rest = argv[0], argv[1:]
    if mode == "model":
        from krinor import model
        return model.main(rest)
    if rest:
        print(f"loop: {mode} takes no options, not {' '.join(rest)}", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        if mode == "whole" and "SIGNOFF_HEADER" not in os.environ:
            header, netlist, folder, vdd, corner = whole_environment(ROOT / "build/work/loop-whole")
        else:
            header, netlist, folder, vdd, corner = environment()
        if mode == "settle":
            figures = settle(folder, header, netlist, vdd)
        elif mode == "whole":
            figures = whole(folder, header, netlist, vdd, started)
        else:
            figures = transistor_loop(folder, header, netlist, vdd, corner, started)
    except (LoopError, fit.FitError) as error:
        print(f"loop {mode}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if all(np.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

"""Closed-loop bench: kr_ctrl in d_cosim around the transistor blocks, N = 16, typical start near lock."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from krinor import wave

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REFERENCE_PERIOD = 16e-9
TARGET_HZ = 1.0e9
M, S = 4, 0
LOCK_CODE = 0          # 4 cycles to qualify lock
WINDOW_CODE = 0        # 8-cycle NOR check window
SETTLE_CODE = 0        # 8 cycles of bias settling
HOLD_CYCLES = 18
MAX_CYCLES = 220
MINUTES = 60
# Corners at which the bench runs the whole transistor loop
WHOLE_LOOP_CORNERS = ("typical",)
# Largest time step of every run, the DCO presets included, so that the preset and the loop see the
# same ring. About 25 points a DCO cycle: the step moves the ring's frequency by a few tenths of a
# percent, which the preset absorbs, and the loop run fits the bench's time.
MAX_STEP = 40e-12
# Phase error of the first divider edge that the run starts from (div early)
START_ERROR = -150e-12

# Block groups that a bench stand-in can replace while their transistors are missing
GROUPS = {
    "osc": ("kr_bias", "kr_dco"),
    "divider": ("kr_presc_nor", "kr_presc_static", "kr_counters"),
    "tdc": ("kr_tdc",),
    "output": ("kr_outmux", "kr_spinebuf"),
}
SUPPLIES = ("bias", "dco", "tdc", "nor", "static", "cnt", "mux", "spine")
LOGIC_OUT = ["rst_n", "bias_en", "dco_en", *(f"band{k}" for k in range(5, -1, -1)), *(f"fine{k}" for k in range(6, -1, -1)),
             "m2", "m1", "m0", "s2", "s1", "s0", "sel_nor", "run_nor", "div_rst", "sel_ring", "lock_a", "done_a"]
Q = [f"q{k}" for k in range(31, -1, -1)]
# Outputs whose reset value is 1. The testbench top sends them inverted and an
# inverting bridge restores them, so they are high at the operating point.
RESET_HIGH = ["band5", "fine6", "m2", "div_rst"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|no such vector|"
                   r"Too (few|many) parameters for subcircuit|Icarus shim failed|[Ss]egmentation fault|^\S+:\d+: (error|syntax error)", re.M)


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


def measure(waves, vdd, check_prescaler=True):
    """The loop's figures from its waveforms."""
    need = ["time", "v(ref)", "v(div)", "v(clk_out)", "v(lock_a)", "v(sel_nor)", "power"] + (["v(xpll.pn)"] if check_prescaler else [])
    missing = [name for name in need if name not in waves]
    if missing:
        raise LoopError(f"the waveforms lack {', '.join(missing)}")
    t, level = waves["time"], vdd / 2
    ref_edges = crossings(t, waves["v(ref)"], level)
    div_edges = crossings(t, waves["v(div)"], level)
    if len(ref_edges) < 20:
        raise LoopError(f"only {len(ref_edges)} reference edges")
    cycle_offsets = offsets(ref_edges[:-1], div_edges)
    locked = lock_states(t, waves["v(lock_a)"], ref_edges, level)
    first_lock = first_rise(t, waves["v(lock_a)"], level, "lock")
    switch = first_rise(t, waves["v(sel_nor)"], level, "sel_nor")
    starts = ref_edges[:-1]
    after_switch = int(np.searchsorted(starts, switch))
    counts = counts_per_cycle(ref_edges, crossings(t, waves["v(xpll.pn)"], level)) if check_prescaler else None
    figures = {
        "nor_cycles": nor_cycles(ref_edges, locked, cycle_offsets, switch, counts, M),
        "lock_drops": lock_drops(ref_edges, locked, first_lock),
        "hold_error_ps": 1e12 * worst_offset(cycle_offsets, len(starts) - 16, 16),
        "switch_error_ps": 1e12 * worst_offset(cycle_offsets, after_switch, 8),
        "min_pulse_pct": min_pulse_pct(t, waves["v(clk_out)"], level, switch - 2 * REFERENCE_PERIOD, switch + 8 * REFERENCE_PERIOD),
    }
    if len(starts) - 16 < after_switch + 2:
        raise LoopError("the run ends before 16 whole reference cycles in NOR mode")
    figures["power_mw"] = 1e3 * average_power(t, waves["power"], ref_edges[-17], ref_edges[-1])
    return figures, {"t": t, "ref_edges": ref_edges, "offsets": cycle_offsets, "first_lock": first_lock, "switch": switch}


def release_delay(t, ref, div, ck, level, target=START_ERROR):
    """Delay of the counters' release that brings the first divider edge nearest to target from its reference edge.

    A release later by a whole number of ck periods starts the count that many ck edges later, so it moves the
    first divider edge by exactly those periods. Returns the delay, the probe's error and the ck period."""
    ref_edges, div_edges, ck_edges = crossings(t, ref, level), crossings(t, div, level), crossings(t, ck, level)
    if len(div_edges) == 0 or len(ref_edges) == 0:
        raise LoopError("the phase probe saw no divider or no reference edge")
    if len(ck_edges) < 12:
        raise LoopError("the phase probe saw fewer than 12 ck edges")
    period = float(np.median(np.diff(ck_edges[-11:])))
    before = ref_edges[ref_edges <= div_edges[0]]
    if len(before) == 0:
        raise LoopError("the phase probe's first divider edge comes before any reference edge")
    # The reference is a periodic source, so the edge after the last one simulated is one period on.
    nearest = min((before[-1], before[-1] + REFERENCE_PERIOD), key=lambda edge: abs(div_edges[0] - edge))
    error = div_edges[0] - nearest
    steps = max(0, int(round((target - error) / period)))
    return steps * period, error, period


# Simulation

SHIM_TIME = re.compile(r"time reversal .* in Icarus Shim VPI")


def run_ngspice(deck, folder, minutes, log_name, allow_shim_time=False):
    """Run one deck in folder, single thread; the CPU seconds it took, or LoopError on any error or time-out."""
    log = folder / log_name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise LoopError(f"{deck.name} ran past {minutes:.0f} minutes; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if allow_shim_time:
        errors = [line for line in errors if not SHIM_TIME.search(line)]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(errors[:3]) or 'no message'}; see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def includes(header, netlist, stubs=""):
    """ngspice keeps the first definition of a subcircuit: stand-ins, then the netlist, then the kit's cells."""
    lines = [f'.include "{header}"', *([stubs] if stubs else []), f'.include "{netlist}"']
    return "\n".join(lines + [f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"'])


def dco_deck(header, netlist, vdd, cases, title):
    """Several kr_dco instances with their own bias, each at one (band, fine), codes through kit buffers."""
    lines = [title, includes(header, netlist), "", "Vdd vdd 0 {vdd}", "Ven en 0 PWL(0 0 1n 0 1.05n {vdd})", "Vhi hi 0 {vdd}", ""]
    for index, (band, fine) in enumerate(cases):
        bits = [(band >> k) & 1 for k in range(5, -1, -1)] + [(fine >> k) & 1 for k in range(6, -1, -1)]
        names = [f"c{index}_{k}" for k in range(13)]
        for name, bit in zip(names, bits):
            lines.append(f"Xb_{name} {name} {'hi' if bit else '0'} vdd 0 sg13g2_buf_1")
        lines += [f"Xbias{index} hi vbn{index} vbp{index} vdd 0 kr_bias",
                  f"Xdco{index} en {' '.join(names)} vbn{index} vbp{index} ck{index} vdd 0 kr_dco",
                  f"Cw{index} ck{index} 0 20f", ""]
    saves = " ".join(f"v(ck{index})" for index in range(len(cases)))
    lines += [".control", "set num_threads=1", "option klu", f"save {saves}", f"tran 5p 45n 0 {MAX_STEP * 1e12:.0f}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {title.split()[0]}.txt {saves}", ".endc", ".end", ""]
    return "\n".join(lines)


def dco_frequencies(folder, header, netlist, vdd, cases, name, minutes):
    deck = folder / f"{name}.cir"
    deck.write_text(dco_deck(header, netlist, vdd, cases, f"{name} DCO preset, one instance a code"))
    run_ngspice(deck, folder, minutes, f"{name}.log")
    waves = read_waves(folder / f"{name}.txt")
    result = []
    for index in range(len(cases)):
        rises = crossings(waves["time"], waves[f"v(ck{index})"], vdd / 2)
        rises = rises[rises > 20e-9]
        if len(rises) < 10:
            raise LoopError(f"{name}: the DCO at band {cases[index][0]}, fine {cases[index][1]} gave {len(rises)} edges after 20 ns")
        result.append((len(rises) - 1) / (rises[-1] - rises[0]))
    return result


def choose_preset(folder, header, netlist, vdd, minutes):
    """Band and fine nearest 1.0 GHz from two short DCO runs at this corner."""
    bands = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    coarse = dco_frequencies(folder, header, netlist, vdd, [(band, 64) for band in bands], "dco_bands", minutes)
    periods = 1 / np.array(coarse)
    if not np.all(np.diff(periods) > 0):
        raise LoopError(f"the DCO period does not rise with band: {np.round(np.array(coarse) / 1e6, 1)} MHz")
    if not periods[0] <= 1 / TARGET_HZ <= periods[-1]:
        raise LoopError(f"1.0 GHz lies outside the bands at mid fine: {coarse[0] / 1e6:.0f} to {coarse[-1] / 1e6:.0f} MHz")
    guess = int(round(np.interp(1 / TARGET_HZ, periods, bands)))
    near = sorted({min(63, max(0, band)) for band in (guess - 1, guess, guess + 1)})
    cases = [(guess, 0), (guess, 127)] + [(band, 64) for band in near]
    fine_run = dco_frequencies(folder, header, netlist, vdd, cases, "dco_fine", minutes)
    slope = (fine_run[1] - fine_run[0]) / 127
    if not slope < 0:
        raise LoopError("raising fine does not lower the DCO frequency")
    mids = dict(zip(near, fine_run[2:]))
    band = min(mids, key=lambda key: abs(mids[key] - TARGET_HZ))
    fine = int(np.clip(round(64 + (TARGET_HZ - mids[band]) / slope), 0, 127))
    table = [f"{case[0]:3d} {case[1]:4d} {frequency / 1e6:9.2f}" for case, frequency in
             zip([(b, 64) for b in bands] + cases, coarse + fine_run)]
    (folder / "preset.txt").write_text("band fine MHz\n" + "\n".join(table) + f"\nchosen band {band} fine {fine}, "
                                       f"fine step {-slope / 1e6:.3f} MHz\n")
    return band, fine


def compile_logic(folder, band, fine, stand_ins, release_delay_ps):
    """iverilog the logic and the testbench top into folder/kr_loop.vvp."""
    flags = {"BAND": band, "FINE": fine, "M": M, "S": S, "LOCK_CODE": LOCK_CODE, "WINDOW_CODE": WINDOW_CODE,
             "SETTLE_CODE": SETTLE_CODE, "HOLD_CYCLES": HOLD_CYCLES, "RELEASE_DELAY_PS": release_delay_ps,
             "DCO_MODEL": int("osc" in stand_ins), "DIVIDER_MODEL": int("divider" in stand_ins),
             "TDC_MODEL": int("tdc" in stand_ins), "OUTPUT_MODEL": int("output" in stand_ins)}
    bench = sorted((ROOT / "benches/loop").glob("*.sv"))
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic or not bench:
        raise LoopError("no RTL in rtl/ or no testbench in benches/loop/")
    # The testbench files come first so that the RTL takes their timescale.
    command = ["iverilog", "-g2012", "-o", str(folder / "kr_loop.vvp"), "-s", "kr_loop_top",
               *(f"-Pkr_loop_top.{name}={value}" for name, value in flags.items()), *map(str, bench + logic)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else done.returncode}")


def stub(cell, ports):
    """An empty bench stand-in for cell: the d_cosim model drives its outputs from the top level."""
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *(f"Rstub_{port} {port} VSS 1e9" for port in ports[:-1]), ".ends"])


STUB_PORTS = {
    "kr_bias": "en vbn vbp VDD VSS",
    "kr_dco": "en b5 b4 b3 b2 b1 b0 f6 f5 f4 f3 f2 f1 f0 vbn vbp ck VDD VSS",
    "kr_presc_nor": "ck sel4 en out VDD VSS",
    "kr_presc_static": "ck sel5 en out VDD VSS",
    "kr_counters": "ck pn ps run_nor sel_nor m2 m1 m0 s2 s1 s0 rst div sel4 sel5 en_nor en_static nor_ok VDD VSS",
    "kr_tdc": "ref div " + " ".join(Q) + " VDD VSS",
    "kr_outmux": "ref ck sel_ring rst_n out ack VDD VSS",
    "kr_spinebuf": "in out VDD VSS",
}


def loop_deck(header, netlist, vdd, stand_ins, tstop, probe=False):
    """The closed-loop deck: reference, supplies, kr_pll, bridges and the d_cosim logic."""
    stubs = "\n".join(stub(cell, STUB_PORTS[cell].split()) for group in stand_ins for cell in GROUPS[group])
    pll_ports = (["ref", *LOGIC_OUT[:-2], "ck", "div", "ps", *Q, "nor_ok", "ring_ack", "clk_out", "vdd_dig"]
                 + [f"vdd_{name}" for name in SUPPLIES] + ["0"])
    # Inputs that a stand-in makes inside the logic are tied low, so no 1 GHz edge
    # is bridged that nothing reads.
    wanted = {"ref": True, "ck": "divider" in stand_ins and "osc" not in stand_ins,
              "div": "divider" not in stand_ins, "ps": "divider" not in stand_ins,
              "nor_ok": "divider" not in stand_ins, "ring_ack": "output" not in stand_ins}
    analog_in = [name if use else "0" for name, use in wanted.items()]
    q_in = ["0"] * 32 if "tdc" in stand_ins else Q
    model_nodes = {"ck": "osc", "div": "divider", "ps": "divider", "nor_ok": "divider", "ring_ack": "output", "clk_out": "output"}
    lines = [
        "krinor closed loop, N = 16, kr_ctrl in d_cosim",
        includes(header, netlist, stubs),
        f'.include "{ROOT}/spice/kr_pll.spice"',
        "",
        "* Supplies",
        "* Each analog block has its own source so that its power can be read.",
        "Vbench vdd_bench 0 {vdd}",
        "Vdig vdd_dig 0 {vdd}",
        *(f"V{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES),
        "",
        "* Reference, 62.5 MHz with 50 ps edges, through kit buffers",
        "Vref ref_src 0 PULSE(0 {vdd} 2n 50p 50p 7.95n 16n)",
        "Xref1 ref_mid ref_src vdd_bench 0 sg13g2_buf_2",
        "Xref2 ref ref_mid vdd_bench 0 sg13g2_buf_4",
        "",
        "* Loop",
        f"Xpll {' '.join(pll_ports)} kr_pll",
        "* Spine load: a 14.1 um square MIM, 0.30 pF at typical as in the glitch bench",
        "Xspine_load clk_out 0 cap_cmim w=14.1u l=14.1u",
        "",
        "* Logic",
        f"Ain [{' '.join(analog_in + q_in)}] [{' '.join('d_' + re.sub(r'^0$', 'zero', n) + str(k) for k, n in enumerate(analog_in + q_in))}] to_logic",
        f"Actrl [{' '.join('d_' + re.sub(r'^0$', 'zero', n) + str(k) for k, n in enumerate(analog_in + q_in))}]"
        f" [{' '.join('d_' + n for n in LOGIC_OUT)} {' '.join('dm_' + n for n in Q)} {' '.join('dm_' + n for n in model_nodes)}] loop_logic",
        f"Aout [{' '.join('d_' + n for n in LOGIC_OUT if n not in RESET_HIGH)}] [{' '.join(n for n in LOGIC_OUT if n not in RESET_HIGH)}] from_logic",
        f"Aout_high [{' '.join('d_' + n for n in RESET_HIGH)}] [{' '.join(RESET_HIGH)}] from_logic_high",
    ]
    driven = [(f"dm_{node}", node) for node, group in model_nodes.items() if group in stand_ins]
    driven += [(f"dm_{n}", n) for n in Q] if "tdc" in stand_ins else []
    if driven:
        lines.append(f"Amodel [{' '.join(d for d, _ in driven)}] [{' '.join(a for _, a in driven)}] from_logic")
    lines += [
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p",
        f".model from_logic_high dac_bridge out_low={vdd} out_high=0 out_undef={vdd} t_rise=40p t_fall=40p",
        '.model loop_logic d_cosim simulation="ivlng" sim_args=["kr_loop.vvp"] delay=1p',
        "",
    ]
    fine = "+".join(f"{2 ** k}*v(fine{k})" for k in range(7))
    power = "+".join(f"v{name}#branch" for name in SUPPLIES)
    saves = ["v(ref)", "v(div)", "v(clk_out)", "v(lock_a)", "v(sel_nor)", "v(sel_ring)", "v(done_a)",
             *(f"v(fine{k})" for k in range(7)), *(f"v{name}#branch" for name in SUPPLIES)]
    written = ["v(ref)", "v(div)", "v(clk_out)", "v(lock_a)", "v(sel_nor)", "v(sel_ring)", "v(done_a)", "fine_code", "power"]
    if "divider" not in stand_ins:
        saves.append("v(xpll.pn)")
        written.append("v(xpll.pn)")
    derived = [f"let fine_code = ({fine})/{vdd}", f"let power = -{vdd}*({power})"]
    if probe:
        saves, written, derived = ["v(ref)", "v(div)", "v(ck)"], ["v(ref)", "v(div)", "v(ck)"], []
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        f"save {' '.join(saves)}",
        f"stop when v({'div' if probe else 'done_a'}) > {vdd / 2}",
        f"tran 5p {tstop:.4g} 0 {MAX_STEP * 1e12:.0f}p",
        *derived,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {'probe' if probe else 'loop'}.txt {' '.join(written)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="comma-separated block groups replaced by bench stand-ins: " + ", ".join(GROUPS))
    parser.add_argument("--preset", help="band,fine to start from instead of this corner's DCO runs (reruns only)")
    parser.add_argument("--release-delay-ps", type=int, help="delay of the counters' release, which sets the starting phase error "
                        "(default: from a phase probe run at this corner)")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop at any corner; KRINOR_LOOP_WHOLE=1 does the same")
    options = parser.parse_args(argv)
    stand_ins = [group for group in options.stand_in.split(",") if group]
    started = time.monotonic()
    try:
        unknown = [group for group in stand_ins if group not in GROUPS]
        if unknown:
            raise LoopError(f"unknown stand-in group {unknown[0]}")
        try:
            header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
            vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())[1])
        except (KeyError, TypeError) as error:
            raise LoopError(f"no {error} from signoff") from None
        for path in (header, netlist, folder):
            if not path.exists():
                raise LoopError(f"{path} does not exist")

        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in WHOLE_LOOP_CORNERS and not (options.whole or os.environ.get("KRINOR_LOOP_WHOLE") == "1"):
            raise LoopError(f"the whole transistor loop is run at {', '.join(WHOLE_LOOP_CORNERS)} only: it takes about an hour "
                            f"a corner (runs/loop-cpu.md), and the specification's two shorter runs that stand in for it at "
                            f"{corner or 'this corner'} are not built yet")
        if options.preset:
            band, fine = (int(word) for word in options.preset.split(","))
        elif "osc" in stand_ins:
            band, fine = 18, 12
        else:
            band, fine = choose_preset(folder, header, netlist, vdd, 10)
        release_ps, probe_cpu = options.release_delay_ps, 0.0
        if release_ps is None and "osc" not in stand_ins and "divider" not in stand_ins:
            compile_logic(folder, band, fine, stand_ins, 0)
            probe = folder / "probe.cir"
            probe.write_text(loop_deck(header, netlist, vdd, stand_ins, MAX_CYCLES * REFERENCE_PERIOD, probe=True))
            probe_cpu = run_ngspice(probe, folder, MINUTES - (time.monotonic() - started) / 60, "probe.log", allow_shim_time=True)
            waves = read_waves(folder / "probe.txt")
            delay, error, period = release_delay(waves["time"], waves["v(ref)"], waves["v(div)"], waves["v(ck)"], vdd / 2)
            release_ps = int(round(delay * 1e12))
            (folder / "preset.txt").open("a").write(f"phase probe: first divider edge {error * 1e12:.1f} ps from its reference edge, "
                                                    f"ck period {period * 1e12:.2f} ps, counters released {release_ps} ps later\n")
        compile_logic(folder, band, fine, stand_ins, release_ps or 0)
        deck = folder / "loop.cir"
        deck.write_text(loop_deck(header, netlist, vdd, stand_ins, MAX_CYCLES * REFERENCE_PERIOD))
        minutes = MINUTES - (time.monotonic() - started) / 60
        # The Icarus shim reports its clock a few picoseconds ahead of ngspice's
        # as "time reversal"; that line alone is let through and counted.
        cpu = probe_cpu + run_ngspice(deck, folder, minutes, "loop.log", allow_shim_time=True)
        figures, _ = measure(read_waves(folder / "loop.txt"), vdd, check_prescaler="divider" not in stand_ins)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    if stand_ins:
        print(f"loop: bench stand-ins for {', '.join(stand_ins)}; these figures are not the transistor loop's", file=sys.stderr)
    reversals = len(SHIM_TIME.findall((folder / "loop.log").read_text(errors="replace")))
    (folder / "preset.txt").open("a").write(f"loop preset band {band} fine {fine} release delay {release_ps} ps\n"
                                            f"Icarus shim time reversals {reversals}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

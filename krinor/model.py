"""Loop model bench: block fits at this corner, then kr_ctrl around the real-number block models in Verilator."""

import json
import math
import os
import re
import resource
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from krinor import runner

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BLOCKS = sorted((ROOT / "model").glob("kr_*_model.sv"))
TOP = ROOT / "model" / "top" / "kr_model_top.sv"
PRELOAD = ROOT / "benches" / "kr_ctrl_preload.svh"

F_REF = 62.5e6
T_REF_NS = 16.0
DIVIDES = (12, 13, 14, 15, 16)
LOCK_DIVIDES = (12, 16)
MODES = {"nor": 1, "fallback": 0}
BANDWIDTH_MHZ = (1.0, 4.0)
# The NOR counter's specified range (500 MHz fast and hot to 1.25 GHz slow and hot). The divider model
# flags NOR mode outside it.
NOR_RANGE_HZ = (500e6, 1.25e9)

# Lock runs start cold and may take up to 60 us. Every other run ends 4 us after the loop reaches its mode.
RUN_US = 60.0
HOLD_US = 4.0
LOSS_US = 20.0
# Phase modulation of the reference, in TDC steps. It must be large against the step, or the TDC's
# dead band shows as a lag, and the phase error must stay inside the lock detector's 10 steps, so the
# tones near and above the bandwidth, where the error is as large as the modulation, get less.
AMPLITUDE_STEPS = 8.0
AMPLITUDE_HIGH_STEPS = 5.0
AMPLITUDE_CORNER_HZ = 1.0e6
# Tones are whole fractions of the reference, so each window holds whole periods of both.
TONE_PERIODS = np.unique(np.round(np.geomspace(600, 5, 40)).astype(int))
SETTLE_NS = 10000.0
MEASURE_NS = 16000.0

# CPU minutes (krinor.runner), about four times what each takes on an idle machine, because a full one
# inflates the CPU time too (by 1.7 times beside seven other runs)
VERILATOR_MINUTES = 10
RUN_MINUTES = 5
FIT_MINUTES = {"dco": 20, "divider": 8, "tdc": 12}
FIT_JOBS = 4
NOISE_MINUTES = 20
# Sources of the frequency-domain noise budget (krinor.noise.output_spectra): the ring's devices, the bias, the
# ring's regulator, the TDC's quantization, the fine DAC's quantization, the divider path's edge, the TDC line's
# edge and the reference.
BUDGET_SOURCES = ("ring", "bias", "ldo", "tdc", "dac", "divider", "tdc_line", "reference")

FIGURE = re.compile(r"^\w+ = -?\d")


class ModelError(Exception):
    """A fit, build, run or record that cannot give a figure."""


class LoopFailure(ModelError):
    """A run that ended as it should, in which the loop did not do what the figure measures (it never locked,
    or lost lock under test). The circuit misses that row, so the figure is left out and the bench goes on."""


# DCO table

def dco_table(fit):
    """Rows (band, period at fine 0 in ns, at fine 127, bow) for all 64 bands.

    The period is linear in band between the fitted bands, and within a band
    T = T0 + (T127 - T0) (x + bow x (1 - x)), x = fine / 127. The bow makes the local
    step at the code that holds 1 GHz equal to the fitted fine step."""
    bands = np.asarray(fit["bands"], float)
    if len(bands) < 2 or np.any(np.diff(bands) <= 0) or bands[0] > 0 or bands[-1] < 63:
        raise ModelError(f"the DCO fit's bands {fit['bands']} do not span 0 to 63 in order")
    f0, f127 = np.asarray(fit["f_fine0_hz"], float), np.asarray(fit["f_fine127_hz"], float)
    if len(f0) != len(bands) or len(f127) != len(bands) or not np.all(f0 > f127) or not np.all(f127 > 0):
        raise ModelError("the DCO fit's frequency table is incomplete or not falling with fine")
    every = np.arange(64)
    t0 = np.interp(every, bands, 1e9 / f0)
    t127 = np.interp(every, bands, 1e9 / f127)

    band, fine = int(fit["band_for_1ghz"]), int(fit["fine_for_1ghz"])
    x = fine / 127
    period = t0[band] + (t127[band] - t0[band]) * x
    step_ns = float(fit["fine_step_hz"]) * period ** 2 * 1e-9
    ratio = step_ns * 127 / (t127[band] - t0[band])
    bow = 0.0 if abs(1 - 2 * x) < 0.1 else (ratio - 1) / (1 - 2 * x)
    bow = float(np.clip(bow, -0.9, 0.9))
    return [(b, float(t0[b]), float(t127[b]), bow) for b in every]


def period_ns(rows, band, fine):
    _, first, last, bow = rows[band]
    x = fine / 127
    return first + (last - first) * (x + bow * x * (1 - x))


def write_table(path, rows):
    Path(path).write_text("".join(f"{b} {t0:.9f} {t127:.9f} {bow:.6f}\n" for b, t0, t127, bow in rows))


def fine_step_hz(rows, n):
    """Output frequency step of one fine code at N f_ref, on the band whose fine range holds it nearest mid-scale."""
    target = 1e9 / (n * F_REF)
    best = None
    for band in range(64):
        low, high = period_ns(rows, band, 0), period_ns(rows, band, 127)
        if low <= target <= high:
            fine = min(range(128), key=lambda f: abs(period_ns(rows, band, f) - target))
            if best is None or abs(fine - 64) < abs(best[1] - 64):
                best = (band, fine)
    if best is None:
        raise ModelError(f"no band holds {n * F_REF / 1e6:.1f} MHz")
    band, fine = best
    fine = min(max(fine, 1), 126)
    step = (period_ns(rows, band, fine + 1) - period_ns(rows, band, fine - 1)) / 2
    return band, fine, step / target ** 2 * 1e9


# Verilator build and runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(folder, preload=False):
    """Verilate kr_model_top into folder/obj on one job; the executable."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator not found on PATH")
    missing = [str(path) for path in [*RTL, *BLOCKS, TOP] if not path.is_file()]
    if not RTL or not BLOCKS or missing:
        raise ModelError(f"model sources missing: {', '.join(missing) or 'rtl or model folder empty'}")
    if preload and not PRELOAD.is_file():
        raise ModelError(f"{PRELOAD.relative_to(ROOT)} is not in the tree")
    folder = Path(folder).resolve()
    obj = folder / ("obj_preload" if preload else "obj")
    command = [verilator, "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-ZERODLY", "-O2",
               "--top-module", "kr_model_top", "-Mdir", str(obj), "-o", "kr_model"]
    if preload:
        command += ["-DKR_PRELOAD", f"-I{PRELOAD.parent}"]
    command += [str(path) for path in [*RTL, *BLOCKS, TOP]]
    log = folder / ("build_preload.log" if preload else "build.log")
    try:
        code, _ = runner.run(command, folder, log, VERILATOR_MINUTES * 60, env={**os.environ, "MAKEFLAGS": "-j1"})
    except runner.OverBudget as error:
        raise ModelError(f"verilator {error}; see {log}") from None
    binary = obj / "kr_model"
    if code != 0 or not binary.is_file():
        errors = [line for line in log.read_text(errors="replace").splitlines() if "%Error" in line]
        raise ModelError(f"verilator failed (exit {code}): {'; '.join(errors[:3]) or 'no message'}; see {log}")
    return binary


def plusargs(fits, drift=True):
    """Block parameters of the run, from the corner's fits; drift gives the ring its settling after enable."""
    dco, divider, tdc = fits["dco"], fits["divider"], fits["tdc"]
    args = [f"+tdc_step_ns={tdc['step_s'] * 1e9:.6f}", f"+tdc_offset_ns={tdc['offset_s'] * 1e9:.6f}",
            f"+ck_to_div_ns={divider['ck_to_div_s'] * 1e9:.6f}", f"+ck_to_ps_ns={divider['ck_to_ps_s'] * 1e9:.6f}",
            f"+nor_min_hz={NOR_RANGE_HZ[0]:.1f}", f"+nor_max_hz={NOR_RANGE_HZ[1]:.1f}"]
    if "width_steps" in tdc:
        args.append(f"+tdc_width_steps={tdc_width(tdc):.6f}")
    if "ck_to_div_nor_s" in divider:
        args.append(f"+ck_to_div_nor_ns={divider['ck_to_div_nor_s'] * 1e9:.6f}")
    if drift:
        settle, tau = settle_drift(dco)
        args += [f"+settle_ppm={settle:.3f}", f"+settle_tau_us={tau:.6f}"]
    return args


def tdc_width(tdc):
    """The TDC fit's boundary width in steps, 0 if it gives none. A TDC without memory reads a small width of
    either sign, so a negative width within the fit's resolution counts as 0, and one beyond it fails."""
    if "width_steps" not in tdc:
        return 0.0
    try:
        width = float(tdc["width_steps"])
        resolution = float(tdc.get("width_resolution_steps", 0.0))
    except (TypeError, ValueError):
        raise ModelError(f"the TDC fit's boundary width ({tdc['width_steps']!r}) is not a number") from None
    if not (math.isfinite(width) and math.isfinite(resolution) and resolution >= 0):
        raise ModelError(f"the TDC fit's boundary width ({width:.3g} steps, resolution {resolution:.3g}) is not a width")
    if width >= 0:
        return width
    if width >= -resolution:
        return 0.0
    raise ModelError(f"the TDC fit's boundary width ({width:.3g} steps) is negative beyond its resolution "
                     f"({resolution:.3g} steps)")


def settle_drift(dco):
    """The ring's approach to its settled frequency after the bias is enabled, f_inf - a exp(-t / tau), as
    (a / f_inf in ppm, tau in us). The band table is taken with the bias settled."""
    try:
        settle, tau = float(dco["drift_ppm"]), float(dco["drift_tau_us"])
    except (KeyError, TypeError, ValueError):
        raise ModelError("the DCO fit gives no drift from enable (drift_ppm, drift_tau_us)") from None
    if not (math.isfinite(settle) and math.isfinite(tau) and tau > 0):
        raise ModelError(f"the DCO fit's drift from enable ({settle:.0f} ppm, tau {tau:.3g} us) is not a settling ring")
    return settle, tau


def run(binary, folder, name, args):
    """One model run; its record."""
    folder = Path(folder).resolve()
    record = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    if record.exists():
        record.unlink()
    try:
        code, _ = runner.run([str(binary), f"+record={record.name}", *args], folder, log, RUN_MINUTES * 60)
    except runner.OverBudget as error:
        raise ModelError(f"model run {name} {error}; see {log}") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if "%Error" in line or "Assertion failed" in line]
    if code != 0 or errors:
        raise ModelError(f"model run {name} failed (exit {code}): {'; '.join(errors[:3]) or 'no message'}; "
                         f"see {log}")
    return read_record(record)


# Record

class Record:
    """Edges and codes of one model run, times in ns."""

    def __init__(self):
        self.scenario = None
        self.refs, self.codes, self.divs = [], [], []
        self.lock_edges, self.marks, self.tones, self.ticks = [], {}, [], []
        self.states, self.search_steps = [], []
        self.missing = None
        self.start = None


def read_record(path):
    """Parse a record; a missing, garbled or unfinished one fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model record")
    record = Record()
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "R" and len(words) == 9:
                record.refs.append(float(words[1]))
                record.codes.append([int(word) for word in words[2:9]])
            elif kind == "D" and len(words) == 2:
                record.divs.append(float(words[1]))
            elif kind == "K" and len(words) == 3:
                record.lock_edges.append((float(words[1]), int(words[2])))
            elif kind == "Q" and len(words) == 3:
                record.states.append((float(words[1]), int(words[2])))
            elif kind == "B" and len(words) == 3:
                record.search_steps.append((float(words[1]), int(words[2])))
            elif kind == "C" and len(words) == 4:
                record.scenario = (words[1], int(words[2]), int(words[3]))
            elif kind in ("E", "H", "L", "N", "P") and len(words) >= 2:
                record.marks[kind] = float(words[1])
            elif kind == "M" and len(words) == 5:
                record.tones.append(tuple(float(word) for word in words[1:]))
            elif kind == "F" and len(words) == 6:
                record.ticks.append((float(words[1]), int(words[2]), float(words[3]), int(words[4]), int(words[5])))
            elif kind == "X" and len(words) == 3:
                record.missing = float(words[2])
            elif kind == "S" and len(words) == 3:
                record.start = (float(words[1]), float(words[2]))
            elif kind == "Z" and len(words) >= 2:
                ended = True
            else:
                raise ValueError(kind)
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if record.scenario is None or not ended:
        raise ModelError(f"{path}: the record has no {'header' if record.scenario is None else 'end'} line")
    return record


# Measures

def lock_time_us(enable_ns, lock_edges):
    """Time from the enable write to the lock flag's first rise."""
    rises = [at for at, level in lock_edges if level == 1 and at >= enable_ns]
    if not rises:
        raise LoopFailure("the lock flag never rose")
    return (rises[0] - enable_ns) / 1000.0


# Sequencer states of rtl/kr_seq.sv by code, and the phases of a cold start that they make up. The band
# search's run-in (its first step, RUN_IN) is part of the bias settle, and BYPASS only comes with a restart.
STATES = ("IDLE", "BIAS", "SEARCH", "START", "ACQUIRE", "TRIM", "QUALIFY", "RING", "FALLBACK", "NOR_CHECK",
          "NOR_MODE", "NOR_LEAVE", "BYPASS", "RECOVER", "FAIL", "STOP")
PHASES = {"bias": ("IDLE", "BIAS"), "search": ("SEARCH",), "acquisition": ("START", "ACQUIRE"), "trim": ("TRIM",),
          "qualify": ("QUALIFY",), "handover": ("RING", "FALLBACK", "NOR_CHECK", "NOR_LEAVE"), "retry": ("BYPASS",)}
PHASE_NOTES = {"bias": "from the enable write through BIAS and the band search's run-in",
               "search": "SEARCH after its run-in", "acquisition": "START and ACQUIRE", "trim": "TRIM",
               "qualify": "QUALIFY, which ends a cycle after the lock flag rises",
               "handover": "RING, FALLBACK and NOR_CHECK, up to NOR_MODE", "retry": "BYPASS, in restarts"}
SEARCH_RUN_IN = 0
# states that a cold start enters, in this order, the last one being the mode
START_PATH = {"nor": ("BIAS", "SEARCH", "START", "ACQUIRE", "TRIM", "QUALIFY", "RING", "FALLBACK", "NOR_CHECK",
                      "NOR_MODE"),
              "fallback": ("BIAS", "SEARCH", "START", "ACQUIRE", "TRIM", "QUALIFY", "RING", "FALLBACK")}
NOR_STATES = ("NOR_CHECK", "NOR_MODE", "NOR_LEAVE")


def lock_phases(enable_ns, states, search_steps, mode):
    """Time in us from the enable write to the mode's state, by phase, and the states in the order entered.

    states are the sequencer's (time, code) marks and search_steps the band search's (time, step) marks. In
    each visit to SEARCH the run-in lasts to its first step after RUN_IN. Marks out of time order, a state of
    START_PATH[mode] missing or first entered out of order, a search with no end of run-in, or a NOR state in
    fallback mode fail."""
    if mode not in START_PATH:
        raise ModelError(f"no cold start in mode {mode!r}")
    path = START_PATH[mode]
    for marks in (states, search_steps):
        times = [at for at, _ in marks]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise ModelError("the record's state marks are out of time order")
    if any(not 0 <= code < len(STATES) for _, code in states):
        raise ModelError(f"the record holds a state code outside 0 to {len(STATES) - 1}")

    before = [code for at, code in states if at <= enable_ns]
    entries = [(enable_ns, STATES[before[-1] if before else 0])]
    entries += [(at, STATES[code]) for at, code in states if at > enable_ns]
    names = [name for _, name in entries]
    if mode == "fallback" and any(name in NOR_STATES for name in names):
        raise ModelError("the sequencer ran the NOR check with NOR_ALLOW clear")
    if path[-1] not in names:
        raise ModelError(f"the record has no {path[-1]} mark")
    end = names.index(path[-1])
    entries, names = entries[:end + 1], names[:end + 1]
    firsts = []
    for state in path:
        if state not in names:
            raise ModelError(f"the record has no {state} mark before {path[-1]}")
        firsts.append(names.index(state))
    if firsts != sorted(firsts):
        raise ModelError(f"the states came in the order {', '.join(names)}")
    group = {state: phase for phase, members in PHASES.items() for state in members}
    strays = sorted({name for name in names[:-1] if name not in group})
    if strays:
        raise ModelError(f"the sequencer went through {', '.join(strays)} before {path[-1]}")

    spent = {phase: 0.0 for phase in PHASES}
    for (at, name), (until, _) in zip(entries, entries[1:]):
        if name == "SEARCH":
            steps = [step_at for step_at, step in search_steps if at < step_at <= until and step != SEARCH_RUN_IN]
            if not steps:
                raise ModelError(f"the band search at {at:.1f} ns has no end of its run-in")
            spent["bias"] += steps[0] - at
            spent["search"] += until - steps[0]
        else:
            spent[group[name]] += until - at
    return {phase: value / 1000.0 for phase, value in spent.items()}, names


def edge_offsets(refs, divs, reach=T_REF_NS / 2):
    """For each reference edge, the nearest divider edge minus it (positive when div is late), or nan."""
    refs, divs = np.asarray(refs, float), np.sort(np.asarray(divs, float))
    result = np.full(len(refs), np.nan)
    if len(divs) == 0:
        return result
    places = np.searchsorted(divs, refs)
    for index, (edge, place) in enumerate(zip(refs, places)):
        near = [divs[k] - edge for k in (place - 1, place) if 0 <= k < len(divs)]
        best = min(near, key=abs)
        if abs(best) < reach:
            result[index] = best
    return result


def transfer(refs, divs, frequency_hz, start_ns, stop_ns, period_ns=T_REF_NS):
    """Complex phase transfer from the reference edges to the divider edges at one tone.

    Each edge's deviation from the reference grid is taken over the reference edges in [start, stop), and
    the ratio of the two tones' Fourier coefficients is returned. The window must hold whole tone periods."""
    refs, divs = np.asarray(refs, float), np.asarray(divs, float)
    inside = (refs >= start_ns) & (refs < stop_ns)
    edges = refs[inside]
    if len(edges) < 8:
        raise ModelError(f"only {len(edges)} reference edges in the window at {frequency_hz / 1e6:.3f} MHz")
    grid = edges[0] + period_ns * np.round((edges - edges[0]) / period_ns)
    offsets = edge_offsets(edges, divs)
    if np.any(np.isnan(offsets)):
        raise ModelError(f"a reference edge has no divider edge at {frequency_hz / 1e6:.3f} MHz")
    x = edges - grid
    y = x + offsets
    turns = np.exp(-2j * math.pi * frequency_hz * grid * 1e-9)
    reference = np.sum((x - x.mean()) * turns)
    if abs(reference) < 1e-9 * len(edges):
        raise ModelError(f"the reference carries no tone at {frequency_hz / 1e6:.3f} MHz")
    return complex(np.sum((y - y.mean()) * turns) / reference)


def bandwidth_peaking(frequencies_hz, gains):
    """-3 dB frequency (interpolated in log frequency) and peaking in dB of a measured closed-loop magnitude."""
    order = np.argsort(frequencies_hz)
    frequencies, db = np.asarray(frequencies_hz, float)[order], 20 * np.log10(np.abs(np.asarray(gains))[order])
    if len(frequencies) < 3 or not np.all(np.isfinite(db)):
        raise ModelError("too few or non-finite points for a bandwidth")
    if db[0] < -1.0:
        raise ModelError(f"the transfer is {db[0]:.1f} dB at its lowest tone, so the loop does not track there")
    below = np.nonzero(db < -3.0)[0]
    if len(below) == 0:
        raise ModelError("the transfer never falls 3 dB within the tones")
    k = below[0]
    fraction = (db[k - 1] + 3.0) / (db[k - 1] - db[k])
    bandwidth = math.exp(math.log(frequencies[k - 1]) + fraction * math.log(frequencies[k] / frequencies[k - 1]))
    return bandwidth, float(max(db.max(), 0.0))


def worst_bandwidth(values, limits=BANDWIDTH_MHZ):
    """The bandwidth that fails by most, else the one nearest a limit."""
    values = list(values)
    if not values:
        raise ModelError("no bandwidth to judge")
    low, high = limits
    outside = [v for v in values if v < low or v > high]
    if outside:
        return max(outside, key=lambda v: max(low - v, v - high))
    return min(values, key=lambda v: min(v - low, high - v))


def fit_loop(frequencies_hz, gains, f_ref=F_REF):
    """K alpha and K rho of L(z) = (Ka + Kr / (1 - 1/z)) z^-2 / (1 - 1/z) fitted to a measured H = L / (1 + L).

    L = H / (1 - H) is linear in both, so a weighted least-squares solve does; the weight |1 - H| keeps the
    residual in H's own units."""
    frequencies, gains = np.asarray(frequencies_hz, float), np.asarray(gains, complex)
    z = np.exp(2j * math.pi * frequencies / f_ref)
    loop = gains / (1 - gains)
    target = loop * (1 - 1 / z) * z ** 2
    weight = np.abs(1 - gains)
    basis = np.column_stack([np.ones_like(z), 1 / (1 - 1 / z)]) * weight[:, None]
    rows = np.vstack([basis.real, basis.imag])
    values = np.concatenate([(target * weight).real, (target * weight).imag])
    (k_alpha, k_rho), *_ = np.linalg.lstsq(rows, values, rcond=None)
    return float(k_alpha), float(k_rho)


def flag_drop_periods(missing_ns, lock_edges, period_ns=T_REF_NS):
    """Reference periods from the first missing edge to the lock flag's fall."""
    if missing_ns is None or missing_ns < 0:
        raise ModelError("the record holds no missing reference edge")
    falls = [at for at, level in lock_edges if level == 0 and at >= missing_ns]
    if not falls:
        raise LoopFailure("the lock flag did not fall after the reference stopped")
    earlier = [at for at, level in lock_edges if at < missing_ns]
    if not earlier or lock_edges[len(earlier) - 1][1] != 1:
        raise LoopFailure("the lock flag was not high when the reference stopped")
    return (falls[0] - missing_ns) / period_ns


def holdover_pct(ticks, start_ns, span_ns, nominal_hz):
    """Largest deviation from nominal of the output frequency, averaged over the whole ck periods between ticks."""
    rows = [(at, edges, last) for at, edges, last, *_ in ticks]
    deviations = []
    for (at0, edges0, last0), (at1, edges1, last1) in zip(rows, rows[1:]):
        if at0 < start_ns or at1 > start_ns + span_ns:
            continue
        if edges1 - edges0 < 2 or last1 <= last0:
            raise ModelError(f"the ring stopped near {at1:.0f} ns")
        frequency = (edges1 - edges0) / ((last1 - last0) * 1e-9)
        deviations.append(abs(frequency / nominal_hz - 1))
    if not rows or rows[-1][0] < start_ns + span_ns - 2 * T_REF_NS or len(deviations) < span_ns / T_REF_NS / 2:
        raise ModelError(f"the record covers less than {span_ns / 1000:.0f} us after the loss")
    return 100.0 * max(deviations)


def lock_drops(lock_edges, after_ns):
    return sum(1 for at, level in lock_edges if level == 0 and at > after_ns)


# Runs

def tones(step_ns):
    """(frequency, settle, measure, amplitude) of each tone in Hz and ns; the measure window holds whole periods."""
    rows = []
    for period in TONE_PERIODS:
        length = period * T_REF_NS
        frequency = F_REF / period
        measure = length * max(1, math.ceil(MEASURE_NS / length))
        settle = max(SETTLE_NS, 3 * length)
        size = AMPLITUDE_STEPS if frequency < AMPLITUDE_CORNER_HZ else AMPLITUDE_HIGH_STEPS
        rows.append((frequency, settle, measure, size * step_ns))
    return rows


def response_run(binary, folder, fits, n, mode):
    """Closed-loop phase transfer at N in one mode; (bandwidth MHz, peaking dB, tones, gains)."""
    name = f"response_n{n}_{mode}"
    schedule = tones(fits["tdc"]["step_s"] * 1e9)
    tone_file = Path(folder) / "tones.txt"
    tone_file.write_text("".join(f"{f:.6f} {s:.3f} {m:.3f} {a:.6f}\n" for f, s, m, a in schedule))
    record = run(binary, folder, name, [*plusargs(fits), "+table=dco_table.txt", "+scenario=response", f"+n={n}",
                                        f"+nor={MODES[mode]}", f"+run_us={RUN_US}", f"+hold_us={HOLD_US}",
                                        f"+tones={tone_file.name}"])
    if "H" not in record.marks:
        raise LoopFailure(f"N {n}, {mode}: the loop did not lock in its mode within {RUN_US:.0f} us")
    if len(record.tones) != len(TONE_PERIODS):
        raise ModelError(f"N {n}, {mode}: {len(record.tones)} of {len(TONE_PERIODS)} tones ran")
    drops = lock_drops(record.lock_edges, record.marks["H"])
    if drops:
        raise LoopFailure(f"N {n}, {mode}: the lock flag fell {drops} times under modulation")
    frequencies, gains = [], []
    for (start, frequency, settle, _), (_, _, measure, _) in zip(record.tones, schedule):
        frequencies.append(frequency)
        gains.append(transfer(record.refs, record.divs, frequency, start + settle, start + settle + measure))
    bandwidth, peaking = bandwidth_peaking(frequencies, gains)
    return bandwidth / 1e6, peaking, frequencies, gains


def mode_range(values, mode):
    """Least and greatest of figures keyed by (N, mode), over every N of one mode."""
    own = [value for (_, each), value in values.items() if each == mode]
    if not own:
        raise ModelError(f"no figure in mode {mode}")
    return min(own), max(own)


def lock_run(binary, folder, fits, n, mode="nor"):
    name = f"lock_n{n}" if mode == "nor" else f"lock_n{n}_{mode}"
    record = run(binary, folder, name, [*plusargs(fits), "+table=dco_table.txt", "+scenario=lock", f"+n={n}",
                                        f"+nor={MODES[mode]}", f"+run_us={RUN_US}", f"+hold_us={HOLD_US}"])
    if "E" not in record.marks:
        raise ModelError(f"N {n}, {mode}: the record has no enable write")
    return lock_time_us(record.marks["E"], record.lock_edges), record


def start_phases(record, mode):
    """lock_phases of a cold start's record, once the loop has reached its mode. In fallback mode the divider
    must stay on the static counter throughout."""
    n = record.scenario[1]
    if "H" not in record.marks:
        raise LoopFailure(f"N {n}, {mode}: the loop did not reach its mode within {RUN_US:.0f} us")
    if mode == "fallback" and any(codes[4] for codes in record.codes):
        raise ModelError(f"N {n}: the divider took the NOR counter with NOR_ALLOW clear")
    return lock_phases(record.marks["E"], record.states, record.search_steps, mode)


def loss_run(binary, folder, fits, n, mode):
    record = run(binary, folder, f"loss_n{n}_{mode}", [*plusargs(fits), "+table=dco_table.txt", "+scenario=loss",
                                                       f"+n={n}", f"+nor={MODES[mode]}", f"+run_us={RUN_US}",
                                                       f"+hold_us={HOLD_US}", f"+loss_us={LOSS_US}"])
    if "H" not in record.marks:
        raise LoopFailure(f"N {n}, {mode}: the loop did not lock in its mode within {RUN_US:.0f} us")
    periods = flag_drop_periods(record.missing, record.lock_edges)
    holdover = holdover_pct(record.ticks, record.missing, LOSS_US * 1000, n * F_REF)
    return periods, holdover


# Supply steps on the ring in lock

SUPPLY_STEPS_MV = (2.0, 20.0)
# Smaller steps, run because 2 mV already throws the loop out at typical; they give the datasheet's figure.
SUPPLY_SMALL_STEPS_MV = (0.5, 1.0)
SUPPLY_DIRECTIONS = (1, -1)
SUPPLY_US = 6.0
SUPPLY_BEFORE_NS = 1000.0
SUPPLY_DEVIATION_PCT = 0.5
PUSHING_MINUTES = 4


class SupplyStep:
    """What one supply step did to the loop in lock."""

    def __init__(self, n, step_mv, peak_steps, peak_ps, dropped, left_nor, deviation_pct):
        self.n, self.step_mv = n, step_mv
        self.peak_steps, self.peak_ps = peak_steps, peak_ps
        self.dropped, self.left_nor, self.deviation_pct = dropped, left_nor, deviation_pct

    @property
    def held(self):
        return (not self.dropped and not self.left_nor and math.isfinite(self.deviation_pct)
                and self.deviation_pct <= SUPPLY_DEVIATION_PCT)

    def line(self):
        deviation = f"{self.deviation_pct:.3f} %" if math.isfinite(self.deviation_pct) else "not read"
        return (f"supply step {self.step_mv:+g} mV at N {self.n}: peak phase error {self.peak_steps} TDC steps, "
                f"{self.peak_ps:.1f} ps{' before the flag fell' if self.dropped else ''}; "
                f"flag {'dropped' if self.dropped else 'held'}; "
                f"{'left NOR mode' if self.left_nor else 'stayed in NOR mode'}; largest output deviation {deviation}; "
                f"{'held' if self.held else 'not held'}")


def supply_step(record, n, step_mv, span_ns=SUPPLY_US * 1000, before_ns=SUPPLY_BEFORE_NS):
    """Measures of a supply step run: the peak TDC reading and the peak divider edge shift from its mean over
    before_ns ahead of the step, up to the flag's fall if it fell, whether the flag fell or the output left NOR
    mode, and the largest deviation of the ring from N f_ref in span_ns after the step."""
    if "P" not in record.marks:
        raise ModelError(f"N {n}: the record has no supply step")
    at = record.marks["P"]
    refs, codes = np.asarray(record.refs, float), np.asarray(record.codes, int)
    if codes.ndim != 2 or codes.shape[0] != len(refs):
        raise ModelError(f"N {n}: the record has no reference edges around the step")
    after = (refs >= at) & (refs <= at + span_ns)
    before = (refs >= at - before_ns) & (refs < at)
    if np.sum(after) < span_ns / T_REF_NS / 2 or np.sum(before) < before_ns / T_REF_NS / 2:
        raise ModelError(f"N {n}: the record covers less than {before_ns / 1000:g} us before the step or "
                         f"{span_ns / 1000:g} us after it")
    if not np.all(codes[before, 2] == 1) or not np.all(codes[before, 4] == 1):
        raise LoopFailure(f"N {n}: the loop was not locked in NOR mode before the supply step")
    offsets = edge_offsets(refs, record.divs)
    base = offsets[before]
    if np.any(np.isnan(base)):
        raise ModelError(f"N {n}: a reference edge before the step has no divider edge")
    # after a fall the loop searches again, and its error says nothing more about the step
    falls = [edge for edge, level in record.lock_edges if level == 0 and edge > at]
    dropped = bool(falls)
    until = after & (refs <= falls[0]) if falls else after
    shifts = offsets[until] - float(np.mean(base))
    if np.all(np.isnan(shifts)):
        raise ModelError(f"N {n}: no divider edge after the step")
    peak_steps = int(np.max(np.abs(codes[until, 5])))
    peak_ps = 1000.0 * float(np.nanmax(np.abs(shifts)))
    left_nor = bool(np.any(codes[after, 4] == 0) or np.any(codes[after, 3] == 0))
    try:
        deviation = holdover_pct(record.ticks, at, span_ns, n * F_REF)
    except ModelError:
        # a ring stopped by a new band search; the step was not held anyway
        if not (dropped or left_nor):
            raise
        deviation = float("nan")
    return SupplyStep(n, step_mv, peak_steps, peak_ps, dropped, left_nor, deviation)


def supply_step_held_mv(results, sizes=SUPPLY_STEPS_MV, divides=LOCK_DIVIDES, directions=SUPPLY_DIRECTIONS):
    """The largest step size in mV held in every run at it and at every smaller size, the worst over N and
    direction, or 0 when the smallest size was not held. results maps (N, signed step in mV) to held; a
    missing, extra or garbled entry fails."""
    expected = {(n, direction * size) for n in divides for size in sizes for direction in directions}
    if set(results) != expected:
        missing = sorted(expected - set(results))
        extra = sorted(set(results) - expected)
        raise ModelError(f"supply step runs missing {missing}, unexpected {extra}")
    for key, value in results.items():
        if not isinstance(value, (bool, np.bool_)):
            raise ModelError(f"supply step run N {key[0]}, {key[1]:+g} mV gives {value!r}, not held or not")
    held = 0.0
    for size in sorted(sizes):
        if not all(results[(n, direction * size)] for n in divides for direction in directions):
            break
        held = float(size)
    return held


def supply_run(binary, folder, fits, push, n, step_mv):
    name = f"supply_n{n}_{'up' if step_mv > 0 else 'down'}{abs(step_mv):g}mv"
    record = run(binary, folder, name, [*plusargs(fits), "+table=dco_table.txt", "+scenario=supply", f"+n={n}",
                                        "+nor=1", f"+run_us={RUN_US}", f"+hold_us={HOLD_US}",
                                        f"+supply_step_mv={step_mv:.6f}", f"+supply_us={SUPPLY_US}",
                                        f"+pushing_hz_per_v={push['pushing_hz_per_v']:.1f}",
                                        f"+supply_tau_ns={push['tau_ns']:.3f}"])
    if "H" not in record.marks:
        raise LoopFailure(f"N {n}: the loop did not lock in NOR mode within {RUN_US:.0f} us")
    return supply_step(record, n, step_mv)


def fit_block(name, fits, folder, header, netlist, vdd, say):
    """One block fit of the model (dco, divider or tdc) into fits; the divider runs on the ring at the DCO fit's
    codes for 1 GHz."""
    from krinor import fit
    codes = {"band": fits["dco"]["band_for_1ghz"], "fine": fits["dco"]["fine_for_1ghz"]} if name == "divider" else {}
    try:
        fits[name] = fit.shared(fit.bench_cache(), getattr(fit, name), Path(folder) / f"fit_{name}", header, netlist,
                                vdd, FIT_MINUTES[name], **codes)
    except fit.FitError as error:
        raise ModelError(f"{name} fit: {error}") from None
    shared = f", shared from {fits[name]['shared_from']}" if "shared_from" in fits[name] else ""
    say(f"{name} fit: {json.dumps({k: v for k, v in fits[name].items() if k != 'drift_track'})} "
        f"({fits[name]['cpu_s'] / 60:.1f} CPU minutes{shared})")
    return fits[name]


def fit_blocks(folder, header, netlist, vdd, say):
    from krinor import fit
    # The loop bench waits for the same fits, so they run several decks at once.
    fit.JOBS = FIT_JOBS
    fits = {}
    for name in ("dco", "divider", "tdc"):
        fit_block(name, fits, folder, header, netlist, vdd, say)
    return fits


def main(argv):
    """The model bench at one corner: prints lock_us, bandwidth_mhz, peaking_db, flag_drop_periods, holdover_pct
    and jitter_ps, and beside them figures that no row reads: the lock time of each N and mode, the time of each
    phase of the cold start in NOR mode, the noise budget's split by source and supply_step_held_mv. A figure that
    the loop fails to give (LoopFailure) is left out, so its row fails, and the bench exits non-zero only if some
    figure could not be measured for any other reason."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder.mkdir(parents=True, exist_ok=True)
    started_cpu, started_wall = cpu_seconds() + time.process_time(), time.monotonic()
    failures, missed = [], []

    def say(text):
        print(text, flush=True)

    def figure(name, value, note):
        say(f"{name} = {value:.4g}")
        say(f"  {name}: {note}")

    try:
        fits = fit_blocks(folder, header, netlist, vdd, say)
        (folder / "fits.json").write_text(json.dumps(fits, indent=1) + "\n")
        tdc = fits["tdc"]
        say(f"tdc fit: step {tdc['step_s'] * 1e12:.2f} ps, offset {tdc['offset_s'] * 1e12:+.2f} ps (up "
            f"{tdc['offset_up_s'] * 1e12:+.2f}, down {tdc['offset_down_s'] * 1e12:+.2f}), boundary width "
            f"{tdc['width_steps']:.3f} steps (resolution {tdc.get('width_resolution_steps', float('nan')):.3f}), "
            f"{tdc_width(tdc):.3f} taken by the model")
        figure("tdc_step_ps", tdc["step_s"] * 1e12, f"schematic, {corner}, TDC fit")
        figure("tdc_offset_up_ps", tdc["offset_up_s"] * 1e12, f"schematic, {corner}, TDC fit swept upwards")
        figure("tdc_offset_down_ps", tdc["offset_down_s"] * 1e12, f"schematic, {corner}, TDC fit swept downwards")
        figure("tdc_width_steps", tdc["width_steps"], f"schematic, {corner}, TDC boundary width from both sweeps")
        rows = dco_table(fits["dco"])
        write_table(folder / "dco_table.txt", rows)
        settle, tau = settle_drift(fits["dco"])
        say(f"ring model: {abs(settle):.0f} ppm {'below' if settle > 0 else 'above'} its settled frequency at bias "
            f"enable, tau {tau:.3f} us, "
            f"fine step {fine_step_hz(rows, 16)[2] / 1e6:.3f} MHz at 1 GHz")
        started = cpu_seconds()
        binary = build(folder)
        say(f"model built in {(cpu_seconds() - started) / 60:.1f} CPU minutes")
    except ModelError as error:
        say(f"model: {error}")
        return 1

    # lock from a cold start in both modes
    records = {}
    try:
        times = {}
        for n in LOCK_DIVIDES:
            for mode in MODES:
                times[(n, mode)], records[(n, mode)] = lock_run(binary, folder, fits, n, mode)
                say(f"lock at N {n}, {mode}: {times[(n, mode)]:.2f} us from the enable write")
        for (n, mode), value in times.items():
            figure(f"lock_{mode}_n{n}_us", value, f"model, {corner}, cold start with PRESET clear, "
                   f"{'NOR_ALLOW set' if mode == 'nor' else 'NOR_ALLOW clear, the static counter throughout'}")
        worst = max(times, key=times.get)
        figure("lock_us", times[worst], f"model, {corner}, cold start with PRESET clear, worst of N "
               f"{' and '.join(str(n) for n in LOCK_DIVIDES)} in both modes, at N {worst[0]}, {worst[1]}")
    except LoopFailure as error:
        missed.append("lock_us")
        say(f"lock_us not met: {error}")
    except ModelError as error:
        failures.append("lock_us")
        say(f"lock_us not measured: {error}")

    # where the cold start spends its time
    try:
        if "lock_us" in failures:
            raise ModelError("no cold start record to read")
        if "lock_us" in missed:
            raise LoopFailure("a cold start did not lock")
        for (n, mode), record in records.items():
            spent, names = start_phases(record, mode)
            say(f"lock phases at N {n}, {mode}: states {' > '.join(names)}; "
                f"{', '.join(f'{phase} {value:.3f}' for phase, value in spent.items())} us, "
                f"{sum(spent.values()):.3f} us to {names[-1]}")
            if mode == "nor":
                for phase, value in spent.items():
                    figure(f"lock_phase_{phase}_n{n}_us", value, f"model, {corner}, cold start in NOR mode, "
                           f"{PHASE_NOTES[phase]}")
    except LoopFailure as error:
        missed.append("lock_phase")
        say(f"lock phases not met: {error}")
    except ModelError as error:
        failures.append("lock_phase")
        say(f"lock phases not measured: {error}")

    # closed-loop phase transfer
    loops = {}
    try:
        results = {}
        for n in DIVIDES:
            for mode in MODES:
                bandwidth, peaking, frequencies, gains = response_run(binary, folder, fits, n, mode)
                results[(n, mode)] = (bandwidth, peaking)
                loops[(n, mode)] = fit_loop(frequencies, gains)
                say(f"N {n}, {mode}: bandwidth {bandwidth:.3f} MHz, peaking {peaking:.2f} dB, fitted K alpha "
                    f"{loops[(n, mode)][0]:.4f}, K rho {loops[(n, mode)][1]:.5f}")
        bandwidths = {key: value[0] for key, value in results.items()}
        chosen = worst_bandwidth(bandwidths.values())
        key = next(k for k, v in bandwidths.items() if v == chosen)
        low = min(bandwidths, key=bandwidths.get)
        high = max(bandwidths, key=bandwidths.get)
        figure("bandwidth_mhz", chosen, f"model, {corner}, N {key[0]}, {key[1]}; the worst of N 12 to 16 "
               f"in both modes, from sinusoidal phase modulation of the reference")
        say(f"bandwidth_min_mhz = {bandwidths[low]:.4g}")
        say(f"bandwidth_max_mhz = {bandwidths[high]:.4g}")
        peak = max(results, key=lambda k: results[k][1])
        figure("peaking_db", results[peak][1], f"model, {corner}, worst at N {peak[0]}, {peak[1]}")
        for mode in MODES:
            least, most = mode_range(bandwidths, mode)
            say(f"bandwidth_{mode}_min_mhz = {least:.4g}")
            say(f"bandwidth_{mode}_max_mhz = {most:.4g}")
            say(f"peaking_{mode}_db = {mode_range({k: v[1] for k, v in results.items()}, mode)[1]:.4g}")
    except LoopFailure as error:
        missed += ["bandwidth_mhz", "peaking_db"]
        say(f"bandwidth_mhz and peaking_db not met: {error}")
    except ModelError as error:
        failures += ["bandwidth_mhz", "peaking_db"]
        say(f"bandwidth_mhz and peaking_db not measured: {error}")

    # reference loss
    try:
        drops, holds = {}, {}
        for n in LOCK_DIVIDES:
            for mode in MODES:
                drops[(n, mode)], holds[(n, mode)] = loss_run(binary, folder, fits, n, mode)
                say(f"loss at N {n}, {mode}: flag down after {drops[(n, mode)]:.2f} periods, "
                    f"largest deviation {holds[(n, mode)]:.3f} %")
        worst = max(drops, key=drops.get)
        figure("flag_drop_periods", drops[worst], f"model, {corner}, worst at N {worst[0]}, {worst[1]}")
        worst = max(holds, key=holds.get)
        figure("holdover_pct", holds[worst], f"model, {corner}, worst over {LOSS_US:.0f} us at N {worst[0]}, "
               f"{worst[1]}")
        for mode in MODES:
            say(f"flag_drop_{mode}_periods = {mode_range(drops, mode)[1]:.4g}")
            say(f"holdover_{mode}_pct = {mode_range(holds, mode)[1]:.4g}")
    except LoopFailure as error:
        missed += ["flag_drop_periods", "holdover_pct"]
        say(f"flag_drop_periods and holdover_pct not met: {error}")
    except ModelError as error:
        failures += ["flag_drop_periods", "holdover_pct"]
        say(f"flag_drop_periods and holdover_pct not measured: {error}")

    # noise budget, on the loop transfer measured above
    try:
        if "bandwidth_mhz" in missed:
            raise LoopFailure("the loop gave no closed-loop transfer to weight the noise with")
        jitters, budgets = noise_budget(folder, header, netlist, vdd, fits, rows, loops, say)
        worst = max(jitters, key=jitters.get)
        figure("jitter_ps", jitters[worst], f"estimate, {corner}, worst at N {worst}: a cycle-level run of the "
               f"filter's arithmetic and the TDC's rounding with device noise from the schematic; the frequency-domain "
               f"budget, also an estimate, reads "
               f"{max(budgets[(16, mode)]['jitter_ps'] for mode in MODES):.2f} ps at N 16")
        for n in LOCK_DIVIDES:
            mode, shares = budget_split(budgets, n)
            for source, value in shares.items():
                say(f"jitter_{source}_n{n}_ps = {value:.4g}")
            say(f"  jitter_SOURCE_n{n}_ps: estimate, {corner}, the frequency-domain budget's split at N {n} in "
                f"{mode} mode, the mode with the larger budget ({budgets[(n, mode)]['jitter_ps']:.2f} ps, the root "
                f"sum of squares of the sources), not the cycle-level run that jitter_ps judges")
    except LoopFailure as error:
        missed.append("jitter_ps")
        say(f"jitter_ps not met: {error}")
    except ModelError as error:
        failures.append("jitter_ps")
        say(f"jitter_ps not measured: {error}")

    # steps on the ring's supply in lock, read by no row
    try:
        started = cpu_seconds()
        push = pushing_fit(folder, header, netlist, vdd, fits)
        say(f"pushing fit: {json.dumps(push)} ({(cpu_seconds() - started) / 60:.2f} CPU minutes)")
        started = cpu_seconds()
        held = {}
        for n in LOCK_DIVIDES:
            for size in (*SUPPLY_SMALL_STEPS_MV, *SUPPLY_STEPS_MV):
                for direction in SUPPLY_DIRECTIONS:
                    step = supply_run(binary, folder, fits, push, n, direction * size)
                    held[(n, direction * size)] = step.held
                    say(step.line())
        small = {key: value for key, value in held.items() if abs(key[1]) in SUPPLY_SMALL_STEPS_MV}
        chosen = supply_step_held_mv({key: value for key, value in held.items() if key not in small})
        chosen_small = supply_step_held_mv(small, sizes=SUPPLY_SMALL_STEPS_MV)
        response = "at once" if push["tau_ns"] == 0 else f"with a lag of {push['tau_ns']:.1f} ns"
        say(f"supply_step_held_mv = {chosen:.4g}")
        say(f"  supply_step_held_mv: model, {corner}, the largest of "
            f"{' and '.join(f'{size:g}' for size in SUPPLY_STEPS_MV)} mV, up and down, held at N "
            f"{' and '.join(str(n) for n in LOCK_DIVIDES)} with the flag high, NOR mode kept and the ring within "
            f"{SUPPLY_DEVIATION_PCT:g} % for {SUPPLY_US:g} us; pushing {push['pushing_hz_per_v'] / 1e9:.3f} MHz/mV, "
            f"{response}")
        if chosen == 0:
            say(f"  supply_step_held_mv: not even the {min(SUPPLY_STEPS_MV):g} mV step was held")
        say(f"supply_step_small_held_mv = {chosen_small:.4g}")
        say(f"  supply_step_small_held_mv: the same for "
            f"{' and '.join(f'{size:g}' for size in SUPPLY_SMALL_STEPS_MV)} mV"
            f"{'; neither was held' if chosen_small == 0 else ''}")
        say(f"supply step runs: {(cpu_seconds() - started) / 60:.2f} CPU minutes")
    except LoopFailure as error:
        missed.append("supply_step_held_mv")
        say(f"supply_step_held_mv not met: {error}")
    except ModelError as error:
        failures.append("supply_step_held_mv")
        say(f"supply_step_held_mv not measured: {error}")

    cpu = cpu_seconds() + time.process_time() - started_cpu
    say(f"model bench: {cpu / 60:.1f} CPU minutes, {(time.monotonic() - started_wall) / 60:.1f} minutes")
    if missed:
        say(f"model: not met, the loop failed them: {', '.join(missed)}")
    if failures:
        say(f"model: not measured: {', '.join(failures)}")
        return 1
    return 0


def centre_code(rows, band, n):
    """The fractional fine code at which the band's period holds N f_ref, by bisection on the table's curve."""
    target = 1e9 / (n * F_REF)
    low, high = 0.0, 127.0
    if not period_ns(rows, band, low) <= target <= period_ns(rows, band, high):
        raise ModelError(f"band {band} does not hold {n * F_REF / 1e6:.1f} MHz")
    for _ in range(40):
        middle = (low + high) / 2
        if period_ns(rows, band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pushing_fit(folder, header, netlist, vdd, fits):
    """The ring's pushing by its own supply at this corner's codes for 1 GHz (fit.pushing)."""
    from krinor import fit
    try:
        return fit.pushing(Path(folder) / "fit_pushing", header, netlist, vdd, PUSHING_MINUTES,
                           band=fits["dco"]["band_for_1ghz"], fine=fits["dco"]["fine_for_1ghz"])
    except fit.FitError as error:
        raise ModelError(f"pushing fit: {error}") from None


def noise_budget(folder, header, netlist, vdd, fits, rows, loops, say):
    """Jitter of the cycle-level run at each N of LOCK_DIVIDES, and the frequency-domain budget of each mode at
    each of them beside it; (cycle-level ps by N, budget by (N, mode) as noise.from_terms gives it).

    The noise decks run once, at the ring's band for N = 16, and both the budget and the cycle-level runs take their
    terms at every N. The modes share every term, and differ only in the loop transfer fitted to each mode's
    response."""
    try:
        from krinor import cycle, noise
    except ImportError as error:
        raise ModelError(f"the noise budget cannot be imported ({error})") from None
    n = 16
    band, fine, kdco = fine_step_hz(rows, n)
    step, offset = fits["tdc"]["step_s"], fits["tdc"]["offset_s"]
    started = cpu_seconds()
    try:
        terms = noise.measure(Path(folder) / "noise", header, netlist, vdd, {"f_out_hz": n * F_REF, "band": band,
                                                                             "fine": fine}, NOISE_MINUTES)
    except Exception as error:
        raise ModelError(f"noise decks: {error}") from None
    say(f"noise decks at band {band}, fine {fine}: {(cpu_seconds() - started) / 60:.1f} CPU minutes")

    # frequency-domain budget by source, N = 16 in noise_MODE and the others in noise_nN_MODE
    budgets = {}
    for n in LOCK_DIVIDES:
        band, fine, kdco = fine_step_hz(rows, n)
        k = n * kdco / (n * F_REF) ** 2 / step
        for mode in MODES:
            if (n, mode) not in loops:
                raise ModelError(f"no measured loop transfer at N {n}, {mode}")
            k_alpha, k_rho = loops[(n, mode)]
            loop = {"n": n, "f_ref_hz": F_REF, "kdco_hz_per_code": kdco, "tdc_step_s": step, "alpha": k_alpha / k,
                    "rho": max(k_rho, 0.0) / k, "delay_cycles": 1.5, "f_out_hz": n * F_REF, "mode": mode,
                    "band": band, "fine": fine}
            try:
                result = noise.from_terms(terms, loop, Path(folder) / (f"noise_{mode}" if n == 16 else
                                                                       f"noise_n{n}_{mode}"))
            except Exception as error:
                raise ModelError(f"noise budget, N {n}, {mode}: {error}") from None
            budgets[(n, mode)] = result
            shares = ", ".join(f"{name} {value:.2f}" for name, value in result["sources"].items())
            say(f"jitter budget, frequency domain, N {n}, {mode}: {result['jitter_ps']:.2f} ps rms ({shares})")

    # cycle-level runs
    try:
        tracking = cycle.tracking_set()
    except cycle.CycleError as error:
        raise ModelError(f"cycle-level run: {error}") from None
    width = tdc_width(fits["tdc"])
    say(f"cycle-level runs: TDC boundary width {width:.2f} steps "
        f"({'from the TDC fit' if 'width_steps' in fits['tdc'] else 'the TDC fit gives none'}), "
        f"ring and bias terms of the N = 16 band at every N")
    jitters = {}
    for n in LOCK_DIVIDES:
        started = time.process_time()
        band, _, kdco = fine_step_hz(rows, n)
        per_code = n * kdco / (n * F_REF) ** 2
        loop = {"n": n, "f_ref_hz": F_REF, "seconds_per_code": per_code, "code_centre": centre_code(rows, band, n),
                "tdc_step_s": step, "tdc_offset_s": offset, "tdc_width_steps": width,
                "alpha": tracking["ALPHA_TRACK"], "rho": tracking["RHO_TRACK"],
                "inverse": cycle.inverse_gain(per_code / step), "dithered": tracking["DITHER_TRACK"]}
        try:
            result = cycle.loop_jitter(terms, loop)
        except cycle.CycleError as error:
            raise ModelError(f"cycle-level run at N {n}: {error}") from None
        (Path(folder) / f"cycle_n{n}.json").write_text(json.dumps({"loop": loop, **result}, indent=1) + "\n")
        jitters[n] = result["jitter_ps"]
        say(f"jitter, cycle-level, N {n}: {result['jitter_ps']:.2f} ps rms, {result['quiet_ps']:.2f} ps from the "
            f"arithmetic alone (trimmed alpha {result['alpha']}, rho {result['rho']}, "
            f"{'dithered' if loop['dithered'] else 'rounded'} fine code, {time.process_time() - started:.1f} CPU s)")
    return jitters, budgets


def budget_split(budgets, n, sources=BUDGET_SOURCES):
    """(mode, ps rms by source) of the frequency-domain budget at N in the mode whose total is larger. Every
    source must be there, finite and not negative."""
    modes = [mode for mode in MODES if (n, mode) in budgets]
    if len(modes) != len(MODES):
        raise ModelError(f"no noise budget at N {n} in {', '.join(sorted(set(MODES) - set(modes)))}")
    split = {}
    for mode in modes:
        given = budgets[(n, mode)].get("sources", {})
        if set(given) != set(sources):
            raise ModelError(f"the noise budget at N {n}, {mode} gives sources {sorted(given)}, not {list(sources)}")
        split[mode] = {source: float(given[source]) for source in sources}
        total = float(budgets[(n, mode)].get("jitter_ps", math.nan))
        if not all(math.isfinite(value) and value >= 0 for value in [total, *split[mode].values()]):
            raise ModelError(f"the noise budget at N {n}, {mode} gives {total} ps, {split[mode]}")
    mode = max(modes, key=lambda name: budgets[(n, name)]["jitter_ps"])
    return mode, split[mode]


# Comparison with the transistor run

def compare(state, folder=None, name="model_compare"):
    """model_error_pct: the model started from the transistor run's state, the largest difference of the divider
    edge offset over the run's cycles, as a share of the starting phase error.

    state["div_offsets_s"][0] is the run's first divider edge, which the model places at start.phase_error_s
    after its reference edge; the following cycles are compared one for one."""
    try:
        start, offsets = state["start"], np.asarray(state["div_offsets_s"], float)
        fits = state["fit"]
        n = 4 * int(state["m"]) + int(state["s"])
        error_s = float(start["phase_error_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the loop state lacks {error}") from None
    if len(offsets) < 2 or abs(error_s) <= 0 or np.any(np.isnan(offsets)):
        raise ModelError("the loop state needs a phase error and a divider offset in every cycle")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kr_model_")).resolve()
    folder = folder / name if folder.name != name else folder
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "dco_table.txt", dco_table(fits["dco"]))
    binary = build(folder, preload=True)
    # The transistor run starts with its bias and ring settled, so the model's ring does not drift.
    record = run(binary, folder, "start", [*plusargs(fits, drift=False), "+table=dco_table.txt", "+scenario=start",
                                           f"+n={n}",
                                           f"+start_band={int(start['band'])}", f"+start_fine={int(start['fine'])}",
                                           f"+start_integral={int(start['integral_q10'])}",
                                           f"+start_gain={int(start['gain_q6'])}",
                                           f"+start_error_ns={error_s * 1e9:.6f}",
                                           f"+start_cycles={len(offsets) + 4}"])
    if record.start is None:
        raise ModelError("the model record has no start line")
    if not record.refs:
        raise ModelError("the model record has no reference edge")
    refs = np.asarray(record.refs)
    first = int(np.argmin(np.abs(refs - (record.start[1] - error_s * 1e9))))
    model = edge_offsets(refs, record.divs)[first:first + len(offsets)]
    if len(model) < len(offsets) or np.any(np.isnan(model)):
        raise ModelError(f"the model gave {np.sum(~np.isnan(model))} divider edges for {len(offsets)} cycles")
    (folder / "compare.json").write_text(json.dumps({"transistor_s": offsets.tolist(), "model_s": (model * 1e-9).tolist()},
                                                    indent=1) + "\n")
    return float(100.0 * np.max(np.abs(model * 1e-9 - offsets)) / abs(error_s))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Block fits of the loop benches: the ring with its loop loads, the divider delays and the TDC line."""

import fcntl
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from krinor import runner, wave

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TARGET_HZ = 1.0e9
# Largest time step of every ring simulation: the loop runs, the probe and these fits alike,
# because the step moves a ring's frequency by a few tenths of a percent.
MAX_STEP = 40e-12
TAPS = 32
JOBS = 3

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|no such vector|Too (few|many) parameters for subcircuit|Icarus shim failed|"
                   r"[Ss]egmentation fault|^\S+:\d+: (error|syntax error)|Message: .*(failed to|cannot open|mismatched)", re.M)
SHIM_TIME = re.compile(r"time reversal .* in Icarus Shim VPI")


class FitError(Exception):
    """A simulation or waveform that cannot give a fit."""


# Running ngspice

def run_ngspice(deck, minutes, allow_shim_time=False):
    """Run deck in its own folder on one thread; its CPU seconds, or FitError on any error line or when it uses
    more than minutes of CPU time."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        code, cpu = runner.run(["ngspice", "-b", deck.name], deck.parent, log, max(1.0, minutes * 60))
    except runner.OverBudget as error:
        raise FitError(f"{deck.name} {error}; see {log}") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if allow_shim_time:
        errors = [line for line in errors if not SHIM_TIME.search(line)]
    if code != 0 or errors:
        raise FitError(f"ngspice failed on {deck.name} (exit {code}): "
                       f"{'; '.join(errors[:3]) or 'no message'}; see {log}")
    return cpu


def run_all(decks, minutes, jobs=None):
    """Run several decks, at most jobs (default JOBS) at once; their total CPU seconds."""
    with ThreadPoolExecutor(max_workers=jobs or JOBS) as pool:
        return sum(pool.map(lambda deck: run_ngspice(deck, minutes), decks))


# Fits shared by the benches of one sign-off run

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [Path(__file__), Path(wave.__file__)]


def bench_cache():
    """The folder of fits shared by the benches of a sign-off run (build/fits), or None outside signoff."""
    return ROOT / "build" / "fits" if os.environ.get("SIGNOFF_DIR") else None


def fit_key(name, header, netlist, vdd, options):
    """A fit's key: its name, supply and options, the corner's header, the netlist without its comment lines and
    the fits' own source."""
    digest = hashlib.sha256(json.dumps([name, float(vdd), options], sort_keys=True).encode())
    for path in (Path(header), Path(netlist)):
        text = path.read_text(errors="replace")
        if path == Path(netlist):
            text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
        digest.update(text.encode())
    for path in SOURCES:
        digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def shared(cache, function, folder, header, netlist, vdd, minutes, **options):
    """function's fit, run once for every bench of a sign-off run that asks for it with the same corner, netlist
    and options. The model, loop and settle benches of a corner ask for some of the same fits; the first to come
    runs it while the others wait, and they take its result with no CPU time of their own (cpu_s 0). With cache
    None the fit simply runs."""
    if cache is None:
        return json.loads(json.dumps(function(folder, header, netlist, vdd, minutes, **options)))
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = fit_key(function.__name__, header, netlist, vdd, options)
    entry = cache / f"{function.__name__}_{key}.json"
    with open(cache / f"{function.__name__}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            try:
                stored = json.loads(entry.read_text())
                result, source = stored["result"], stored["folder"]
            except (ValueError, KeyError, TypeError):
                raise FitError(f"shared fit {entry} is garbled") from None
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / f"shared_{function.__name__}.txt").write_text(f"{source}\n")
            return {**result, "cpu_s": 0.0, "shared_from": source}
        result = json.loads(json.dumps(function(folder, header, netlist, vdd, minutes, **options)))
        written = entry.with_suffix(".part")
        written.write_text(json.dumps({"folder": str(Path(folder).resolve()), "result": result}))
        written.replace(entry)
        return result


def includes(header, netlist):
    """The corner's header and netlist first, so their cells win over the kit's."""
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"'])


def read_waves(path):
    try:
        return wave.read(path)
    except wave.WaveError as error:
        raise FitError(str(error)) from None


def rises(waves, name, level):
    if name not in waves or "time" not in waves:
        raise FitError(f"the waveforms lack {name}")
    try:
        return wave.crossings(waves["time"], waves[name], level, "rise")
    except wave.WaveError as error:
        raise FitError(f"{name}: {error}") from None


def code_bits(band, fine):
    """Levels of band5..band0 and fine6..fine0 as 0 or 1."""
    if not (0 <= band <= 63 and 0 <= fine <= 127):
        raise FitError(f"code out of range: band {band}, fine {fine}")
    return [(band >> k) & 1 for k in range(5, -1, -1)] + [(fine >> k) & 1 for k in range(6, -1, -1)]


# Ring with its loop loads

def ring_circuit(index, band, fine, bias_on_ps, ring_on_ps, release_ps, loads=True, buffers=True):
    """One kr_bias, kr_ldo and kr_dco with the loads that ck drives in kr_pll: both prescalers, the counters and
    the output multiplexer, with kr_pll's wire estimates. The regulator takes vdd_dco<index> down to the ring's
    vdd_ring<index>, as in kr_pll. Codes reach the ring through kit buffers, or with buffers False straight from
    sources."""
    names = [f"band{k}" for k in range(5, -1, -1)] + [f"fine{k}" for k in range(6, -1, -1)]
    lines = [f"* ring {index}: band {band}, fine {fine}"]
    for name, bit in zip(names, code_bits(band, fine)):
        if buffers:
            lines.append(f"Xb{index}_{name} {name}_{index} {'hi' if bit else '0'} vdd_ring{index} 0 sg13g2_buf_1")
        else:
            lines.append(f"V{index}_{name} {name}_{index} 0 {'{vdd}' if bit else '0'}")
    # the hi, lo and reset buffers serve the loads alone
    counters = [
        f"Vrst{index} rst_src{index} 0 PWL(0 {{vdd}} {release_ps}p {{vdd}} {release_ps + 40}p 0)",
        f"Xb{index}_hi hib{index} hi vdd 0 sg13g2_buf_1",
        f"Xb{index}_lo lob{index} 0 vdd 0 sg13g2_buf_1",
    ] if loads else []
    lines += [
        f"Vbias_en{index} bias_en_src{index} 0 PWL(0 0 {bias_on_ps}p 0 {bias_on_ps + 40}p {{vdd}})" if bias_on_ps
        else f"Vbias_en{index} bias_en_src{index} 0 {{vdd}}",
        f"Vdco_en{index} dco_en_src{index} 0 PWL(0 0 {ring_on_ps}p 0 {ring_on_ps + 40}p {{vdd}})",
        *counters,
        f"Xb{index}_bias_en bias_en_{index} bias_en_src{index} vdd 0 sg13g2_buf_1",
        f"Xb{index}_dco_en dco_en_{index} dco_en_src{index} vdd 0 sg13g2_buf_1",
        *([f"Xb{index}_rst rst_{index} rst_src{index} vdd 0 sg13g2_buf_1"] if loads else []),
        f"Xbias{index} bias_en_{index} vbn{index} vbp{index} vdd_ring{index} vdd_dco{index} 0 kr_bias",
        f"Xldo{index} bias_en_{index} vbn{index} vdd_ring{index} vdd_dco{index} vdd_dco{index} 0 kr_ldo",
        f"Xdco{index} dco_en_{index} {' '.join(f'{name}_{index}' for name in names)} vbn{index} vbp{index} ck{index} "
        f"vdd_dco{index} vdd_ring{index} 0 kr_dco",
        f"Vdco{index} vdd_dco{index} 0 {{vdd}}",
        f"Cw_ck{index} ck{index} 0 10f",
        f"Cw_vbn{index} vbn{index} 0 3f",
        f"Cw_vbp{index} vbp{index} 0 3f",
    ]
    if not loads:
        return lines + [f"Xld_ck{index} nc_ck{index} ck{index} vdd 0 sg13g2_inv_1", ""]
    lines += [
        f"Xnor{index} ck{index} sel4_{index} en_nor{index} pn{index} vdd 0 kr_presc_nor",
        f"Xstatic{index} ck{index} sel5_{index} en_static{index} ps{index} vdd 0 kr_presc_static",
        f"Xcnt{index} ck{index} pn{index} ps{index} lob{index} lob{index} hib{index} lob{index} lob{index} lob{index} lob{index} lob{index} rst_{index} div{index} sel4_{index} sel5_{index} "
        f"en_nor{index} en_static{index} nor_ok{index} vdd 0 kr_counters",
        f"Xmux{index} lob{index} ck{index} lob{index} hib{index} mux_out{index} ack{index} vdd 0 kr_outmux",
        f"Xld_div{index} nc_div{index} div{index} vdd 0 sg13g2_inv_1",
        f"Xld_mux{index} nc_mux{index} mux_out{index} vdd 0 sg13g2_inv_1",
        f"Cw_pn{index} pn{index} 0 3f",
        f"Cw_ps{index} ps{index} 0 3f",
        f"Cw_div{index} div{index} 0 5f",
        f"Cw_mux{index} mux_out{index} 0 3f",
        "",
    ]
    return lines


def ring_deck(title, header, netlist, cases, stop_s, output, step=MAX_STEP, extra=(), loads=True, buffers=True):
    """cases: (band, fine, bias_on_ps, ring_on_ps, release_ps) for each ring; writes v(ck<i>) and the nodes in extra."""
    lines = [title, includes(header, netlist), "", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", ""]
    for index, case in enumerate(cases):
        lines += ring_circuit(index, *case, loads=loads, buffers=buffers)
    saves = [f"v(ck{index})" for index in range(len(cases))] + list(extra)
    # The 1 TOhm shunt of the block benches: without it the operating point with the extracted NOR
    # counter found a singular matrix in kr_counters and failed (fit-operating-point.md).
    lines += [".control", "set num_threads=1", "option klu rshunt=1e12", f"save {' '.join(saves)}",
              f"tran 5p {stop_s:.4g} 0 {step * 1e12:.0f}p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_periods(rise_times, start, stop):
    """Mean period of the rising edges within [start, stop], from a straight-line fit of edge time on edge count."""
    edges = np.asarray(rise_times, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8:
        raise FitError(f"{len(edges)} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, at least 8 needed")
    slope, _ = np.polyfit(np.arange(len(edges)), edges, 1)
    if not slope > 0:
        raise FitError("the ring's edges do not advance")
    return float(slope)


def frequency_track(rise_times, window):
    """(centre time, frequency) of consecutive windows of whole ring periods, each about window long."""
    edges = np.asarray(rise_times, float)
    if len(edges) < 3:
        raise FitError("fewer than three ring edges")
    period = float(np.median(np.diff(edges)))
    count = max(2, int(round(window / period)))
    centres, frequencies = [], []
    for first in range(0, len(edges) - count, count):
        span = edges[first + count] - edges[first]
        centres.append((edges[first + count] + edges[first]) / 2)
        frequencies.append(count / span)
    return np.array(centres), np.array(frequencies)


# TDC line

# ref through the loop's reference buffers, with the output multiplexer's ref gates and the wire of kr_pll
TDC_REF = ["Xrb1 ref_mid ref_src vdd 0 sg13g2_buf_2", "Xrb2 ref ref_mid vdd 0 sg13g2_buf_4", "Cw_ref ref 0 5f",
           "XMRFN_P rfn ref vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1",
           "XMRFN_N rfn ref 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
           "XMRFP_P nc_rfp rfn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1",
           "XMRFP_N nc_rfp rfn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
           "XMGR_PA grn ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1",
           "XMGR_NA grn ref gr_x 0 sg13_lv_nmos w=0.8u l=0.13u ng=1",
           "XMGR_NB gr_x vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1",
           "Cw_rfn rfn 0 1f", "Cw_grn grn 0 1f"]

# div from a copy of the counters' retiming output: the divider bench's ck buffer, the flip-flop's
# pull-down stack and its loads on t1b, and the 2u/1u output stage
TDC_DIV = ["Xck ck_div div_src vdd 0 sg13g2_inv_4", "Cw_ck ck_div 0 10f",
           "XMP4 t1b ck_div vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
           "XMN4 t1b ck_div n2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
           "XMN5 n2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
           "XMP5 nc_t1 t1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
           "XMN6 nc_t1 t1b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
           "Xtick nc_tick t1b vdd 0 sg13g2_buf_2", "Cw_t1b t1b 0 0.5f",
           "XMPD div t1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
           "XMND div t1b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "Cw_div div 0 5f"]

# div high for two periods of a 1 GHz ck, and the source edges of the divider bench's ck
DIV_HIGH_S = 2e-9
CK_RISE_S, CK_FALL_S = 375e-12, 500e-12
# Delay of the div copy's path beyond the ref path at typical, taken off the source times so that
# a delay of zero lands near the middle of the sweep. The fit reads the delays at the pins.
DIV_PATH_S = 245e-12
TDC_START_S = 2e-9
# A short period keeps the run short. q is read after div has fallen, while the keepers hold it.
TDC_PERIOD_S = 5e-9
TDC_READ_S = 3e-9
# The loop's own drive: its reference period, q read on the falling edge of ref where kr_ctrl takes the
# count, and delays 8.0 ps apart, under half a step at every corner. It costs about five times the short run.
TDC_LOOP_PERIOD_S = 16e-9
TDC_LOOP_DELAYS = 67


def tdc_sweep(reach_low, reach_high, count):
    """Delays of div after ref, one a cycle: up from -reach_low to +reach_high in count cycles and back down
    over the same points, as the loop's phase comes down from late. Both directions read the same codes, so
    the line's DNL drops out of the difference between them."""
    up = np.linspace(-reach_low, reach_high, count)
    return np.concatenate([up, up[-2::-1]])


def tdc_deck(title, header, netlist, period_s, delays, output):
    """kr_tdc driven as in the loop, div set delays[k] after ref in cycle k."""
    delays = np.asarray(delays, float)
    if len(delays) < 2 or np.any(np.abs(delays) > period_s / 4):
        raise FitError("the TDC sweep needs at least two delays within a quarter period")
    q = [f"q{k}" for k in range(TAPS - 1, -1, -1)]
    points = ["0 {vdd}"]
    for cycle, delay in enumerate(delays):
        start = TDC_START_S + cycle * period_s + delay - DIV_PATH_S
        points += [f"{start:.6g} {{vdd}}", f"{start + CK_RISE_S:.6g} 0", f"{start + DIV_HIGH_S:.6g} 0",
                   f"{start + DIV_HIGH_S + CK_FALL_S:.6g} {{vdd}}"]
    lines = [title, includes(header, netlist), "",
             "Vdd vdd 0 {vdd}", "Vtdc vdd_tdc 0 {vdd}",
             f"Vref ref_src 0 PULSE(0 {{vdd}} {TDC_START_S:.6g} 50p 50p {period_s / 2 - 50e-12:.6g} {period_s:.6g})",
             f"Vdiv div_src 0 PWL({' '.join(points)})",
             *TDC_REF, *TDC_DIV,
             f"Xtdc ref div {' '.join(q)} vdd_tdc 0 kr_tdc"]
    lines += [f"Xld_{name} nc_{name} {name} vdd 0 sg13g2_inv_1" for name in q]
    lines += [f"Cw_{name} {name} 0 3f" for name in q]
    saves = ["v(ref)", "v(div)", *(f"v({name})" for name in q)]
    stop = TDC_START_S + len(delays) * period_s
    lines += ["", ".control", "set num_threads=1", "option klu rshunt=1e12", f"save {' '.join(saves)}",
              f"tran 5p {stop:.6g} 0 {MAX_STEP * 1e12:.0f}p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def tdc_codes(waves, level, read_s=1.5e-9):
    """(div minus ref, ones in q) for every div edge with a reference edge within a quarter period, in time
    order, q read read_s after the div edge, or with read_s None on the falling edge of ref that follows."""
    ref_edges, div_edges = rises(waves, "v(ref)", level), rises(waves, "v(div)", level)
    if len(ref_edges) < 2 or len(div_edges) < 2:
        raise FitError("the TDC run has fewer than two reference or divider edges")
    period = float(np.median(np.diff(ref_edges)))
    missing = [k for k in range(TAPS) if f"v(q{k})" not in waves]
    if missing:
        raise FitError(f"the TDC run lacks q{missing[0]}")
    t = waves["time"]
    ref_falls = wave.crossings(t, waves["v(ref)"], level, "fall") if read_s is None else None
    delays, codes = [], []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        if read_s is None:
            later = ref_falls[(ref_falls > max(nearest, edge)) & (ref_falls < nearest + period)]
            read = later[0] if len(later) else np.inf
        else:
            read = edge + read_s
        if abs(edge - nearest) > period / 4 or read > t[-1]:
            continue
        ones = sum(int(np.interp(read, t, waves[f"v(q{k})"]) > level) for k in range(TAPS))
        delays.append(edge - nearest)
        codes.append(ones)
    if len(codes) < 8:
        raise FitError(f"only {len(codes)} TDC readings")
    return np.array(delays), np.array(codes)


def tdc_line(delays, codes):
    """Step and offset from the readings that are off both rails.

    The step is the inverse slope of a straight line through code against delay, and the offset the delay at
    which that line reads the middle code (16 of 32), so the centre of the delays that give an error of 0.
    The offset is positive when div must come late to read zero."""
    delays, codes = np.asarray(delays, float), np.asarray(codes, float)
    inside = (codes > 0) & (codes < TAPS)
    if np.sum(inside) < 6:
        raise FitError(f"only {int(np.sum(inside))} TDC readings lie off the rails")
    slope, intercept = np.polyfit(delays[inside], codes[inside], 1)
    if not slope > 0:
        raise FitError("the TDC code does not rise with the divider's delay")
    step = 1.0 / slope
    offset = (TAPS / 2 - intercept) / slope
    rms = float(np.sqrt(np.mean((codes[inside] - (slope * delays[inside] + intercept)) ** 2)))
    if rms > 1.5:
        raise FitError(f"the TDC code departs from a straight line by {rms:.2f} codes rms")
    return float(step), float(offset)


def sweep_directions(delays):
    """+1 for a reading reached from an earlier delay, -1 from a later one; the first takes the second's."""
    delays = np.asarray(delays, float)
    if len(delays) < 2:
        raise FitError("a sweep needs two readings")
    moves = np.sign(np.diff(delays))
    if np.any(moves == 0):
        raise FitError("two readings in a row have the same delay")
    return np.concatenate([moves[:1], moves]).astype(int)


def tdc_hysteresis(delays, codes):
    """Step, the offsets going up and going down, and the boundary width in steps, from one sweep up and down.

    Both directions share one slope, and each has its own intercept. Coming down, every boundary sits lower
    when the TDC remembers its last code, so offset_up - offset_down is the width of a boundary."""
    delays, codes = np.asarray(delays, float), np.asarray(codes, float)
    if delays.shape != codes.shape:
        raise FitError("the TDC readings have unequal delays and codes")
    direction = sweep_directions(delays)
    inside = (codes > 0) & (codes < TAPS)
    for sign, name in ((1, "up"), (-1, "down")):
        count = int(np.sum(inside & (direction == sign)))
        if count < 6:
            raise FitError(f"only {count} TDC readings going {name} lie off the rails")
    up = (direction[inside] > 0).astype(float)
    design = np.column_stack([delays[inside], up, 1.0 - up])
    (slope, intercept_up, intercept_down), *_ = np.linalg.lstsq(design, codes[inside], rcond=None)
    if not slope > 0:
        raise FitError("the TDC code does not rise with the divider's delay")
    residual = codes[inside] - design @ np.array([slope, intercept_up, intercept_down])
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > 1.5:
        raise FitError(f"the TDC code departs from two straight lines by {rms:.2f} codes rms")
    step = 1.0 / slope
    offset_up = (TAPS / 2 - intercept_up) / slope
    offset_down = (TAPS / 2 - intercept_down) / slope

    # the width in steps is intercept_down - intercept_up, so its resolution is their difference's standard error
    variance = np.sum(residual ** 2) / (len(residual) - 3) * np.linalg.inv(design.T @ design)
    resolution = np.sqrt(variance[1, 1] + variance[2, 2] - 2 * variance[1, 2])
    return {"step_s": float(step), "offset_s": float((offset_up + offset_down) / 2), "offset_up_s": float(offset_up),
            "offset_down_s": float(offset_down), "width_steps": float((offset_up - offset_down) / step),
            "width_resolution_steps": float(resolution)}


def tdc(folder, header, netlist, vdd, minutes, count=21, reach=(0.26e-9, 0.27e-9), period_s=TDC_PERIOD_S,
        read_s=TDC_READ_S):
    """TDC step, offsets and boundary width at this corner, from one run of kr_tdc with div swept from
    -reach[0] to +reach[1] after ref in count cycles of period_s and back in count - 1; a single reach serves
    both ends. q is read read_s after div, or with read_s None on the falling edge of ref."""
    reach = (reach, reach) if np.isscalar(reach) else tuple(reach)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "fit_tdc.cir"
    deck.write_text(tdc_deck("TDC fit: div swept up and down across ref, one delay a cycle", header, netlist,
                             period_s, tdc_sweep(reach[0], reach[1], count), "fit_tdc.txt"))
    cpu = run_ngspice(deck, minutes)
    delays, codes = tdc_codes(read_waves(folder / "fit_tdc.txt"), vdd / 2, read_s)
    return {**tdc_hysteresis(delays, codes), "taps": TAPS, "cpu_s": float(cpu)}


def tdc_loop(folder, header, netlist, vdd, minutes):
    """The TDC fit with div driven as the loop drives it, for the width the loop sees."""
    return tdc(folder, header, netlist, vdd, minutes, count=TDC_LOOP_DELAYS, period_s=TDC_LOOP_PERIOD_S, read_s=None)


# Divider delays

def edge_delays(clock_edges, output_edges):
    """Each output edge minus the last clock edge before it."""
    clock_edges, output_edges = np.sort(np.asarray(clock_edges, float)), np.asarray(output_edges, float)
    places = np.searchsorted(clock_edges, output_edges) - 1
    keep = places >= 0
    return output_edges[keep] - clock_edges[places[keep]]


def divider(folder, header, netlist, vdd, minutes, band=None, fine=64):
    """ck-to-div and ck-to-ps delays of kr_counters and the static prescaler, clocked by the ring with its loads.

    Every cell comes from the corner's $SIGNOFF_NETLIST, as in the loop deck, so under signoff the ring drives the
    extracted kr_presc_nor beside the static prescaler and the counters. The counters run at N = 16 on the static
    prescaler with run_nor low, which is the loop's divider before its hand-over; the NOR counter is a load here,
    and its own ck-to-div delay is not fitted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if band is None:
        band = 18
    deck = folder / "fit_divider.cir"
    deck.write_text(ring_deck("Divider fit: ring with its loads, counters at N = 16", header, netlist,
                              [(band, fine, 0, 1000, 6000)], 50e-9, "fit_divider.txt", extra=("v(div0)", "v(ps0)")))
    cpu = run_ngspice(deck, minutes)
    waves = read_waves(folder / "fit_divider.txt")
    level = vdd / 2
    ck = rises(waves, "v(ck0)", level)
    div_edges, ps_edges = rises(waves, "v(div0)", level), rises(waves, "v(ps0)", level)
    div_edges, ps_edges = div_edges[div_edges > 10e-9], ps_edges[ps_edges > 10e-9]
    if len(div_edges) < 2 or len(ps_edges) < 4:
        raise FitError(f"the divider gave {len(div_edges)} div and {len(ps_edges)} ps edges after 10 ns")
    periods = np.diff(div_edges) / float(np.median(np.diff(ck)))
    if np.any(np.abs(periods - 16) > 0.25):
        raise FitError(f"the divider's periods are {np.round(periods, 2)} ck periods, not 16")
    to_div, to_ps = edge_delays(ck, div_edges), edge_delays(ck, ps_edges)
    return {"ck_to_div_s": float(np.median(to_div)), "ck_to_ps_s": float(np.median(to_ps)), "cpu_s": float(cpu)}


# DCO

TABLE_BANDS = (0, 21, 42, 63)
# long enough for eight edges after the first four at the slowest code at slow; the ring on the regulator
# gave 10 edges in 20 ns at band 21 and in 40 ns at band 63 there
TABLE_STOP = {0: 20e-9, 21: 30e-9, 42: 40e-9, 63: 50e-9}
# The ring's frequency converges with the time step: at typical, band 18, fine 64 it ran at 998.1, 1001.7
# and 1002.7 MHz with a largest step of 40, 20 and 10 ps. The band table is taken at 40 ps to save time, and
# scaled onto the runs near 1 GHz at a 10 ps step.
NEAR_STEP = 10e-12
NEAR_FINES = (32, 96)
# The ring's start draws its regulator down, and the regulator takes tens of ns to come back: read over 12 to 30 ns,
# the near runs of the DCO fit sat 475 ppm under the settled ring at typical and 980 ppm under at slow, where the
# ring settles only about 60 ns after its start. They run to 80 ns and are read from 50 ns, within 15 ppm of the
# settled ring at every corner in runs to 120 ns (doc/notes/fit-near-runs-regulator.md).
NEAR_STOP = 80e-9
NEAR_FROM = 50e-9
# The ck loads sit behind the tap buffer. Without them the near runs read within 5 ppm of the loaded ones
# at typical and ran ten times faster, so the DCO runs have the ring and bias alone.
# The drift and bias runs drive the codes from sources, not kit buffers, which cut their CPU by a quarter and
# moved the drift from -757 to -825 ppm at typical (a sixth of a fine step). At 80 ps the windows scattered
# by 1000 ppm at fast and 1200 ppm at typical, and the run was no faster, so the step stays at 40 ps.
# The bias run lasts past the sequencer's bias wait (96 reference cycles, 1.536 us) so that it reads the settling
# there and not an extrapolation. kr_bias's bypass pulse ends 0.95 to 1.25 us after enable, and a fit that has
# to extrapolate takes only the windows after it.
# After the bypass the 30 kHz filter's residue decays with about 5 us, so the ring's tail can sit a few hundred
# ppm off the drift run's ring and barely move within the run (-240 ppm from 1.0 to 2.0 us at typical). Such a
# tail gives no settling time; the offset at the wait's end is read either way.
DRIFT_STOP = 1.0e-6
BIAS_WAIT = 96 / 62.5e6
BIAS_STOP = 2.0e-6
BIAS_SKIP = 1.3e-6
DRIFT_STEP = 40e-12
DRIFT_WINDOW = 60e-9


def late_edges(rise_times, start):
    """The edges after start."""
    edges = np.asarray(rise_times, float)
    return edges[edges > start]


def settled_frequency(rise_times, skip=4, least=8):
    """Frequency of the edges after the first skip, which the ring needs to reach its running state."""
    edges = np.asarray(rise_times, float)[skip:]
    if len(edges) < least:
        raise FitError(f"{len(edges)} ring edges after the first {skip}, at least {least} needed")
    return 1.0 / ring_periods(edges, edges[0], edges[-1])


def interpolate_code(bands, f_fine0, f_fine127, band, fine):
    """Frequency at (band, fine), with the period linear in band between table rows and in fine within a band."""
    bands = np.asarray(bands, float)
    period0 = np.interp(band, bands, 1 / np.asarray(f_fine0, float))
    period127 = np.interp(band, bands, 1 / np.asarray(f_fine127, float))
    return 1.0 / (period0 + (period127 - period0) * fine / 127)


def choose_band(bands, f_fine0, f_fine127, target=TARGET_HZ):
    """Band whose mid-scale fine code lies nearest target, among the bands that hold it."""
    mids = {band: interpolate_code(bands, f_fine0, f_fine127, band, 64) for band in range(64)}
    holding = [band for band in range(64) if interpolate_code(bands, f_fine0, f_fine127, band, 127) <= target
               <= interpolate_code(bands, f_fine0, f_fine127, band, 0)]
    if not holding:
        raise FitError(f"no band holds {target / 1e6:.0f} MHz")
    return min(holding, key=lambda band: abs(mids[band] - target))


def drift_fit(centres, frequencies, skip_s=60e-9):
    """Exponential approach f_inf - a exp(-t / tau) fitted to the track after skip_s; (f_inf, a, tau)."""
    centres, frequencies = np.asarray(centres, float), np.asarray(frequencies, float)
    keep = centres >= skip_s
    t, f = centres[keep], frequencies[keep]
    if len(t) < 5:
        raise FitError(f"only {len(t)} frequency windows after {skip_s * 1e9:.0f} ns")
    def residual(tau):
        basis = np.column_stack([np.ones_like(t), -np.exp(-t / tau)])
        solution, *_ = np.linalg.lstsq(basis, f, rcond=None)
        return float(np.sum((basis @ solution - f) ** 2)), solution[0], solution[1], tau

    grid = np.geomspace(20e-9, 20e-6, 200)
    best = min((residual(tau) for tau in grid), key=lambda item: item[0])
    ratio = grid[1] / grid[0]
    fine_grid = np.geomspace(best[3] / ratio, best[3] * ratio, 201)
    best = min((residual(tau) for tau in fine_grid), key=lambda item: item[0])
    _, f_inf, amplitude, tau = best
    return float(f_inf), float(amplitude), float(tau)


def drift_rate_ppm_per_us(f_inf, amplitude, tau, start_s=1e-6, stop_s=2e-6):
    """Mean rate of the fitted approach over [start_s, stop_s] after enable, in ppm of f_inf a microsecond."""
    rise = amplitude * (np.exp(-start_s / tau) - np.exp(-stop_s / tau))
    return float(1e6 * rise / f_inf / ((stop_s - start_s) * 1e6))


def settle_time(centres, ratio, tolerance):
    """Time after which every window's frequency lies within tolerance (a share) of the settled bias's."""
    centres, ratio = np.asarray(centres, float), np.asarray(ratio, float)
    if len(centres) < 4:
        raise FitError("fewer than four frequency windows from the bias enable")
    # The drift runs' step leaves a numerical scatter from window to window, so the tolerance is
    # never below four times its robust spread, taken from the steps between windows of the second half.
    steps = np.diff(ratio[len(ratio) // 2:])
    spread = 1.4826 * float(np.median(np.abs(steps - np.median(steps)))) / np.sqrt(2) if len(steps) else 0.0
    tolerance = max(tolerance, 4 * spread)
    outside = np.nonzero(np.abs(ratio - 1) > tolerance)[0]
    if len(outside) == 0:
        return float(centres[0])
    if outside[-1] >= len(centres) - 2:
        raise FitError(f"the ring has not come within {tolerance * 1e6:.0f} ppm of its settled-bias frequency "
                       f"by {centres[-1] * 1e6:.2f} us after the bias enable")
    return float(centres[outside[-1] + 1])


def bias_settling(centres, ratio, tolerance, skip_s=0.4e-6):
    """Time from the bias enable until the ring's frequency stays within tolerance (a share) of its
    settled-bias value, the bias's time constant, and the share reached 1 us after enable.

    Where the run ends before that, the time comes from an exponential approach to 1 fitted to the last
    windows after skip_s, extrapolated, and so does the share at 1 us when the run ends before 1 us. A run that
    settles before its end gives its last window's share there."""
    centres, ratio = np.asarray(centres, float), np.asarray(ratio, float)
    share_at_1us = float(np.interp(1e-6, centres, ratio))
    try:
        return settle_time(centres, ratio, tolerance), float("nan"), share_at_1us
    except FitError:
        pass
    keep = (centres >= skip_s) & (ratio < 1)
    if np.sum(keep) < 4:
        raise FitError("too few windows to extrapolate the bias settling")
    slope, intercept = np.polyfit(centres[keep], np.log(1 - ratio[keep]), 1)
    if not slope < 0:
        raise FitError("the ring's frequency does not approach its settled-bias value")
    tau = -1 / slope
    if centres[-1] < 1e-6:
        share_at_1us = float(1 - np.exp(intercept + slope * 1e-6))
    return float(max(centres[-1], tau * (intercept - np.log(tolerance)))), float(tau), share_at_1us


def band_table(folder, header, netlist, vdd, minutes):
    """Ring frequency at fine 0 and 127 at each of TABLE_BANDS with the bias at its operating point; (f_fine0,
    f_fine127, cpu)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = vdd / 2
    # One ring a deck: four rings in one deck ran five times slower, each ring's edges setting the step of all.
    decks = {}
    for band in TABLE_BANDS:
        for fine in (0, 127):
            deck = folder / f"fit_dco_table_b{band}_f{fine}.cir"
            deck.write_text(ring_deck(f"DCO fit: band table, band {band}, fine {fine}", header, netlist,
                                      [(band, fine, 0, 1000, 1000000)], TABLE_STOP[band], deck.with_suffix(".txt").name,
                                      loads=False))
            decks[(band, fine)] = deck
    cpu = run_all(decks.values(), minutes)

    frequency = {key: settled_frequency(rises(read_waves(deck.with_suffix(".txt")), "v(ck0)", level))
                 for key, deck in decks.items()}
    f_fine0 = [frequency[(band, 0)] for band in TABLE_BANDS]
    f_fine127 = [frequency[(band, 127)] for band in TABLE_BANDS]
    check_table(TABLE_BANDS, f_fine0, f_fine127)
    return f_fine0, f_fine127, cpu


def code_for(bands, f_fine0, f_fine127, band, target=TARGET_HZ):
    """Fine code nearest target in band, with the period linear in fine."""
    period0 = 1 / interpolate_code(bands, f_fine0, f_fine127, band, 0)
    period127 = 1 / interpolate_code(bands, f_fine0, f_fine127, band, 127)
    return int(np.clip(round(127 * (1 / target - period0) / (period127 - period0)), 0, 127))


def dco(folder, header, netlist, vdd, minutes, bias=True):
    """The ring with its loop loads at this corner: band table, fine step and codes for 1 GHz, drift from enable,
    and with bias the ring's approach to its frequency from the bias enable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = vdd / 2
    f_fine0, f_fine127, cpu = band_table(folder, header, netlist, vdd, minutes)
    left = lambda: minutes - cpu / 60

    # fine step near 1 GHz at the small step, one deck a code, and the drift from enable
    band = choose_band(TABLE_BANDS, f_fine0, f_fine127)
    decks = []
    for name, bias_on, stop in (("drift", 0, DRIFT_STOP), ("bias", 1000, BIAS_STOP))[:2 if bias else 1]:
        deck = folder / f"fit_dco_{name}.cir"
        deck.write_text(ring_deck(f"DCO fit: frequency against time from enable, band {band}, fine 64, "
                                  f"bias {'on from the start' if not bias_on else 'enabled with the ring'}", header, netlist,
                                  [(band, 64, bias_on, 1000, 1000)], stop, deck.with_suffix(".txt").name,
                                  step=DRIFT_STEP, loads=False, buffers=False))
        decks.append(deck)
    for fine in NEAR_FINES:
        deck = folder / f"fit_dco_near{fine}.cir"
        deck.write_text(ring_deck(f"DCO fit: band {band}, fine {fine}", header, netlist, [(band, fine, 0, 1000, 1000)],
                                  NEAR_STOP, deck.with_suffix(".txt").name, step=NEAR_STEP, loads=False))
        decks.append(deck)
    cpu += run_all(decks, left())
    near = [settled_frequency(late_edges(rises(read_waves(folder / f"fit_dco_near{fine}.txt"), "v(ck0)", level),
                                         NEAR_FROM), skip=0)
            for fine in NEAR_FINES]
    result = near_fit(TABLE_BANDS, f_fine0, f_fine127, band, NEAR_FINES, near)

    # drift of the ring from its enable with the bias settled, and the bias settling from its own enable
    centres, frequencies = frequency_track(rises(read_waves(folder / "fit_dco_drift.txt"), "v(ck0)", level),
                                           DRIFT_WINDOW)
    centres = centres - 1e-9
    f_inf, amplitude, tau = drift_fit(centres, frequencies)
    result.update({"drift_ppm_per_us": drift_rate_ppm_per_us(f_inf, amplitude, tau)})
    if bias:
        bias_centres, bias_frequencies = frequency_track(rises(read_waves(folder / "fit_dco_bias.txt"), "v(ck0)", level),
                                                         DRIFT_WINDOW)
        bias_centres = bias_centres - 1e-9
        ratio = bias_frequencies / (f_inf - amplitude * np.exp(-bias_centres / tau))
        result.update({"bias_offset_at_wait_ppm": 1e6 * (float(np.interp(BIAS_WAIT, bias_centres, ratio)) - 1),
                       "bias_track": [[float(c), float(r)] for c, r in zip(bias_centres, ratio)]})
        try:
            bias_settle, bias_tau, bias_share = bias_settling(bias_centres, ratio,
                                                              result["fine_step_hz"] / TARGET_HZ / 2, BIAS_SKIP)
            result.update({"bias_settle_us": 1e6 * bias_settle, "bias_tau_us": 1e6 * bias_tau,
                           "bias_share_at_1us": bias_share})
        except FitError as error:
            result.update({"bias_settle_us": None, "bias_settle_unread": str(error)})
    result.update({
        "drift_ppm": float(1e6 * amplitude / f_inf),
        "drift_tau_us": float(tau * 1e6),
        "drift_track": [[float(c), float(f / f_inf)] for c, f in zip(centres, frequencies)],
        "cpu_s": float(cpu),
    })
    return result


def check_table(bands, f_fine0, f_fine127):
    f_fine0, f_fine127 = np.asarray(f_fine0, float), np.asarray(f_fine127, float)
    if len(f_fine0) != len(bands) or len(f_fine127) != len(bands):
        raise FitError("the band table has missing rows")
    if not np.all(f_fine0 > f_fine127):
        raise FitError("raising fine does not lower the ring's frequency")
    if not np.all(np.diff(f_fine0) < 0):
        raise FitError("raising band does not lower the ring's frequency")


def near_fit(bands, f_fine0, f_fine127, band, fines, near, target=TARGET_HZ):
    """Scale the table onto the small-step runs near target and find the codes for target."""
    (fine_low, fine_high), (f_low, f_high) = fines, near
    if not f_low > f_high:
        raise FitError("raising fine does not lower the ring's frequency near 1 GHz")
    step = (f_low - f_high) / (fine_high - fine_low)
    f_mid = f_low - step * (64 - fine_low)
    scale = f_mid / interpolate_code(bands, f_fine0, f_fine127, band, 64)
    fine = int(round(fine_low + (f_low - target) / step))
    if not 0 <= fine <= 127:
        raise FitError(f"band {band} needs fine {fine} for {target / 1e6:.0f} MHz")
    return {"bands": [int(b) for b in bands],
            "f_fine0_hz": [float(f * scale) for f in f_fine0],
            "f_fine127_hz": [float(f * scale) for f in f_fine127],
            "fine_step_hz": float(step), "band_for_1ghz": int(band), "fine_for_1ghz": fine,
            "near_fines": [int(f) for f in fines], "near_hz": [float(f) for f in near],
            "table_scale": float(scale), "step_s": NEAR_STEP}


# Supply pushing

# The stepped ring reads its frequency in a window before the step and one after it. The held ring runs at
# the stepped supply from the start, so vbp sits at the bias's own level, as it will once its filter has
# relaxed after a step. The rings run without the loop's loads, which sit behind the tap buffer on their own
# supplies: at typical, band 18, fine 91, the loaded deck read 17.023 MHz per 10 mV and the bare one
# 17.018, at a tenth of the CPU time.
# The first window starts at 40 ns because the regulator takes about 25 ns to recover from the ring's start
# at 1 ns; at fast the rings drifted by 3 MHz between 10 and 24 ns, ten times the regulated step.
PUSH_STEP_V = 0.01
PUSH_AT = 60e-9
PUSH_EDGE = 100e-12
PUSH_STOP = 96e-9
PUSH_BEFORE = (40e-9, 60e-9)
PUSH_AFTER = (62e-9, 96e-9)
# Share of the step's frequency change by which the second half of the window after it may still rise over
# the first before the response counts as lagging; the halves' own scatter at 10 ps is far below it.
PUSH_LAG_SHARE = 0.05


def pushing_deck(title, header, netlist, band, fine, vdd_step, output, step=NEAR_STEP, loads=False):
    """Ring 0 with its vdd_dco stepped by vdd_step at PUSH_AT and ring 1 at vdd + vdd_step throughout, each
    through its own kr_ldo, with its own kr_bias core and the regulator's reference divider on the corner's
    supply and its vbp branch on the regulated ring supply, as in kr_pll."""
    lines = [title, includes(header, netlist), "", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", ""]
    for index in range(2):
        circuit = ring_circuit(index, band, fine, 0, 1000, 1000, loads=loads)
        bias = f"Xbias{index} bias_en_{index} vbn{index} vbp{index} vdd_ring{index} vdd_dco{index} 0 kr_bias"
        ldo = f"Xldo{index} bias_en_{index} vbn{index} vdd_ring{index} vdd_dco{index} vdd_dco{index} 0 kr_ldo"
        ring = f"Vdco{index} vdd_dco{index} 0 {{vdd}}"
        if circuit.count(bias) != 1 or circuit.count(ldo) != 1 or circuit.count(ring) != 1:
            raise FitError("the ring circuit no longer has its bias, regulator and supply lines as the pushing deck expects")
        if index == 0:
            supply = (f"Vdco0 vdd_dco0 0 PWL(0 {{vdd}} {PUSH_AT * 1e12:.0f}p {{vdd}} "
                      f"{(PUSH_AT + PUSH_EDGE) * 1e12:.0f}p {{vdd+{vdd_step:.6g}}})")
        else:
            supply = f"Vdco1 vdd_dco1 0 {{vdd+{vdd_step:.6g}}}"
        moved = {bias: f"Xbias{index} bias_en_{index} vbn{index} vbp{index} vdd_ring{index} vdd 0 kr_bias",
                 ldo: f"Xldo{index} bias_en_{index} vbn{index} vdd_ring{index} vdd vdd_dco{index} 0 kr_ldo",
                 ring: supply}
        circuit = [moved.get(line, line) for line in circuit]
        lines += circuit
    saves = ["v(ck0)", "v(ck1)", "v(vbp0)", "v(vbp1)", "v(vdd_ring0)", "v(vdd_ring1)"]
    lines += [".control", "set num_threads=1", "option klu rshunt=1e12", f"save {' '.join(saves)}",
              f"tran 5p {PUSH_STOP:.4g} 0 {step * 1e12:.0f}p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def pushing_reading(stepped, held, vdd_step, before=PUSH_BEFORE, after=PUSH_AFTER):
    """Pushing in Hz/V from the rising edges of the stepped and the held ring.

    held_hz_per_v is the held ring against the stepped ring before its step, so the settled pushing, and
    step_hz_per_v the stepped ring's own change across the step. pushing_hz_per_v, which the model takes, is
    the larger of the two, because through the regulator the step overshoots and settles back. lag_share
    compares the change in the second half of the window after the step with that in the first.

    Both rings are still drifting from their start by as much as a regulated step moves them (about 100 ppm over
    the windows at fast), so every change of the stepped ring is taken against the held ring's own change over
    the same windows."""
    if not (np.isfinite(vdd_step) and vdd_step != 0):
        raise FitError(f"supply step {vdd_step!r} V")
    f_before = 1 / ring_periods(stepped, *before)
    f_after = 1 / ring_periods(stepped, *after)
    f_held = 1 / ring_periods(held, *before)
    g_after = 1 / ring_periods(held, *after)
    middle = (after[0] + after[1]) / 2
    f_early = 1 / ring_periods(stepped, after[0], middle) - 1 / ring_periods(held, after[0], middle)
    f_late = 1 / ring_periods(stepped, middle, after[1]) - 1 / ring_periods(held, middle, after[1])
    move = (f_after - f_before) - (g_after - f_held)
    if abs(move) < 1e-5 * f_before:
        raise FitError(f"the stepped ring moved by {abs(move / f_before) * 1e6:.1f} ppm against the held ring "
                       f"across the step")
    held, stepped = float((f_held - f_before) / vdd_step), float(move / vdd_step)
    return {"pushing_hz_per_v": held if abs(held) >= abs(stepped) else stepped,
            "held_hz_per_v": held, "step_hz_per_v": stepped,
            "lag_share": float((f_late - f_early) / move),
            "f_hz": float(f_before), "vdd_step_v": float(vdd_step)}


def pushing(folder, header, netlist, vdd, minutes, band=None, fine=64, vdd_step=PUSH_STEP_V):
    """The ring's pushing by its own supply (vdd_dco) with the bias on the corner's supply, at the code for 1 GHz.

    The model steps by pushing_hz_per_v. tau_ns is 0 when the stepped ring reaches its frequency within
    the first half of the window after its step, or overshoots and settles back; a response still rising
    beyond that is refused, since the deck is too short to fit its time constant."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if band is None:
        band = 18
    deck = folder / "fit_pushing.cir"
    deck.write_text(pushing_deck(f"Pushing fit: band {band}, fine {fine}, ring supply stepped by "
                                 f"{vdd_step * 1e3:g} mV, bias on the corner's supply", header, netlist, band,
                                 fine, vdd_step, "fit_pushing.txt"))
    cpu = run_ngspice(deck, minutes)
    waves = read_waves(folder / "fit_pushing.txt")
    level = vdd / 2
    result = pushing_reading(rises(waves, "v(ck0)", level), rises(waves, "v(ck1)", level), vdd_step)
    t = waves["time"]
    vbp_before = float(np.mean(waves["v(vbp0)"][(t >= PUSH_BEFORE[0]) & (t < PUSH_BEFORE[1])]))
    vbp_after = float(np.mean(waves["v(vbp0)"][(t >= PUSH_AFTER[0]) & (t < PUSH_AFTER[1])]))
    vbp_held = float(np.mean(waves["v(vbp1)"][(t >= PUSH_BEFORE[0]) & (t < PUSH_BEFORE[1])]))
    if result["lag_share"] > PUSH_LAG_SHARE:
        raise FitError(f"the stepped ring's frequency still moved by {result['lag_share']:.1%} of its step "
                       f"across the window after it")
    result.update({"tau_ns": 0.0, "band": int(band), "fine": int(fine),
                   "vbp_follow_share": (vbp_after - vbp_before) / vdd_step,
                   "vbp_held_shift_v": vbp_held - vbp_before, "cpu_s": float(cpu)})
    return result

def main(argv=None):
    """python3 -m krinor.fit dco|divider|tdc|tdc_loop|pushing FOLDER: one fit through the corner's $SIGNOFF_HEADER
    and $SIGNOFF_NETLIST."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("dco", "divider", "tdc", "tdc_loop", "pushing"):
        print("usage: python3 -m krinor.fit dco|divider|tdc|tdc_loop|pushing FOLDER", file=sys.stderr)
        return 2
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())[1])
        result = globals()[argv[0]](argv[1], header, netlist, vdd, 20)
    except (FitError, KeyError, TypeError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())

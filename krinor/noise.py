"""Jitter of the locked loop, estimated from the schematic's device noise."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from krinor import runner, wave

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 31.25e6
REFERENCE_FLOOR_DBC = -150.0
BOLTZMANN = 1.380649e-23

# Charge kicks
PHASES = 16
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 3
SETTLE_CYCLES = 12
MAX_STEP = 5e-12

# Bias sensitivity
BIAS_STEP = 0.01
# A kr_ldo whose ring is parked has no load, and the operating point of such a deck can leave vdd_ring some 70 mV
# above its level (1.118 against 1.044 V at slow), which the started ring then takes 90 ns to draw down. The decks
# start each regulated ring's supply at the regulator's level, and the rings are read once it has settled.
SENSITIVITY_STOP = 50e-9
SENSITIVITY_FROM = 30e-9
SENSITIVITY_SETTLED = 1e-3

# Gate stages on the reference side (two buffers, the launch stage and a
# whole line, which is more than any tap needs) and on the divider side (the
# retiming flop's two stages, the div driver and the TDC's two clock drivers)
REF_PATH_STAGES = 19
DIV_PATH_STAGES = 5

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|no such vector|"
                   r"Too (few|many) parameters for subcircuit|singular matrix|[Ss]egmentation fault", re.M)


class NoiseError(Exception):
    """A simulation or result that cannot give a noise figure."""


# Spectra and integration

def band_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=600):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(freq, psd):
    """Trapezoid integral of a one-sided PSD over its frequency grid."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.shape != psd.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise NoiseError("a spectrum needs at least two points on a rising frequency grid")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a spectrum holds a negative or non-finite value")
    return float(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(freq)))


def rms_jitter(freq, timing_psd):
    """rms time error in seconds of a one-sided timing PSD (s^2/Hz)."""
    return math.sqrt(integrate(freq, timing_psd))


def phase_noise_dbc(timing_psd, carrier_hz):
    """L(f) in dBc/Hz of a one-sided timing PSD at the carrier, floored at -300 dBc/Hz."""
    return 10 * np.log10(np.maximum((2 * math.pi * carrier_hz) ** 2 * np.asarray(timing_psd, float) / 2, 1e-30))


def timing_psd_from_dbc(dbc, carrier_hz):
    """One-sided timing PSD (s^2/Hz) of L(f) in dBc/Hz at the carrier."""
    return 2 * 10 ** (np.asarray(dbc, float) / 10) / (2 * math.pi * carrier_hz) ** 2


def white_sample_psd(variance, rate_hz):
    """One-sided PSD of white samples of the given variance taken at rate_hz, flat to rate_hz/2."""
    return 2 * variance / rate_hz


def quantization_variance(step):
    return step ** 2 / 12


def fit_white_flicker(freq, psd):
    """(white, k) of psd = white + k/f by least squares weighted to relative error, both kept non-negative."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if len(freq) < 3 or freq.shape != psd.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a noise spectrum needs three finite, non-negative points")
    scale = np.where(psd > 0, psd, psd.max() or 1.0)
    design = np.stack([np.ones_like(freq), 1 / freq], axis=1) / scale[:, None]
    white, k = np.linalg.lstsq(design, psd / scale, rcond=None)[0]
    if white < 0:
        white, k = 0.0, float(np.sum(psd * freq / scale ** 2) / np.sum(1 / scale ** 2))
    if k < 0:
        k, white = 0.0, float(np.sum(psd / scale ** 2) / np.sum(1 / scale ** 2))
    return float(white), float(k)


# Ring: impulse sensitivity and cyclostationary device noise

def cycle_mean(phases, values):
    """Mean over one cycle of values sampled at phases (fractions of a cycle, any order), by the periodic trapezoid rule."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 3:
        raise NoiseError("a cycle mean needs at least three samples")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 1)
    y = np.append(values[order], values[order][0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def ring_coefficients(nodes):
    """White and flicker coefficients of the ring's timing noise.

    nodes: for each stage node, {"phases", "isf" (s/C, edge delay per injected charge), "white" (A^2/Hz, the node's
    short-circuit noise at each phase), "flicker" ({device: k at each phase, A^2 with S = k/f})}. The timing PSD is
    (white + flicker/f)/(2 pi f)^2. White noise enters through the cycle mean of isf^2 S. Flicker enters through the
    cycle mean of isf*sqrt(k), squared for each device on its own, so that independent devices never cancel."""
    white = flicker = 0.0
    for node in nodes:
        isf = np.asarray(node["isf"], float)
        white += cycle_mean(node["phases"], isf ** 2 * np.asarray(node["white"], float))
        for k in node["flicker"].values():
            flicker += cycle_mean(node["phases"], isf * np.sqrt(np.asarray(k, float))) ** 2
    return white, flicker


def ring_timing_psd(freq, white, flicker):
    """Free-running timing PSD (s^2/Hz) of the ring from its coefficients."""
    freq = np.asarray(freq, float)
    return (white + flicker / freq) / (2 * math.pi * freq) ** 2


def frequency_noise_timing_psd(freq, frequency_psd, carrier_hz):
    """Timing PSD (s^2/Hz) of an oscillator whose frequency carries the one-sided noise frequency_psd (Hz^2/Hz)."""
    freq = np.asarray(freq, float)
    return np.asarray(frequency_psd, float) / (carrier_hz * 2 * math.pi * freq) ** 2


# Loop

def loop_gain(freq, loop):
    """Open loop L(z) = K (alpha + rho/(1 - 1/z)) z^-d / (1 - 1/z), K in TDC steps a fine code.

    One fine code moves the divider edge by n kdco / f_out^2 a reference cycle, so K is that over the TDC step.
    The DCO integrates for a whole cycle, half of which counts as delay, so d is the loop delay plus a half."""
    z = np.exp(2j * math.pi * np.asarray(freq, float) / loop["f_ref_hz"])
    gain = loop_k(loop)
    delay = loop["delay_cycles"] + 0.5
    return gain * (loop["alpha"] + loop["rho"] / (1 - 1 / z)) * z ** -delay / (1 - 1 / z)


def loop_k(loop):
    return loop["n"] * loop["kdco_hz_per_code"] / loop["f_out_hz"] ** 2 / loop["tdc_step_s"]


def transfers(freq, loop):
    """|H|^2 of the loop's noise paths at freq.

    high: from the free-running DCO's timing to the output. low: from the reference, divider or TDC input (in
    seconds) to the output. dac: from a fine code error (codes) to the output timing (seconds)."""
    gain = loop_gain(freq, loop)
    z = np.exp(2j * math.pi * np.asarray(freq, float) / loop["f_ref_hz"])
    seconds_per_code = loop["n"] * loop["kdco_hz_per_code"] / loop["f_out_hz"] ** 2
    return {
        "high": np.abs(1 / (1 + gain)) ** 2,
        "low": np.abs(gain / (1 + gain)) ** 2,
        "dac": np.abs(seconds_per_code / z / (1 - 1 / z) / (1 + gain)) ** 2,
    }


def check_loop(loop):
    need = ("n", "f_ref_hz", "kdco_hz_per_code", "tdc_step_s", "alpha", "rho", "delay_cycles", "f_out_hz")
    missing = [key for key in need if key not in loop]
    if missing:
        raise NoiseError(f"the loop lacks {', '.join(missing)}")
    for key in need:
        if not (isinstance(loop[key], (int, float)) and math.isfinite(loop[key]) and loop[key] >= 0):
            raise NoiseError(f"loop {key} is {loop[key]!r}")
    for key in ("n", "f_ref_hz", "kdco_hz_per_code", "tdc_step_s", "alpha", "f_out_hz"):
        if loop[key] <= 0:
            raise NoiseError(f"loop {key} must be positive")


def output_spectra(freq, loop, terms):
    """Each source's timing PSD at the output (s^2/Hz), from the loop and the measured terms.

    terms: ring_white, ring_flicker (ring coefficients), bias_frequency_psd and ldo_frequency_psd (Hz^2/Hz on
    freq), edge_white
    (variance per edge, s^2) and edge_flicker (s^2 with S = k/f) for the divider path and the TDC line."""
    check_loop(loop)
    path = transfers(freq, loop)
    f_ref, f_out = loop["f_ref_hz"], loop["f_out_hz"]
    freq = np.asarray(freq, float)
    return {
        "ring": ring_timing_psd(freq, terms["ring_white"], terms["ring_flicker"]) * path["high"],
        "bias": frequency_noise_timing_psd(freq, terms["bias_frequency_psd"], f_out) * path["high"],
        "ldo": frequency_noise_timing_psd(freq, terms["ldo_frequency_psd"], f_out) * path["high"],
        "tdc": white_sample_psd(quantization_variance(loop["tdc_step_s"]), f_ref) * path["low"] * np.ones_like(freq),
        "dac": white_sample_psd(quantization_variance(1.0), f_ref) * path["dac"],
        "divider": (white_sample_psd(terms["divider_white"], f_ref) + terms["divider_flicker"] / freq) * path["low"],
        "tdc_line": (white_sample_psd(terms["tdc_line_white"], f_ref) + terms["tdc_line_flicker"] / freq) * path["low"],
        "reference": timing_psd_from_dbc(REFERENCE_FLOOR_DBC, f_ref) * path["low"] * np.ones_like(freq),
    }


def combine(freq, spectra):
    """(total ps rms, {source: ps rms}) integrated over freq."""
    shares = {name: 1e12 * rms_jitter(freq, psd) for name, psd in spectra.items()}
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


# ngspice

def run_ngspice(folder, name, text, budget_s):
    """Write name.cir in folder and run it on one thread; its CPU seconds, or NoiseError on any error line or when
    it uses more than budget_s of CPU time."""
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    log = folder / f"{name}.log"
    if budget_s <= 0:
        raise NoiseError(f"no CPU time left for {name}")
    try:
        code, cpu = runner.run(["ngspice", "-b", deck.name], folder, log, budget_s)
    except runner.OverBudget as error:
        raise NoiseError(f"{deck} {error}; see {log}") from None
    except FileNotFoundError:
        raise NoiseError("ngspice is not installed") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if code != 0 or errors:
        raise NoiseError(f"ngspice failed on {deck} (exit {code}): {'; '.join(errors[:3]) or 'no message'}")
    return cpu


def read_table(path):
    try:
        return wave.read(path)
    except wave.WaveError as error:
        raise NoiseError(str(error)) from None


def read_raw(path):
    """Vectors of an ASCII raw file with one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        words = " ".join(lines[values:]).split()
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} words where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: an unparsed value") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not a number")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Each device's output noise density (V/rtHz) from a noise1 plot with one summary a point, without its parts."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(other != name and name.startswith(other + "_") for other in names):
            totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise NoiseError("the noise run gave no device contributions")
    return totals


# Netlist

def subckt(text, name):
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    return match[1].split(), match[2]


def probe_ring(netlist_text):
    """kr_dco with its three stage nodes as extra ports, so the decks can hold and kick them."""
    ports, body = subckt(netlist_text, "kr_dco")
    for node in ("n1", "n2", "n3"):
        if not re.search(rf"(?m)^\S+(\s+\S+)*\s{node}(\s|$)", body):
            raise NoiseError(f"kr_dco has no stage node {node}")
    return "\n".join([f".subckt kr_dco_noise {' '.join(ports)} n1 n2 n3", body.rstrip(), ".ends kr_dco_noise", ""])


def includes(header, netlist, netlist_text):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"(?mi)^\.subckt\s+sg13g2_buf_1\s", netlist_text):
        lines.append(f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"')
    return lines


def code_lines(tag, band, fine, supply):
    """band5..band0 and fine6..fine0 of one ring through kit buffers; their node names."""
    bits = [(band >> k) & 1 for k in range(5, -1, -1)] + [(fine >> k) & 1 for k in range(6, -1, -1)]
    names = [f"c{tag}_{k}" for k in range(13)]
    lines = [f"Xb{name} {name} {'hi' if bit else 'lo'} {supply} 0 sg13g2_buf_1" for name, bit in zip(names, bits)]
    return lines, names


def supply_lines(vdd, vreg):
    """The corner's supply and the ring's regulated one as noiseless sources, and the ring's enable."""
    return [f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6g}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
            f"Ven en_src 0 PWL(0 0 0.2n 0 0.24n {vdd})", "Xben en en_src vdd 0 sg13g2_buf_1"]


# Decks

def bias_deck(lead, vdd):
    """Operating point of kr_bias and kr_ldo, and the noise of vbn, vbp and their sum and difference, with the ring's
    gates as load. vbp's branch sits on the regulated supply, as in kr_pll."""
    lines = [
        "krinor noise: kr_bias and kr_ldo operating point and bias output noise",
        *lead,
        f"Vdd vdd 0 DC {vdd} AC 1",
        "Vlo lo 0 0",
        "Xbias vdd vbn vbp vreg vdd 0 kr_bias",
        "Xldo vdd vbn vreg vdd vdd 0 kr_ldo",
        "* the ring parked, for the load of its starving gates",
        "Xdco lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vbp ck vdd vreg 0 kr_dco",
        "Cck ck 0 10f",
        "Einv vbp_neg 0 vbp 0 -1",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "print v(vbn) v(vbp) v(vreg) > bias_op.txt",
    ]
    for name, output in (("vbn", "v(vbn)"), ("vbp", "v(vbp)"), ("sum", "v(vbn,vbp_neg)"), ("difference", "v(vbn,vbp)")):
        lines += [f"noise {output} Vdd dec 5 1e3 1e9 0", "setplot noise1", f"write bias_{name}.raw onoise_spectrum",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ring_instance(tag, band, fine, vbn, vbp, ring="vreg"):
    """One ring on fixed bias sources, its tap buffer on vdd, and its stages and code buffers on the supply ring."""
    codes, names = code_lines(tag, band, fine, ring)
    return codes + [f"Vbn{tag} vbn{tag} 0 {vbn:.6g}", f"Vbp{tag} vbp{tag} 0 {vbp:.6g}",
                    f"Xdco{tag} en {' '.join(names)} vbn{tag} vbp{tag} ck{tag} vdd {ring} 0 n1_{tag} n2_{tag} n3_{tag} kr_dco_noise",
                    f"Cck{tag} ck{tag} 0 30f"]


def regulated_ring(tag, band, fine, vbn, vbp):
    """One ring on its own kr_ldo, whose tail bias is the ring's vbn source, so that a step on vbn reaches the
    ring through the regulator too, and whose reference divider sits on the noiseless supply."""
    return ring_instance(tag, band, fine, vbn, vbp, ring=f"vreg{tag}") + [f"Xldo{tag} vdd vbn{tag} vreg{tag} vdd vdd 0 kr_ldo"]


def rings_deck(lead, vdd, vreg, cases, stop_s, title):
    """Rings at (band, fine, vbn, vbp, supply), each on its own fixed bias; writes the rising edges' waveform of n1.

    supply is a level for a ring on a source of its own, or None for a ring on its own kr_ldo."""
    lines = [title, *lead, *supply_lines(vdd, vreg)]
    for index, (band, fine, vbn, vbp, supply) in enumerate(cases):
        if supply is None:
            lines += regulated_ring(index, band, fine, vbn, vbp) + [f".ic v(vreg{index})={vreg:.6g}"]
        else:
            lines += ring_instance(index, band, fine, vbn, vbp, ring=f"vs{index}") + [f"Vs{index} vs{index} 0 {supply:.6g}"]
    saves = " ".join([f"v(n1_{index})" for index in range(len(cases))]
                     + [f"i(vs{index})" for index, case in enumerate(cases) if case[4] is not None])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saves}",
              f"tran 1p {stop_s:.4g} 0 {MAX_STEP * 1e12:.0f}p", f"wrdata rings.txt {saves}", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_times(start, period, count=PHASES):
    """Kick times for the three stage nodes: node k takes kicks k*count to (k+1)*count - 1, a phase step apart."""
    kicks = []
    for node in range(3):
        for phase in range(count):
            index = node * count + phase
            kicks.append((node, start + (index * KICK_SPACING + phase / count) * period))
    return kicks


def kick_deck(lead, vdd, vreg, band, fine, vbn, vbp, kicks, stop_s):
    """One ring run twice with the same kick sources, at zero and at full charge, so both runs share breakpoints."""
    lines = ["krinor noise: ring impulse sensitivity from charge kicks", *lead, ".param kick=0", *supply_lines(vdd, vreg),
             *ring_instance("r", band, fine, vbn, vbp)]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for node in range(3):
        points = ["0 0"]
        for kicked, at in kicks:
            if kicked == node:
                points += [f"{at - KICK_WIDTH / 2:.6e} 0", f"{at:.6e} {{kick*{peak:.6e}}}", f"{at + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"Ikick{node + 1} 0 n{node + 1}_r PWL({' '.join(points)})")
    run = f"tran 1p {stop_s:.6e} 0 {MAX_STEP * 1e12:.0f}p"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(n1_r) v(n2_r) v(n3_r)",
              "alterparam kick=0", "reset", run, "wrdata kick_reference.txt v(n1_r) v(n2_r) v(n3_r)",
              "alterparam kick=1", "reset", run, "wrdata kick_charged.txt v(n1_r)", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_noise_deck(lead, vdd, vreg, band, fine, vbn, vbp, points):
    """Short-circuit noise current into each stage node with all three held at a bias point of the cycle.

    points: (node, v1, v2, v3). The ring's codes come from kit buffers and its bias from fixed sources, so the bias
    block's own noise stays out of this term."""
    codes, names = code_lines("r", band, fine, "vreg")
    lines = ["krinor noise: ring device noise at the cycle's bias points", *lead, f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6g}",
             f"Vhi hi 0 {vdd}", "Vlo lo 0 0", *codes, f"Vbn vbn 0 {vbn:.6g}", f"Vbp vbp 0 {vbp:.6g}",
             f"Xdco hi {' '.join(names)} vbn vbp ck vdd vreg 0 n1 n2 n3 kr_dco_noise", "Cck ck 0 30f",
             "Vh1 n1 0 0.6 AC 1", "Vh2 n2 0 0.6 AC 1", "Vh3 n3 0 0.6 AC 1",
             "Hi1 i1 0 Vh1 1", "Hi2 i2 0 Vh2 1", "Hi3 i3 0 Vh3 1",
             ".control", "set num_threads=1", "set filetype=ascii"]
    for index, (node, *levels) in enumerate(points):
        lines += [f"alter Vh{k + 1} dc={level:.6g}" for k, level in enumerate(levels)]
        lines += [f"noise v(i{node + 1}) Vh{node + 1} dec 2 1e3 1e9 1", "setplot noise1", f"write ring_noise_{index}.raw", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ldo_deck(lead, vdd, vbn, load_ohm):
    """Output noise of kr_ldo alone, on a noiseless vbn and supply, with a resistor drawing the ring's mean current.
    The noise of the reference and feedback dividers is the regulator's own."""
    if not (math.isfinite(load_ohm) and load_ohm > 0):
        raise NoiseError(f"the ring's load {load_ohm!r} Ohm is not a positive resistance")
    lines = ["krinor noise: kr_ldo output noise at the ring's current", *lead, f"Vdd vdd 0 DC {vdd} AC 1",
             f"Vbn vbn 0 {vbn:.6g}", "Xldo vdd vbn vreg vdd vdd 0 kr_ldo", f"Rring vreg 0 {load_ohm:.6g}",
             ".control", "set num_threads=1", "set filetype=ascii", "op", "print v(vreg) > ldo_op.txt",
             "noise v(vreg) Vdd dec 5 1e3 1e9 0", "setplot noise1", "write ldo_noise.raw onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def edge_deck(lead, vdd):
    """A TDC line stage with its tap load, output held at half supply, input at each rail: current, capacitance, noise."""
    lines = ["krinor noise: edge noise of a TDC line stage", *lead, f"Vdd vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    for edge, rail in (("fall", "hi"), ("rise", "lo")):
        lines += [f"Xs_{edge} {rail} o_{edge} vdd 0 kr_tdc_stage", f"Xn_{edge} o_{edge} x_{edge} vdd 0 kr_tdc_stage",
                  f"Xl_{edge} o_{edge} vdd 0 kr_tdc_load", f"Cw_{edge} o_{edge} 0 1.5f",
                  f"Vh_{edge} o_{edge} 0 {vdd / 2} AC 1", f"H_{edge} i_{edge} 0 Vh_{edge} 1"]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "print i(Vh_fall) i(Vh_rise) > edge_op.txt", "ac lin 1 1e9 1e9", "print imag(i(Vh_fall)) imag(i(Vh_rise)) > edge_ac.txt",
              "destroy all"]
    for edge in ("fall", "rise"):
        lines += [f"noise v(i_{edge}) Vh_{edge} dec 2 1e3 1e9 0", "setplot noise1", f"write edge_{edge}.raw onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# Reading the runs

def printed(path, names):
    """Values of 'name = number' lines that ngspice's print wrote."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = []
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise NoiseError(f"{path}: no value of {name}")
        try:
            values.append(float(match[1]))
        except ValueError:
            raise NoiseError(f"{path}: {name} = {match[1]} is not a number") from None
    return values


def ring_frequencies(table, vdd, count, start, settled=None):
    """Frequency of each ring from its n1 rising edges after start. With settled (a share), the two halves of
    that span must agree within it, or the ring is still settling."""
    result = []
    for index in range(count):
        edges = wave.crossings(table["time"], table[f"v(n1_{index})"], vdd / 2, "rise")
        edges = edges[edges > start]
        if len(edges) < 5:
            raise NoiseError(f"ring {index} gave {len(edges)} edges after {start * 1e9:.0f} ns")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        if settled is not None:
            half = len(edges) // 2
            early = half / (edges[half] - edges[0])
            late = (len(edges) - 1 - half) / (edges[-1] - edges[half])
            if abs(late - early) > settled * frequency:
                raise NoiseError(f"ring {index} is still settling after {start * 1e9:.0f} ns: "
                                 f"{early / 1e6:.2f} then {late / 1e6:.2f} MHz")
        result.append(frequency)
    return result


def kick_sensitivity(reference, charged, kicks, vdd, period):
    """Phase (fraction of a cycle after n1 rises) and edge delay per charge (s/C) of each kick, from the two runs.

    Each kick's shift is the change of the n1 edge delay between the last edges before it and before the next kick."""
    level = vdd / 2
    first = wave.crossings(reference["time"], reference["v(n1_r)"], level, "rise")
    second = wave.crossings(charged["time"], charged["v(n1_r)"], level, "rise")
    count = min(len(first), len(second))
    if count < 3 * len(kicks):
        raise NoiseError(f"the kick runs gave {count} edges for {len(kicks)} kicks")
    first, shift = first[:count], second[:count] - first[:count]
    if np.max(np.abs(np.diff(first) - period)) > 0.2 * period:
        raise NoiseError("the ring's period in the kick run strays from the measured one by more than 20%")
    result = []
    for index, (node, at) in enumerate(kicks):
        upto = kicks[index + 1][1] if index + 1 < len(kicks) else first[-1] + period / 2
        before, after = np.nonzero(first < at - 0.3 * period)[0], np.nonzero(first < upto - 0.3 * period)[0]
        if len(before) == 0 or after[-1] <= before[-1] + 1:
            raise NoiseError("too few edges between kicks")
        phase = (at - first[before[-1]]) / period
        result.append((node, phase % 1.0, (shift[after[-1]] - shift[before[-1]]) / KICK_CHARGE))
    return result


def levels_at(reference, times):
    return [np.interp(times, reference["time"], reference[f"v(n{k}_r)"]) for k in (1, 2, 3)]


def edge_terms(folder, vdd):
    """Per-edge white variance (s^2) and flicker coefficient (s^2) of a TDC line stage, averaged over both edges.

    The edge's time error is the noise charge over the transition divided by the charging current, so the white
    variance is S tau / (2 I^2) and the slow (flicker) part moves it by tau i/I, where tau = C (vdd/2) / I."""
    currents = printed(folder / "edge_op.txt", ["i(vh_fall)", "i(vh_rise)"])
    susceptances = printed(folder / "edge_ac.txt", ["imag(i(vh_fall))", "imag(i(vh_rise))"])
    white = flicker = 0.0
    details = {}
    for edge, current, susceptance in zip(("fall", "rise"), currents, susceptances):
        current, capacitance = abs(current), abs(susceptance) / (2 * math.pi * 1e9)
        if current <= 0 or capacitance <= 0:
            raise NoiseError(f"the {edge} edge has no charging current or no capacitance")
        spectrum = read_raw(folder / f"edge_{edge}.raw")
        density = spectrum["onoise_spectrum"] ** 2
        s_white, s_flicker = fit_white_flicker(spectrum["frequency"], density)
        tau = capacitance * vdd / 2 / current
        white += s_white * tau / (2 * current ** 2) / 2
        flicker += (tau / current) ** 2 * s_flicker / 2
        details[edge] = {"current_a": current, "capacitance_f": capacitance, "tau_s": tau}
    return white, flicker, details


def ring_supply_current(table, indices, start):
    """Mean current that the rings on sources draw after start, the mean over those rings (A)."""
    time = np.asarray(table["time"], float)
    after = time > start
    if np.sum(after) < 2:
        raise NoiseError(f"no samples after {start * 1e9:.0f} ns")
    currents = []
    for index in indices:
        name = f"i(vs{index})"
        if name not in table:
            raise NoiseError(f"the rings' run has no {name}")
        currents.append(-float(np.mean(np.asarray(table[name], float)[after])))
    current = float(np.mean(currents))
    if not current > 0:
        raise NoiseError(f"the rings draw {current!r} A from their supply")
    return current


def ldo_frequency_psd(folder, freq, pushing):
    """Frequency noise (Hz^2/Hz) of the ring from the regulator's output noise times the ring's pushing by its own
    supply."""
    raw = read_raw(Path(folder) / "ldo_noise.raw")
    density = np.exp(np.interp(np.log(freq), np.log(raw["frequency"]), np.log(np.maximum(raw["onoise_spectrum"], 1e-30) ** 2)))
    return pushing ** 2 * density


def bias_frequency_psd(folder, freq, sensitivity_n, sensitivity_p):
    """Frequency noise (Hz^2/Hz) of the ring from the bias outputs' noise and their correlation."""
    spectra = {}
    for name in ("vbn", "vbp", "sum", "difference"):
        raw = read_raw(folder / f"bias_{name}.raw")
        spectra[name] = np.exp(np.interp(np.log(freq), np.log(raw["frequency"]), np.log(raw["onoise_spectrum"] ** 2)))
    cross = (spectra["sum"] - spectra["difference"]) / 4
    psd = sensitivity_n ** 2 * spectra["vbn"] + sensitivity_p ** 2 * spectra["vbp"] + 2 * sensitivity_n * sensitivity_p * cross
    return np.maximum(psd, 0.0), spectra


# The budget

def choose_band(lead, folder, vdd, vreg, vbn, vbp, target_hz, budget_s):
    """Band at mid fine nearest the target, from rings at five bands; the CPU seconds it took."""
    bands = [0, 16, 32, 48, 63]
    cpu = run_ngspice(folder, "noise_bands", rings_deck(lead, vdd, vreg, [(band, 64, vbn, vbp, vreg) for band in bands],
                                                          24e-9, "krinor noise: ring frequency across the bands"), budget_s)
    frequencies = ring_frequencies(read_table(folder / "rings.txt"), vreg, len(bands), 4e-9)
    periods = 1 / np.array(frequencies)
    if not np.all(np.diff(periods) > 0):
        raise NoiseError(f"the ring's period does not rise with band: {np.round(np.array(frequencies) / 1e6)} MHz")
    band = int(np.clip(round(float(np.interp(1 / target_hz, periods, bands))), 0, 63))
    return band, cpu


def measure(folder, header, netlist, vdd, loop, minutes):
    """Device-noise terms of the loop's blocks at the corner, from ngspice decks of its own in folder.

    Every figure is an estimate from the schematic's device noise: ngspice has no periodic noise analysis and its
    devices are silent in transient, so the ring's noise comes from .noise at the cycle's bias points weighted by an
    impulse sensitivity from charge kicks. loop gives the output frequency (f_out_hz) and may name a band and fine
    code for the ring (band, fine); otherwise the ring's band is searched here. The terms hold for both divider
    modes, because kr_counters retimes div on ck."""
    cpu = {}
    left = lambda: minutes * 60 - sum(cpu.values())
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    if not (isinstance(loop.get("f_out_hz"), (int, float)) and loop["f_out_hz"] > 0):
        raise NoiseError("the loop gives no output frequency")
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = netlist.read_text(errors="replace")
    (folder / "kr_dco_noise.spice").write_text(probe_ring(netlist_text))
    lead = includes(header, netlist, netlist_text) + ['.include "kr_dco_noise.spice"']

    # bias and regulator point, bias noise
    cpu["bias"] = run_ngspice(folder, "noise_bias", bias_deck(lead, vdd), left())
    vbn, vbp, vreg = printed(folder / "bias_op.txt", ["v(vbn)", "v(vbp)", "v(vreg)"])

    # band, frequency and bias sensitivity
    # Rings 0 to 4 each sit on a kr_ldo of their own, so a step on vbn reaches them through the regulator's
    # tail bias too. Rings 5 and 6 sit on sources a step above and below the regulated level, with vbp moved
    # by the same step, because vbp's diode and filter follow the ring's supply; they give the ring's pushing by
    # its own supply, which turns the regulator's output noise into frequency noise.
    target = loop["f_out_hz"]
    if "band" in loop:
        band, fine = int(loop["band"]), int(loop.get("fine", 64))
    else:
        band, cpu["bands"] = choose_band(lead, folder, vdd, vreg, vbn, vbp, target, left())
        fine = 64
    cases = [(band, fine, vbn, vbp, None), (band, fine, vbn + BIAS_STEP, vbp, None), (band, fine, vbn - BIAS_STEP, vbp, None),
             (band, fine, vbn, vbp + BIAS_STEP, None), (band, fine, vbn, vbp - BIAS_STEP, None),
             (band, fine, vbn, vbp + BIAS_STEP, vreg + BIAS_STEP), (band, fine, vbn, vbp - BIAS_STEP, vreg - BIAS_STEP)]
    cpu["sensitivity"] = run_ngspice(folder, "noise_sensitivity", rings_deck(lead, vdd, vreg, cases, SENSITIVITY_STOP,
                                     "krinor noise: ring frequency against vbn, vbp and its own supply"), left())
    table = read_table(folder / "rings.txt")
    frequencies = ring_frequencies(table, vreg, len(cases), SENSITIVITY_FROM, SENSITIVITY_SETTLED)
    f_ring = frequencies[0]
    sensitivity_n = (frequencies[1] - frequencies[2]) / (2 * BIAS_STEP)
    sensitivity_p = (frequencies[3] - frequencies[4]) / (2 * BIAS_STEP)
    pushing = (frequencies[5] - frequencies[6]) / (2 * BIAS_STEP)
    ring_current = ring_supply_current(table, [5, 6], SENSITIVITY_FROM)

    # the regulator's own noise, with a resistor drawing the ring's current
    cpu["ldo"] = run_ngspice(folder, "noise_ldo", ldo_deck(lead, vdd, vbn, vreg / ring_current), left())

    # impulse sensitivity
    period = 1 / f_ring
    start = SETTLE_CYCLES * period
    kicks = kick_times(start, period)
    stop = start + (len(kicks) * KICK_SPACING + 2) * period
    cpu["kicks"] = run_ngspice(folder, "noise_kicks", kick_deck(lead, vdd, vreg, band, fine, vbn, vbp, kicks, stop), left())
    reference = read_table(folder / "kick_reference.txt")
    sensitivity = kick_sensitivity(reference, read_table(folder / "kick_charged.txt"), kicks, vreg, period)
    levels = levels_at(reference, [at for _, at in kicks])
    points = [(node, *(float(levels[k][index]) for k in range(3))) for index, (node, _) in enumerate(kicks)]

    # device noise at the cycle's bias points
    cpu["ring_noise"] = run_ngspice(folder, "noise_ring", ring_noise_deck(lead, vdd, vreg, band, fine, vbn, vbp, points),
                                    left())
    nodes = []
    for node in range(3):
        rows = [index for index, (kicked, _) in enumerate(kicks) if kicked == node]
        entry = {"phases": [sensitivity[index][1] for index in rows], "isf": [sensitivity[index][2] for index in rows],
                 "white": [], "flicker": {}}
        for position, index in enumerate(rows):
            vectors = read_raw(folder / f"ring_noise_{index}.raw")
            white_sum = 0.0
            for device, density in device_spectra(vectors).items():
                s_white, s_flicker = fit_white_flicker(vectors["frequency"], density ** 2)
                white_sum += s_white
                entry["flicker"].setdefault(device, [0.0] * len(rows))[position] = s_flicker
            entry["white"].append(white_sum)
        nodes.append(entry)
    ring_white, ring_flicker = ring_coefficients(nodes)

    # divider path and TDC line edges
    cpu["edges"] = run_ngspice(folder, "noise_edges", edge_deck(lead, vdd), left())
    edge_white, edge_flicker, edge_details = edge_terms(folder, vdd)

    grid = bias_grid()
    bias_psd, _ = bias_frequency_psd(folder, grid, sensitivity_n, sensitivity_p)
    ldo_psd = ldo_frequency_psd(folder, grid, pushing)
    terms = {"ring_white": ring_white, "ring_flicker": ring_flicker,
             "bias_grid_hz": grid.tolist(), "bias_frequency_psd": bias_psd.tolist(), "ldo_frequency_psd": ldo_psd.tolist(),
             "divider_white": DIV_PATH_STAGES * edge_white, "divider_flicker": DIV_PATH_STAGES * edge_flicker,
             "tdc_line_white": REF_PATH_STAGES * edge_white, "tdc_line_flicker": REF_PATH_STAGES * edge_flicker,
             "ring": {"band": band, "fine": fine, "f_hz": f_ring, "vbn_v": vbn, "vbp_v": vbp, "vreg_v": vreg,
                      "df_dvbn_hz_per_v": sensitivity_n, "df_dvbp_hz_per_v": sensitivity_p,
                      "df_dvreg_hz_per_v": pushing, "supply_current_a": ring_current,
                      "white_s2hz": ring_white, "flicker_s2": ring_flicker,
                      "phase_noise_1mhz_dbc": float(phase_noise_dbc(ring_timing_psd(1e6, ring_white, ring_flicker), f_ring)),
                      "kicks": [{"node": node + 1, "phase": phase, "isf_s_per_c": value}
                                for node, phase, value in sensitivity]},
             "edge": edge_details,
             "cpu_s": {**cpu, "total": sum(cpu.values())}}
    (folder / "noise_terms.json").write_text(json.dumps(terms, indent=1) + "\n")
    return terms


def bias_grid():
    """Frequencies on which the bias term is kept, wider than the band for the cycle-level run."""
    return np.logspace(2, 9, 281)


def check_terms(terms):
    need = ("ring_white", "ring_flicker", "bias_grid_hz", "bias_frequency_psd", "ldo_frequency_psd", "divider_white",
            "divider_flicker", "tdc_line_white", "tdc_line_flicker")
    missing = [key for key in need if key not in terms]
    if missing:
        raise NoiseError(f"the noise terms lack {', '.join(missing)}")
    grid, psd = np.asarray(terms["bias_grid_hz"], float), np.asarray(terms["bias_frequency_psd"], float)
    ldo = np.asarray(terms["ldo_frequency_psd"], float)
    if grid.shape != psd.shape or grid.shape != ldo.shape or len(grid) < 2 or np.any(np.diff(grid) <= 0) or np.any(grid <= 0):
        raise NoiseError("the bias and ldo terms' frequency grid is not a rising positive grid of their own length")
    values = [terms[key] for key in need if not key.startswith("bias") and not key.startswith("ldo")]
    if not np.all(np.isfinite(psd)) or np.any(psd < 0) or not np.all(np.isfinite(ldo)) or np.any(ldo < 0) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError("a noise term is negative or not a number")


def bias_psd_at(terms, freq, key="bias_frequency_psd"):
    """The bias term's frequency noise (Hz^2/Hz) at freq, interpolated in log-log and held at the grid's ends; with
    key ldo_frequency_psd the regulator's term on the same grid."""
    grid, psd = np.asarray(terms["bias_grid_hz"], float), np.asarray(terms[key], float)
    floor = max(float(psd.max()), 1e-300) * 1e-30
    return np.exp(np.interp(np.log(np.asarray(freq, float)), np.log(grid), np.log(np.maximum(psd, floor))))


def from_terms(terms, loop, folder=None):
    """Integrated jitter (ps rms, 10 kHz to 31.25 MHz) of the locked loop by source, from the measured terms.

    The loop's linear transfer weights each source, and quantization is taken as white. Written to
    folder/noise_budget.json when a folder is given."""
    check_loop(loop)
    check_terms(terms)
    freq = band_grid()
    spectra = output_spectra(freq, loop, {**terms, "bias_frequency_psd": bias_psd_at(terms, freq),
                                          "ldo_frequency_psd": bias_psd_at(terms, freq, "ldo_frequency_psd")})
    total, shares = combine(freq, spectra)
    ring = terms.get("ring", {})
    free_running = ring_timing_psd(freq, terms["ring_white"], terms["ring_flicker"])
    target = loop["f_out_hz"]
    result = {
        "jitter_ps": total,
        "sources": shares,
        "mode": loop.get("mode", "both"),
        "estimate": "from the schematic's device noise: .noise at the ring's bias points with an impulse sensitivity "
                    "from charge kicks, quantization taken as white, edge noise and an assumed -150 dBc/Hz reference "
                    "floor",
        "ring": ring,
        "edge": terms.get("edge", {}),
        "loop": dict(loop),
        "spectrum": {"freq_hz": freq[::6].tolist(), "free_ring_dbc": phase_noise_dbc(free_running, target)[::6].tolist(),
                     **{name: phase_noise_dbc(psd, target)[::6].tolist() for name, psd in spectra.items()},
                     "total": phase_noise_dbc(sum(spectra.values()), target)[::6].tolist()},
        "cpu_s": terms.get("cpu_s", {}),
    }
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "noise_budget.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def budget(folder, header, netlist, vdd, loop, minutes):
    """Integrated jitter (ps rms, 10 kHz to 31.25 MHz) of the locked loop and each source's share, from decks run in
    folder through the corner's header and netlist (see measure)."""
    check_loop(loop)
    return from_terms(measure(folder, header, netlist, vdd, loop, minutes), loop, folder)


# Standalone run

K_DESIGN = 0.256


def trimmed_loop(n, kdco_hz_per_code, tdc_step_s, f_ref_hz=62.5e6):
    """The tracking loop of rtl/kr_filter.sv after gain trim, which scales alpha and rho so that K alpha is the
    design's."""
    from krinor import cycle
    try:
        tracking = cycle.tracking_set()
    except cycle.CycleError as error:
        raise NoiseError(str(error)) from None
    alpha, rho = tracking["ALPHA_TRACK"] / 1024, tracking["RHO_TRACK"] / 1024
    loop = {"n": n, "f_ref_hz": f_ref_hz, "kdco_hz_per_code": kdco_hz_per_code, "tdc_step_s": tdc_step_s,
            "alpha": alpha, "rho": rho, "delay_cycles": 1.5, "f_out_hz": n * f_ref_hz}
    scale = K_DESIGN / loop_k(loop)
    return {**loop, "alpha": alpha * scale, "rho": rho * scale}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget at one corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR.")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--kdco-hz", type=float, required=True, help="fine step near the output frequency")
    parser.add_argument("--tdc-step-s", type=float, required=True)
    parser.add_argument("--band", type=int, help="ring band (default: searched)")
    parser.add_argument("--fine", type=int, default=64)
    parser.add_argument("--minutes", type=float, default=12)
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"noise: {error} is not set", file=sys.stderr)
        return 1
    try:
        loop = trimmed_loop(options.n, options.kdco_hz, options.tdc_step_s)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if options.band is not None:
        loop.update(band=options.band, fine=options.fine)
    try:
        result = budget(folder, header, netlist, vdd, loop, options.minutes)
    except (NoiseError, wave.WaveError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name, value in result["sources"].items():
        print(f"{name}_ps = {value:.4g}")
    print(f"cpu_s = {result['cpu_s']['total']:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

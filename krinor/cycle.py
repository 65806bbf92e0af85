"""Cycle-level run of the locked loop: the filter's own integer arithmetic, the TDC's rounding and seeded device noise."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "rtl" / "kr_filter.sv"

FRAC = 10
HALF = 1 << (FRAC - 1)
FRACTION_MASK = (1 << FRAC) - 1
INTEGRAL_MAX = (1 << 17) - 1
TDC_RANGE = 16
K_DESIGN = 0.256
UNTRIMMED = 256

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 31.25e6
CYCLES = 1 << 16
WARMUP = 4096
SEED = 20261224


class CycleError(Exception):
    """A cycle-level run that cannot give a figure."""


# Filter arithmetic

def tracking_set(path=FILTER):
    """ALPHA_TRACK, RHO_TRACK and whether the fine code is dithered in tracking, read from the RTL."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CycleError(f"cannot read {path}: {error}") from None
    values = {}
    for name in ("ALPHA_TRACK", "RHO_TRACK"):
        match = re.search(rf"localparam logic signed \[11:0\]\s+{name}\s*=\s*12'sd(\d+);", text)
        if not match:
            raise CycleError(f"{path} has no {name}")
        values[name] = int(match[1])
    match = re.search(r"localparam bit\s+DITHER_TRACK\s*=\s*1'b([01]);", text)
    if not match:
        raise CycleError(f"{path} has no DITHER_TRACK")
    values["DITHER_TRACK"] = match[1] == "1"
    return values


def inverse_gain(gain):
    """The trim's Q2.8 inverse of a loop gain K (TDC steps a fine code), 10 bits as the register holds it."""
    if not (math.isfinite(gain) and gain > 0):
        raise CycleError(f"loop gain {gain!r} is not positive")
    return int(min(max(round(UNTRIMMED * K_DESIGN / gain), 1), 1023))


def trimmed(alpha, rho, inverse):
    """The tracking coefficients scaled by the trim's inverse gain and rounded, as kr_filter does."""
    def register(value):
        return ((value + 2048) & 4095) - 2048

    return register((alpha * inverse + 128) >> 8), register((rho * inverse + 128) >> 8)


def code_of(value):
    return min(max(value >> FRAC, 0), 127)


def filter_step(integral, dither, error, alpha, rho, dithered):
    """One tracking update: (integral, dither, fine) after it, bit for bit as rtl/kr_filter.sv."""
    integral_sum = integral - error * rho
    free = integral + (dither if dithered else HALF) - error * (alpha + rho)
    carried = (free & FRACTION_MASK) if dithered else HALF
    if integral_sum < 0:
        return 0, carried, code_of(HALF - error * alpha)
    if integral_sum > INTEGRAL_MAX:
        return INTEGRAL_MAX, carried, code_of(INTEGRAL_MAX + HALF - error * alpha)
    return integral_sum, carried, code_of(free)


def filter_sequence(errors, integral, alpha, rho, dithered=False):
    """Fine codes and integrals after each error of a sequence, from a starting integral (Q10)."""
    dither, fines, integrals = HALF, [], []
    for error in errors:
        integral, dither, fine = filter_step(integral, dither, int(error), alpha, rho, dithered)
        fines.append(fine)
        integrals.append(integral)
    return np.array(fines), np.array(integrals)


# TDC

def tdc_reading(phase_steps, last, width_steps):
    """Error code of a phase in steps from the TDC's zero, rounded and clipped to its range.

    A boundary is passed going up only width/2 steps beyond its centre and going down width/2 below it, so with a
    width the code keeps its last value inside that band."""
    if width_steps <= 0:
        return min(max(math.floor(phase_steps + 0.5), -TDC_RANGE), TDC_RANGE)
    up = math.floor(phase_steps + 0.5 - width_steps / 2)
    down = math.floor(phase_steps + 0.5 + width_steps / 2)
    code = up if up > last else down if down < last else last
    return min(max(code, -TDC_RANGE), TDC_RANGE)


# Noise sequences

def shaped_noise(psd, count, rate_hz, rng):
    """A real sequence of count samples at rate_hz with the one-sided PSD psd(f) (units^2/Hz), periodic in count."""
    freq = np.fft.rfftfreq(count, 1 / rate_hz)
    density = np.zeros(len(freq))
    density[1:] = np.asarray(psd(freq[1:]), float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CycleError("a noise source has a negative or non-finite density")
    scale = np.sqrt(density * rate_hz * count / 2)
    spectrum = scale * (rng.standard_normal(len(freq)) + 1j * rng.standard_normal(len(freq))) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = scale[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, count)


def increment_psd(timing_psd, rate_hz):
    """PSD of a free-running timing error's change over each sample, from the PSD of the timing error itself."""
    return lambda freq: timing_psd(freq) * (2 * np.sin(math.pi * freq / rate_hz)) ** 2


# Spectrum and integration

def spectrum(samples, rate_hz):
    """One-sided PSD (units^2/Hz) of a sequence by a Hann-windowed periodogram, its mean removed; (freq, psd)."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise CycleError("a spectrum needs at least 64 finite samples")
    window = np.hanning(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * window)
    psd = np.abs(transform) ** 2 / (rate_hz * np.sum(window ** 2))
    psd[1:] *= 2
    if len(samples) % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(len(samples), 1 / rate_hz), psd


def integrated_rms(freq, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms of a periodogram's bins from low to high."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    inside = (freq >= low) & (freq <= high * (1 + 1e-9))
    if np.sum(inside) < 8:
        raise CycleError(f"fewer than 8 bins from {low:.3g} to {high:.3g} Hz")
    return math.sqrt(float(np.sum(psd[inside])) * (freq[1] - freq[0]))


# The run

def run(loop, sources, cycles=CYCLES, warmup=WARMUP, seed=SEED, quiet=False):
    """Output timing error (s) of each reference cycle of the locked loop, after warm-up.

    loop: n, f_ref_hz, seconds_per_code (divider edge moved by one fine code over a reference cycle), code_centre
    (the fractional fine code that holds the output frequency), tdc_step_s, tdc_offset_s, tdc_width_steps, alpha and
    rho (the RTL's tracking constants) and inverse (the trim's Q2.8 inverse gain), dithered.
    sources: the free-running DCO's timing PSD (s^2/Hz) as dco(f), and the timing PSD at the TDC's input of the
    divider path, the TDC line and the reference as tdc(f). quiet runs the arithmetic alone."""
    need = ("n", "f_ref_hz", "seconds_per_code", "code_centre", "tdc_step_s", "tdc_offset_s", "alpha", "rho", "inverse")
    missing = [key for key in need if key not in loop]
    if missing:
        raise CycleError(f"the loop lacks {', '.join(missing)}")
    for key in need:
        if not (isinstance(loop[key], (int, float)) and math.isfinite(loop[key])):
            raise CycleError(f"loop {key} is {loop[key]!r}")
    if loop["seconds_per_code"] <= 0 or loop["tdc_step_s"] <= 0 or not 0 < loop["code_centre"] < 127:
        raise CycleError("the loop needs a positive gain and step and a centre code inside the fine range")
    rate = loop["f_ref_hz"]
    total = cycles + warmup
    rng = np.random.default_rng(seed)
    if quiet:
        drift = np.zeros(total)
        sampling = np.zeros(total)
    else:
        if "dco" not in sources or "tdc" not in sources:
            raise CycleError("the run needs dco and tdc noise sources")
        drift = shaped_noise(increment_psd(sources["dco"], rate), total, rate, rng)
        sampling = shaped_noise(sources["tdc"], total, rate, rng)

    alpha, rho = trimmed(int(loop["alpha"]), int(loop["rho"]), int(loop["inverse"]))
    dithered = bool(loop.get("dithered", False))
    width = float(loop.get("tdc_width_steps", 0.0))
    step, offset = loop["tdc_step_s"], loop["tdc_offset_s"]
    per_code, centre = loop["seconds_per_code"], loop["code_centre"]
    integral = int(round(centre * (1 << FRAC)))
    dither = HALF
    fine = code_of(integral + HALF)
    last = 0
    timing = offset
    output = np.empty(total)
    errors = np.empty(total, dtype=int)
    fines = np.empty(total, dtype=int)

    # The code set at a rising edge acts on the divider period that ends at the next edge but one, so each
    # error reaches the phase two cycles later.
    for k in range(total):
        output[k] = timing
        last = tdc_reading((timing + sampling[k] - offset) / step, last, width)
        errors[k] = last
        timing += per_code * (fine - centre) + drift[k]
        integral, dither, fine = filter_step(integral, dither, last, alpha, rho, dithered)
        fines[k] = fine
    if np.any(np.abs(errors[warmup:]) >= TDC_RANGE):
        raise CycleError("the TDC reached the end of its range in lock")
    return {"timing_s": output[warmup:], "errors": errors[warmup:], "fines": fines[warmup:], "alpha": alpha, "rho": rho}


def jitter(timing_s, rate_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter in seconds of a run's output timing from low to high."""
    freq, psd = spectrum(timing_s, rate_hz)
    return integrated_rms(freq, psd, low, high)


def log_bins(freq, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, count=120):
    """A periodogram averaged into logarithmic bins, for a plot; (centres, mean PSD) of the bins that hold a line."""
    edges = np.geomspace(low, high, count + 1)
    centres, values = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (freq >= start) & (freq < stop)
        if np.any(inside):
            centres.append(math.sqrt(start * stop))
            values.append(float(np.mean(psd[inside])))
    return np.array(centres), np.array(values)


# Sources from the noise budget's terms

def sources_from_terms(terms, f_ref_hz):
    """The DCO's free-running timing PSD and the TDC input's timing PSD (s^2/Hz) of the budget's measured terms.

    The ring, bias and regulator terms are those of the ring at its measured band and frequency, and we take the same timing
    noise at every N: a band that runs slower has a frequency sensitivity and a frequency noise lower in the same
    proportion. The divider path, the TDC line and the reference floor add at the TDC's input."""
    from krinor import noise
    try:
        noise.check_terms(terms)
        f_out_hz = float(terms["ring"]["f_hz"])
    except noise.NoiseError as error:
        raise CycleError(str(error)) from None
    except (KeyError, TypeError, ValueError):
        raise CycleError("the noise terms give no ring frequency") from None
    if not (math.isfinite(f_out_hz) and f_out_hz > 0):
        raise CycleError(f"the ring frequency {f_out_hz!r} is not positive")

    def dco(freq):
        return (noise.ring_timing_psd(freq, terms["ring_white"], terms["ring_flicker"])
                + noise.frequency_noise_timing_psd(freq, noise.bias_psd_at(terms, freq), f_out_hz)
                + noise.frequency_noise_timing_psd(freq, noise.bias_psd_at(terms, freq, "ldo_frequency_psd"), f_out_hz))

    def tdc(freq):
        white = noise.white_sample_psd(terms["divider_white"] + terms["tdc_line_white"], f_ref_hz)
        reference = noise.timing_psd_from_dbc(noise.REFERENCE_FLOOR_DBC, f_ref_hz)
        return white + reference + (terms["divider_flicker"] + terms["tdc_line_flicker"]) / np.asarray(freq, float)

    return {"dco": dco, "tdc": tdc}


def loop_jitter(terms, loop, cycles=CYCLES, seed=SEED):
    """Jitter of the cycle-level run with every source, and of the arithmetic alone, in ps rms from 10 kHz to
    31.25 MHz, with the run's spectrum in log bins."""
    rate = loop["f_ref_hz"]
    sources = sources_from_terms(terms, rate)
    noisy = run(loop, sources, cycles=cycles, seed=seed)
    quiet = run(loop, sources, cycles=cycles, seed=seed, quiet=True)
    freq, psd = spectrum(noisy["timing_s"], rate)
    centres, binned = log_bins(freq, psd)
    quiet_freq, quiet_psd = spectrum(quiet["timing_s"], rate)
    quiet_centres, quiet_binned = log_bins(quiet_freq, quiet_psd)
    return {"jitter_ps": 1e12 * integrated_rms(freq, psd), "quiet_ps": 1e12 * integrated_rms(quiet_freq, quiet_psd),
            "alpha": noisy["alpha"], "rho": noisy["rho"],
            "error_rms_steps": float(np.std(noisy["errors"])),
            "spectrum": {"freq_hz": centres.tolist(), "psd_s2hz": binned.tolist()},
            "quiet_spectrum": {"freq_hz": quiet_centres.tolist(), "psd_s2hz": quiet_binned.tolist()}}


# Search over tracking sets

def analytic_response(alpha, rho, gain, f_ref_hz=62.5e6):
    """-3 dB bandwidth (Hz) and peaking (dB) of the trimmed loop, K alpha = gain K_DESIGN alpha / 1024."""
    from krinor import noise
    freq = np.geomspace(1e4, 0.999 * f_ref_hz / 2, 4000)
    loop = {"n": 16, "f_ref_hz": f_ref_hz, "f_out_hz": 16 * f_ref_hz, "kdco_hz_per_code": gain * K_DESIGN * 1e-12 * 1e18 / 16,
            "tdc_step_s": 1e-12, "alpha": alpha / 1024, "rho": rho / 1024, "delay_cycles": 1.5}
    closed = noise.transfers(freq, loop)["low"]
    below = np.nonzero(10 * np.log10(closed) < -3.0)[0]
    if len(below) == 0:
        raise CycleError("the closed loop never falls 3 dB")
    return float(freq[below[0]]), float(max(10 * np.log10(closed.max()), 0.0))


def corner_loops(folder):
    """The cycle-level loop at N = 12 and 16 and the noise terms of one model bench run folder."""
    import json
    from krinor import model
    folder = Path(folder)
    try:
        fits = json.loads((folder / "fits.json").read_text())
        terms = json.loads((folder / "noise" / "noise_terms.json").read_text())
    except (OSError, ValueError) as error:
        raise CycleError(f"{folder}: {error}") from None
    rows = model.dco_table(fits["dco"])
    try:
        width = model.tdc_width(fits["tdc"])
    except model.ModelError as error:
        raise CycleError(f"{folder}: {error}") from None
    loops = {}
    for n in (12, 16):
        band, _, kdco = model.fine_step_hz(rows, n)
        per_code = n * kdco / (n * model.F_REF) ** 2
        loops[n] = {"n": n, "f_ref_hz": model.F_REF, "seconds_per_code": per_code,
                    "code_centre": model.centre_code(rows, band, n), "tdc_step_s": fits["tdc"]["step_s"],
                    "tdc_offset_s": fits["tdc"]["offset_s"], "tdc_width_steps": width,
                    "inverse": inverse_gain(per_code / fits["tdc"]["step_s"])}
    return loops, terms


# Sources left out, to split the cycle-level figure

WITHOUT = ("bias", "ring_flicker", "ring_white", "width")


def without(terms, loops, names):
    """Copies of the noise terms and loops with each named source taken out: the bias term scaled to 1e-12 of
    itself, a ring term set to 0, or the TDC boundary width set to 0."""
    import copy
    unknown = sorted(set(names) - set(WITHOUT))
    if unknown:
        raise CycleError(f"no source {', '.join(unknown)} to leave out; known: {', '.join(WITHOUT)}")
    terms = copy.deepcopy(terms)
    loops = {n: dict(values) for n, values in loops.items()}
    if "bias" in names:
        terms["bias_frequency_psd"] = [1e-12 * value for value in terms["bias_frequency_psd"]]
    for name in ("ring_flicker", "ring_white"):
        if name in names:
            terms[name] = 0.0
    if "width" in names:
        for values in loops.values():
            values["tdc_width_steps"] = 0.0
    return terms, loops


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Cycle-level jitter of tracking sets, on the fits and noise terms "
                                                 "of model bench run folders.")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--set", action="append", required=True, metavar="ALPHA,RHO,DITHER",
                        help="tracking constants and 0 or 1 for the dither, for example 482,6,0")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--without", action="append", default=[], choices=WITHOUT,
                        help="leave this source out of every run")
    options = parser.parse_args(argv)
    try:
        corners = {}
        for folder in options.folders:
            loops, terms = corner_loops(folder)
            terms, loops = without(terms, loops, options.without)
            corners[str(folder)] = (loops, terms)
        for text in options.set:
            alpha, rho, dither = (int(word) for word in text.split(","))
            responses = [analytic_response(alpha, rho, gain) for gain in (0.9, 1.0, 1.1)]
            figures = []
            for name, (loops, terms) in corners.items():
                for n, values in loops.items():
                    result = loop_jitter(terms, {**values, "alpha": alpha, "rho": rho, "dithered": bool(dither)},
                                         cycles=options.cycles)
                    figures.append(f"{Path(name).name} N {n}: {result['jitter_ps']:.2f} ({result['quiet_ps']:.2f})")
            print(f"set {alpha},{rho},{dither}: bandwidth {', '.join(f'{b / 1e6:.2f}' for b, _ in responses)} MHz, "
                  f"peaking {', '.join(f'{p:.2f}' for _, p in responses)} dB at gain 0.9, 1, 1.1; jitter ps "
                  f"(arithmetic alone): {'; '.join(figures)}", flush=True)
    except CycleError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

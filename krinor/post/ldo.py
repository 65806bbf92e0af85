"""Figures of the ldo bench: kr_ldo's start-up, supply rejection, dropout, output noise and response to vdd_bias with the
ring as its load."""

import os
import sys
from pathlib import Path

import numpy as np

from krinor import wave

# the deck's timing: enable, the two tones on vdd_dco, and the ramp from RAMP_TOP_V above the corner's supply down
ENABLE_S = 20e-9
TONES_S = (1.0e-6, 2.0e-6)
TONE_HZ = (1e6, 3e6)
TONE_V = 5e-3
RAMP_S = (2.2e-6, 3.2e-6)
RAMP_TOP_V = 0.06
RAMP_BOTTOM_V = 0.85

# start-up: vreg within STARTUP_TOLERANCE_V of its level at the operating point with the regulator on, judged on
# WINDOW_S means so that the ring's own ripple does not count. The operating point holds the reference filter
# settled, so a tail slower than the run shows up against it, where a level read late in the run would
# move with the tail. start_tail_mv is vreg's mean over the last SETTLED_S before the tones less that level.
STARTUP_TOLERANCE_V = 1e-3
SETTLED_S = 200e-9
WINDOW_S = 10e-9

# rejection at DC is the slope of vreg on vdd_dco from the corner's supply to the ramp's top; regulation is
# lost where vreg falls DROPOUT_V below that line. The level follows vdd_bias, which sits at the corner's
# supply, so the span moves with it.
BIN_V = 2.5e-3
DROPOUT_V = 5e-3

NOISE_BAND_HZ = (1e4, 31.25e6)
COLUMNS = ("time", "v(vin)", "v(vreg)", "i(vmeter)")


class LdoError(Exception):
    """A run that cannot give the figure asked for."""


def window_means(t, v, start, stop, width=WINDOW_S):
    """(window centres, means) of consecutive windows of width from start to stop."""
    starts = np.arange(start, stop - width / 2, width)
    if len(starts) < 2:
        raise LdoError(f"fewer than two {width * 1e9:g} ns windows from {start * 1e9:.0f} ns")
    means = []
    for first in starts:
        inside = (t >= first) & (t < first + width)
        if not np.any(inside):
            raise LdoError(f"no sample in the window from {first * 1e9:.1f} ns")
        means.append(float(np.mean(v[inside])))
    return starts + width / 2, np.array(means)


def startup(t, vreg, level, enable=ENABLE_S, settled_by=TONES_S[0], tolerance=STARTUP_TOLERANCE_V):
    """Time from enable until every window mean of vreg stays within tolerance of level, the settled level;
    (time, vreg's mean over the last SETTLED_S before settled_by less level)."""
    centres, means = window_means(t, vreg, enable, settled_by)
    tail = float(np.mean(means[centres > settled_by - SETTLED_S])) - level
    outside = np.nonzero(np.abs(means - level) > tolerance)[0]
    if len(outside) == 0:
        raise LdoError("vreg was already at its level at enable, so the run shows no start-up")
    if centres[outside[-1]] > settled_by - SETTLED_S:
        raise LdoError(f"vreg not within {tolerance * 1e3:g} mV of its operating point by {settled_by * 1e6:g} us: "
                       f"{tail * 1e3:+.3f} mV off it over the last {SETTLED_S * 1e9:.0f} ns")
    return float(centres[outside[-1]] + WINDOW_S / 2 - enable), tail


def read_level(path):
    """vreg at the operating point with the regulator on, from the deck's print."""
    path = Path(path)
    if not path.is_file():
        raise LdoError(f"{path}: no such file")
    words = path.read_text(errors="replace").split()
    if len(words) != 3 or words[:2] != ["v(vreg)", "="]:
        raise LdoError(f"{path}: not a line v(vreg) = value")
    try:
        level = float(words[2])
    except ValueError:
        raise LdoError(f"{path}: unparsed value {words[2]}") from None
    if not 0 < level < 2:
        raise LdoError(f"{path}: vreg at {level:g} V at the operating point")
    return level


def tone_amplitudes(t, v, start, stop, frequencies=TONE_HZ):
    """Amplitude of each tone in v over [start, stop], by least squares with an offset and a slope."""
    inside = (t >= start) & (t <= stop)
    if np.sum(inside) < 10 * (2 * len(frequencies) + 2):
        raise LdoError(f"too few samples between {start * 1e6:g} and {stop * 1e6:g} us")
    time, value = t[inside], v[inside]
    centred = time - start
    columns = [np.ones_like(time), centred]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * centred), np.cos(2 * np.pi * frequency * centred)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return [float(np.hypot(solution[2 + 2 * k], solution[3 + 2 * k])) for k in range(len(frequencies))]


def rejection(t, vin, vreg, start=TONES_S[0], stop=TONES_S[1]):
    """Rejection in dB at each tone: the tone on vdd_dco over the tone on vreg."""
    applied = tone_amplitudes(t, vin, start, stop)
    for frequency, amplitude in zip(TONE_HZ, applied):
        if abs(amplitude / TONE_V - 1) > 0.05:
            raise LdoError(f"vdd_dco carries {amplitude * 1e3:.3f} mV at {frequency / 1e6:g} MHz, "
                           f"not the {TONE_V * 1e3:g} mV tone")
    seen = tone_amplitudes(t, vreg, start, stop)
    if min(seen) <= 0:
        raise LdoError("vreg carries no tone at all")
    return [20 * np.log10(a / b) for a, b in zip(applied, seen)]


def ramp_curve(t, vin, vreg, start=RAMP_S[0], stop=RAMP_S[1], width=BIN_V):
    """vreg averaged in bins of vdd_dco along the ramp; (vin centres, vreg means), vin falling."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise LdoError(f"no samples on the ramp from {start * 1e6:g} us")
    vin, vreg = vin[inside], vreg[inside]
    if not vin[0] - vin[-1] > 0.3:
        raise LdoError(f"vdd_dco moves from {vin[0]:.3f} to {vin[-1]:.3f} V on the ramp, not down by 0.3 V or more")
    edges = np.arange(vin.max(), vin.min() - width, -width)
    centres, means = [], []
    for high, low in zip(edges[:-1], edges[1:]):
        chosen = (vin <= high) & (vin > low)
        if np.any(chosen):
            centres.append((high + low) / 2)
            means.append(float(np.mean(vreg[chosen])))
    return np.array(centres), np.array(means)


def dc_figures(centres, means, supply, top=RAMP_TOP_V, drop=DROPOUT_V):
    """Rejection at DC (dB), vreg at the corner's supply, and the dropout: the highest vdd_dco at which vreg lies
    more than drop off the line fitted from supply to supply + top, and vdd_dco - vreg there.

    vreg can leave the line upwards too: near the bottom of the supply the amplifier runs out of headroom before
    the pass device does, and its offset moves."""
    span = (centres >= supply) & (centres <= supply + top)
    if np.sum(span) < 5:
        raise LdoError(f"the ramp does not cover {supply:.3f} to {supply + top:.3f} V")
    slope, offset = np.polyfit(centres[span], means[span], 1)
    if slope == 0:
        raise LdoError("vreg does not move with vdd_dco at all")
    near = np.abs(centres - supply) <= BIN_V
    if not np.any(near):
        raise LdoError(f"the ramp does not pass {supply:.3f} V")
    below = np.nonzero((centres < supply) & (np.abs(means - slope * centres - offset) > drop))[0]
    if len(below) == 0:
        raise LdoError(f"vreg never leaves regulation down to {centres.min():.3f} V")
    first = below[0]
    return {"rejection_dc_db": float(-20 * np.log10(abs(slope))),
            "vreg_v": float(np.mean(means[near])),
            "dropout_vin_v": float(centres[first]),
            "dropout_mv": float(1e3 * (centres[first] - means[first]))}


def supply_of(t, vin, start=TONES_S[0], stop=TONES_S[1]):
    """The corner's supply: vdd_dco's mean over the tones, which span whole cycles of both."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise LdoError(f"no samples between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(np.mean(vin[inside]))


def bias_response(frequency, gain):
    """vreg's response to vdd_bias: (V/V at the lowest frequency, the frequency in Hz where it has fallen by 3 dB)."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise LdoError("the vdd_bias run is not a finite response on a rising frequency grid")
    level = gain[0]
    if not level > 0:
        raise LdoError(f"vreg follows vdd_bias by {level:g} V/V at {frequency[0]:g} Hz")
    below = np.nonzero(gain < level / np.sqrt(2))[0]
    if len(below) == 0:
        raise LdoError(f"vreg's response to vdd_bias does not fall by 3 dB up to {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise LdoError("vreg's response to vdd_bias is already 3 dB down at the first point")
    # log-log interpolation between the points either side of the 3 dB level
    fraction = (np.log(level / np.sqrt(2)) - np.log(gain[k - 1])) / (np.log(gain[k]) - np.log(gain[k - 1]))
    return float(level), float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def noise_uv(frequency, density, band=NOISE_BAND_HZ):
    """rms of the density (V/sqrt(Hz)) over band in uV, interpolated on a log grid."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise LdoError(f"the noise run does not cover {band[0]:g} to {band[1]:g} Hz on a rising grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise LdoError("the noise density holds a negative or non-finite value")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2000)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(1e6 * np.sqrt(np.trapezoid(psd, grid)))


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise LdoError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 4 or rows[0] != list(names):
        raise LdoError(f"{path}: not a table of {' and '.join(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise LdoError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise LdoError(f"{path}: rows of other than {len(names)} columns")
    return table[:, 0], table[:, 1]


def read_noise(path):
    return read_columns(path, ("frequency", "onoise_spectrum"))


def figures(folder):
    folder = Path(folder)
    columns = wave.read(folder / "ldo_tran.txt")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise LdoError(f"ldo_tran.txt has no column {', '.join(missing)}")
    t, vin, vreg = columns["time"], columns["v(vin)"], columns["v(vreg)"]
    if t[-1] < RAMP_S[1] * 0.999:
        raise LdoError(f"the run ends at {t[-1] * 1e6:.2f} us, before the ramp's end")

    results = {}
    supply = supply_of(t, vin)
    level = read_level(folder / "ldo_op.txt")
    results["startup_ns"], tail = startup(t, vreg, level)
    results["startup_ns"] *= 1e9
    results["start_tail_mv"] = 1e3 * tail
    tones = (t >= TONES_S[0]) & (t <= TONES_S[1])
    results["ring_ma"] = float(1e3 * np.mean(columns["i(vmeter)"][tones]))
    if not results["ring_ma"] > 0:
        raise LdoError(f"the ring draws {results['ring_ma']:.3f} mA from vreg")
    results["rejection_1mhz_db"], results["rejection_3mhz_db"] = rejection(t, vin, vreg)
    results.update(dc_figures(*ramp_curve(t, vin, vreg), supply))
    results["dropout_margin_mv"] = 1e3 * (supply - results["dropout_vin_v"])
    results["vreg_settled_v"] = level
    results["noise_uv"] = noise_uv(*read_noise(folder / "ldo_noise.txt"))
    results["bias_v_per_v"], corner = bias_response(*read_columns(folder / "ldo_bias.txt", ("frequency", "bias_gain")))
    results["bias_corner_khz"] = 1e-3 * corner
    return results


EXPLAINED = {
    "vreg_v": "vreg with vdd_dco at the corner's supply on the ramp",
    "dropout_mv": f"vdd_dco - vreg where vreg leaves its regulated line by {DROPOUT_V * 1e3:g} mV",
    "dropout_margin_mv": "the corner's supply above the vdd_dco at which regulation is lost",
    "rejection_dc_db": f"slope of vreg on vdd_dco from the corner's supply to {RAMP_TOP_V * 1e3:g} mV above it",
    "rejection_1mhz_db": f"a {TONE_V * 1e3:g} mV tone at 1 MHz on vdd_dco against what reaches vreg",
    "rejection_3mhz_db": "the same at 3 MHz",
    "noise_uv": "vreg's noise from 10 kHz to 31.25 MHz, the ring parked and a resistor drawing its current",
    "startup_ns": f"from enable until vreg stays within {STARTUP_TOLERANCE_V * 1e3:g} mV of its operating point",
    "start_tail_mv": f"vreg over the last {SETTLED_S * 1e9:.0f} ns before the tones less its operating point",
    "vreg_settled_v": "vreg at the operating point with the regulator on and a resistor drawing the ring's current",
    "ring_ma": "the ring's mean current at band 0, fine 0, its largest load",
    "bias_v_per_v": "vreg's move per volt of vdd_bias at 10 Hz, through the reference divider",
    "bias_corner_khz": "where that response has fallen by 3 dB, the reference filter's corner",
}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ldo: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except (LdoError, wave.WaveError) as error:
        print(f"ldo: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
        if name in EXPLAINED:
            print(f"  {name}: {EXPLAINED[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

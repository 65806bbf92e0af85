"""Figures of the fallback bench: correct range, power and ck-to-out delay of kr_presc_static."""

import os
import sys
from pathlib import Path

import numpy as np

from krinor import wave

LOW, MID, HIGH = 0.1, 0.5, 0.9
ANCHOR_HZ = 750e6
FLOOR_HZ = 100e6
MODULI = (5, 4)
WARMUP_PERIODS = 3
MEASURED_PERIODS = 8
# The deck bisects to 25 MHz; a wider gap means its steering and the verdicts here differ.
RESOLUTION_HZ = 30e6


def read_index(path):
    """Rows (file, frequency in Hz, modulus, deck verdict) of the deck's run list."""
    path = Path(path)
    if not path.is_file():
        raise wave.WaveError(f"{path}: no run list")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 4:
            raise wave.WaveError(f"{path}:{number}: expected file, frequency, modulus, verdict")
        try:
            frequency, modulus, verdict = float(words[1]), int(float(words[2])), int(float(words[3]))
        except ValueError:
            raise wave.WaveError(f"{path}:{number}: unparsed row {line!r}") from None
        if frequency <= 0 or modulus not in MODULI or verdict not in (0, 1):
            raise wave.WaveError(f"{path}:{number}: impossible row {line!r}")
        rows.append((words[0], frequency, modulus, bool(verdict)))
    if not rows:
        raise wave.WaveError(f"{path}: no runs listed")
    return rows


def supply(columns):
    vdd = float(np.median(columns["v(vdd)"]))
    if not 0.9 < vdd < 1.5:
        raise wave.WaveError(f"supply reads {vdd:.3f} V")
    return vdd


def column(columns, name):
    if name not in columns:
        raise wave.WaveError(f"no column {name}")
    return columns[name]


def clock_and_start(columns, frequency):
    """ck rising edges and the time en rises, checked against the listed frequency."""
    t = columns["time"]
    vdd = supply(columns)
    ck_rises = wave.require_edges(wave.crossings(t, column(columns, "v(ck)"), MID * vdd), 20, "ck")
    period = float(np.median(np.diff(ck_rises)))
    if abs(period * frequency - 1) > 0.01:
        raise wave.WaveError(f"ck period {period * 1e12:.1f} ps does not match {frequency / 1e6:.3f} MHz")
    en_rises = wave.require_edges(wave.crossings(t, column(columns, "v(en)"), MID * vdd), 1, "en")
    return ck_rises, float(en_rises[0])


def divides(columns, frequency, modulus):
    """True when each output period after the first few holds exactly modulus ck periods at full swing."""
    t = columns["time"]
    out = column(columns, "v(out)")
    vdd = supply(columns)
    ck_rises, start = clock_and_start(columns, frequency)
    out_rises = wave.crossings(t, out, MID * vdd)
    out_rises = out_rises[out_rises > start][WARMUP_PERIODS:]
    if len(out_rises) < MEASURED_PERIODS + 1:
        return False
    if np.any(wave.counts_between(ck_rises, out_rises) != modulus):
        return False
    for begin, end in zip(out_rises[:-1], out_rises[1:]):
        inside = out[(t >= begin) & (t <= end)]
        if inside.max() < HIGH * vdd or inside.min() > LOW * vdd:
            return False
    return True


def correct_range(results):
    """Bottom and top (Hz) of the contiguous range around 750 MHz where every modulus divides.

    results holds (frequency, modulus, verdict). A frequency passes when both moduli ran and
    passed. Zero for both when 750 MHz itself fails. A bottom with no run below it must be the
    floor of the search.
    """
    by_frequency = {}
    for frequency, modulus, verdict in results:
        by_frequency.setdefault(round(frequency), {})[modulus] = verdict
    passes = {}
    for frequency, verdicts in by_frequency.items():
        if verdicts.get(5) is True and 4 not in verdicts:
            raise wave.WaveError(f"{frequency / 1e6:.3f} MHz: divide by 4 never ran")
        passes[frequency] = all(verdicts.get(modulus) is True for modulus in MODULI)

    frequencies = sorted(passes)
    anchors = [f for f in frequencies if abs(f - ANCHOR_HZ) < 1e6]
    if not anchors:
        raise wave.WaveError("no run at 750 MHz")
    anchor = frequencies.index(anchors[0])
    if not passes[frequencies[anchor]]:
        return 0.0, 0.0

    top = anchor
    while top + 1 < len(frequencies) and passes[frequencies[top + 1]]:
        top += 1
    bottom = anchor
    while bottom > 0 and passes[frequencies[bottom - 1]]:
        bottom -= 1
    if top + 1 < len(frequencies) and frequencies[top + 1] - frequencies[top] > RESOLUTION_HZ:
        raise wave.WaveError(f"top of range unresolved between {frequencies[top] / 1e6:.1f} "
                             f"and {frequencies[top + 1] / 1e6:.1f} MHz")
    if bottom == 0 and abs(frequencies[bottom] - FLOOR_HZ) > 1e6:
        raise wave.WaveError(f"no run below {frequencies[bottom] / 1e6:.1f} MHz, bottom of range not found")
    if bottom > 0 and frequencies[bottom] - frequencies[bottom - 1] > RESOLUTION_HZ:
        raise wave.WaveError(f"bottom of range unresolved between {frequencies[bottom - 1] / 1e6:.1f} "
                             f"and {frequencies[bottom] / 1e6:.1f} MHz")
    return float(frequencies[bottom]), float(frequencies[top])


def power_and_delay(columns, frequency):
    """Counter supply power (W) over whole output periods, and ck-to-out delay (s) of out rising."""
    t = columns["time"]
    vdd = supply(columns)
    current = column(columns, "i(vdut)")
    ck_rises, start = clock_and_start(columns, frequency)
    out_rises = wave.crossings(t, column(columns, "v(out)"), MID * vdd)
    out_rises = out_rises[out_rises > start][WARMUP_PERIODS:]
    wave.require_edges(out_rises, MEASURED_PERIODS + 1, "out")
    begin, end = out_rises[0], out_rises[MEASURED_PERIODS]

    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    drawn = -np.interp(times, t, current)
    power = vdd * np.trapezoid(drawn, times) / (end - begin)
    if power <= 0:
        raise wave.WaveError(f"counter supply delivers {power * 1e3:.3f} mW")

    launches = np.searchsorted(ck_rises, out_rises[:MEASURED_PERIODS + 1]) - 1
    if np.any(launches < 0):
        raise wave.WaveError("out rises before the first ck edge")
    delays = out_rises[:MEASURED_PERIODS + 1] - ck_rises[launches]
    if np.ptp(delays) > 5e-12 or delays.max() > 0.8 / frequency:
        raise wave.WaveError(f"ck-to-out delay unclear, {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps")
    return float(power), float(delays.mean())


def main(folder):
    folder = Path(folder)
    rows = read_index(folder / "fallback_runs.txt")

    results, notes = [], []
    for name, frequency, modulus, deck_verdict in rows:
        columns = wave.read(folder / name)
        verdict = divides(columns, frequency, modulus)
        results.append((frequency, modulus, verdict))
        if abs(frequency - ANCHOR_HZ) < 1e6:
            out = wave.crossings(columns["time"], column(columns, "v(out)"), MID * supply(columns))
            wave.require_edges(out, 1, f"out at 750 MHz, divide by {modulus}")
        line = f"{name} {frequency / 1e6:9.3f} MHz  /{modulus}  {'pass' if verdict else 'fail'}"
        if verdict != deck_verdict:
            line += "  (the deck's own check disagreed)"
        notes.append(line)
    bottom, top = correct_range(results)
    power, delay = power_and_delay(wave.read(folder / "fallback_power.txt"), 1e9)
    (folder / "fallback_summary.txt").write_text("\n".join(notes) + "\n")

    print(f"f_max_mhz = {top / 1e6:.1f}")
    print(f"f_min_mhz = {bottom / 1e6:.1f}")
    print(f"f_min_at_floor = {int(abs(bottom - FLOOR_HZ) < 1e6)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"delay_ps = {delay * 1e12:.1f}")


if __name__ == "__main__":
    here = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not here:
        sys.exit("fallback: no run folder (set SIGNOFF_DIR)")
    try:
        main(here)
    except wave.WaveError as error:
        sys.exit(f"fallback: {error}")

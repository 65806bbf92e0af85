"""Figures of the nor bench: correct range, power and delay of kr_presc_nor."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from krinor import wave

# ck rises after en up to and including the one that launches the first out rise
START_EDGES = 2
SKIPPED_PERIODS = 1
CHECKED_PERIODS = 8
SWING = 0.1
CLOCK_SWING = 0.2
CENTRE_MHZ = 1000
FLOOR_MHZ = 1
CEILING_MHZ = 8000
NAMED_MHZ = (500, 750, 1000, 1250, 1500)
COLUMNS = ("time", "v(vdd)", "v(ck)", "v(en)", "v(out)", "i(vnor)")

RUN_NAME = re.compile(r"nor_(\d+(?:\.\d+)?)_([45])\.txt$")


def levels(columns):
    """Supply voltage and the time en rises."""
    supply = float(np.median(columns["v(vdd)"]))
    if supply < 0.5:
        raise wave.WaveError(f"supply reads {supply:.3f} V")
    enable = wave.crossings(columns["time"], columns["v(en)"], supply / 2, "rise")
    return supply, wave.require_edges(enable, 1, "en")[0]


def check(columns, modulus):
    """Judge one run at one modulus.

    Returns (ok, reason, delay, power): delay is the mean ck-to-out rise delay and power the
    supply power over the checked periods, both None unless ok.
    """
    t = columns["time"]
    supply, enable = levels(columns)
    level = supply / 2
    ck = wave.require_edges(wave.crossings(t, columns["v(ck)"], level, "rise"), 2, "ck")
    out = wave.crossings(t, columns["v(out)"], level, "rise")

    clocked = ck[ck > enable]
    if len(out) < SKIPPED_PERIODS + CHECKED_PERIODS + 1:
        return False, f"{len(out)} out rises", None, None
    if len(clocked) <= START_EDGES:
        return False, "too few ck rises after en", None, None
    if not clocked[START_EDGES - 1] < out[0] < clocked[START_EDGES]:
        late = np.sum(clocked < out[0])
        return False, f"first out rise after ck rise {late}, not {START_EDGES}", None, None

    checked = out[SKIPPED_PERIODS:]
    counts = wave.counts_between(ck, checked)
    if np.any(counts != modulus):
        return False, f"periods of {sorted(set(counts.tolist()))} ck cycles", None, None

    v = columns["v(out)"]
    for start, stop in zip(checked[:-1], checked[1:]):
        inside = v[(t >= start) & (t < stop)]
        if inside.max() < (1 - SWING) * supply or inside.min() > SWING * supply:
            return False, f"out not full swing in the period from {start:.4g} s", None, None

    launches = np.arange(SKIPPED_PERIODS, len(out)) * modulus + START_EDGES - 1
    launches = launches[launches < len(clocked)]
    delay = float(np.mean(checked[: len(launches)] - clocked[launches]))

    span = (t >= checked[0]) & (t <= checked[-1])
    current = -columns["i(vnor)"][span]
    power = float(np.trapezoid(current, t[span]) / (checked[-1] - checked[0]) * supply)
    return True, "", delay, power


def clock_swings(columns):
    """Whether the bench's ck reaches 80 % and 20 % of the supply in every cycle after en.

    Returns (ok, reason). A run that fails here says nothing about the counter.
    """
    t, v = columns["time"], columns["v(ck)"]
    supply, enable = levels(columns)
    rises = wave.crossings(t, v, supply / 2, "rise")
    rises = rises[rises > enable]
    if len(rises) < 2:
        return False, f"{len(rises)} ck rises after en"
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = v[(t >= start) & (t < stop)]
        if inside.max() < (1 - CLOCK_SWING) * supply or inside.min() > CLOCK_SWING * supply:
            return False, f"ck from {inside.min():.3f} to {inside.max():.3f} V in the cycle from {start:.4g} s"
    return True, ""


def correct_range(passing):
    """Ends of the contiguous run of passing frequencies that holds the centre.

    passing maps frequency in MHz to True or False. Returns (f_min, f_max). An end that is
    the last frequency run that way must be the floor or the ceiling of the walk.
    """
    if passing.get(CENTRE_MHZ) is not True:
        raise wave.WaveError(f"no correct division at {CENTRE_MHZ} MHz")
    frequencies = sorted(passing)
    centre = frequencies.index(CENTRE_MHZ)
    low = high = centre
    while low > 0 and passing[frequencies[low - 1]]:
        low -= 1
    while high < len(frequencies) - 1 and passing[frequencies[high + 1]]:
        high += 1
    if low == 0 and frequencies[low] != FLOOR_MHZ:
        raise wave.WaveError(f"no run below {frequencies[low]:g} MHz, bottom of range not found")
    if high == len(frequencies) - 1 and frequencies[high] != CEILING_MHZ:
        raise wave.WaveError(f"no run above {frequencies[high]:g} MHz, top of range not found")
    return frequencies[low], frequencies[high]


def runs(folder):
    """Files of the search by frequency in MHz, each with both moduli."""
    found = {}
    for path in sorted(Path(folder).glob("nor_*.txt")):
        match = RUN_NAME.search(path.name)
        if not match:
            raise wave.WaveError(f"{path.name}: not a run of the search")
        found.setdefault(float(match.group(1)), {})[int(match.group(2))] = path
    if not found:
        raise wave.WaveError(f"{folder}: no runs of the search")
    for frequency, moduli in found.items():
        if set(moduli) != {4, 5}:
            raise wave.WaveError(f"{frequency:g} MHz: runs for moduli {sorted(moduli)} only")
    missing = [frequency for frequency in NAMED_MHZ if frequency not in found]
    if missing:
        raise wave.WaveError(f"no runs at {', '.join(map(str, missing))} MHz")
    return found


def read(path):
    """Columns of one run, with every signal that the checks use."""
    columns = wave.read(path)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise wave.WaveError(f"{Path(path).name}: no column {', '.join(missing)}")
    return columns


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("nor: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = runs(folder)
        passing, clock_failed, centre = {}, set(), {}
        for frequency in sorted(found):
            verdicts = []
            for modulus in (4, 5):
                columns = read(found[frequency][modulus])
                ok, reason = clock_swings(columns)
                if ok:
                    ok, reason, delay, power = check(columns, modulus)
                else:
                    clock_failed.add(frequency)
                verdicts.append(ok)
                print(f"# {frequency:g} MHz /{modulus}: {'ok' if ok else reason}", file=sys.stderr)
                if frequency == CENTRE_MHZ and ok:
                    centre[modulus] = (delay, power)
            passing[frequency] = all(verdicts)
        f_min, f_max = correct_range(passing)
    except wave.WaveError as error:
        print(f"nor: {error}", file=sys.stderr)
        return 1

    below = [frequency for frequency in passing if frequency < f_min]
    above = [frequency for frequency in passing if frequency > f_max]
    print(f"f_min_mhz = {f_min:g}")
    print(f"f_min_at_floor = {int(not below)}")
    print(f"f_min_by_clock = {int(bool(below) and max(below) in clock_failed)}")
    print(f"f_max_mhz = {f_max:g}")
    print(f"f_max_at_ceiling = {int(not above)}")
    print(f"f_max_by_clock = {int(bool(above) and min(above) in clock_failed)}")
    print(f"power_mw = {max(power for _, power in centre.values()) * 1e3:.4g}")
    print(f"delay_ps = {max(delay for delay, _ in centre.values()) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

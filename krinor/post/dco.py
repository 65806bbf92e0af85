"""Figures of the dco bench: range, band overlap, band choice, fine step, power and supply pushing."""

import os
import sys
from pathlib import Path

import numpy as np

BANDS = 64
FINE_FULL = 127
FINE_MID = 64
TARGETS_MHZ = (750, 1000)


class TableError(Exception):
    """A sweep file that is missing, garbled or incomplete."""


def read_rows(path, names):
    """Rows of a whitespace table whose first line is exactly the given column names."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise TableError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} fields, {len(names)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line {' '.join(words)!r}") from None
        if not all(np.isfinite(values)):
            raise TableError(f"{path}:{number}: a value is not a number")
        rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def band_table(rows):
    """Arrays (f at fine 0, f at fine 127, power at fine 0) by band, from the sweep rows."""
    f0 = np.full(BANDS, np.nan)
    f127 = np.full(BANDS, np.nan)
    power = np.full(BANDS, np.nan)
    for band, fine, f_mhz, p_mw in rows:
        if band != int(band) or not 0 <= band < BANDS or fine not in (0, FINE_FULL):
            raise TableError(f"unexpected code band {band:g}, fine {fine:g}")
        band = int(band)
        target = f0 if fine == 0 else f127
        if not np.isnan(target[band]):
            raise TableError(f"band {band}, fine {fine:g} measured twice")
        if f_mhz <= 0:
            raise TableError(f"band {band}, fine {fine:g}: frequency {f_mhz:g} MHz")
        target[band] = f_mhz
        if fine == 0:
            power[band] = p_mw
    missing = [band for band in range(BANDS) if np.isnan(f0[band]) or np.isnan(f127[band])]
    if missing:
        raise TableError(f"bands without both fine codes: {missing}")
    return f0, f127, power


def fine_ranges(f0, f127):
    """Fine range of each band in MHz; every band must lower its frequency as fine rises."""
    span = np.asarray(f0) - np.asarray(f127)
    wrong = np.nonzero(span <= 0)[0]
    if len(wrong):
        raise TableError(f"fine code does not lower the frequency in bands {wrong.tolist()}")
    return span


def overlaps_pct(f0, f127):
    """Overlap of bands b and b+1 as a share of band b's fine range, in percent.

    Band b is the lower code and has the larger fine range, so this is the stricter of
    the two ways to read "the lower band".
    """
    f0, f127 = np.asarray(f0, float), np.asarray(f127, float)
    span = fine_ranges(f0, f127)
    return 100.0 * (f0[1:] - f127[:-1]) / span[:-1]


def choose_band(f0, f127, target):
    """Band whose fine range holds target nearest its mid-scale, else the band with the nearest mid-scale.

    Returns (band, held).
    """
    f0, f127 = np.asarray(f0, float), np.asarray(f127, float)
    distance = np.abs((f0 + f127) / 2 - target)
    held = (f127 <= target) & (target <= f0)
    if held.any():
        return int(np.argmin(np.where(held, distance, np.inf))), True
    return int(np.argmin(distance)), False


def mid_results(rows, band):
    """Frequency and power at mid-scale fine, and the supply pushing in MHz per 10 mV."""
    by_step = {}
    for row_band, fine, step_mv, f_mhz, p_mw in rows:
        if row_band != band or fine != FINE_MID:
            raise TableError(f"mid-scale run at band {row_band:g}, fine {fine:g}, not band {band}, fine {FINE_MID}")
        if step_mv in by_step:
            raise TableError(f"supply step {step_mv:g} mV measured twice")
        if f_mhz <= 0:
            raise TableError(f"mid-scale frequency {f_mhz:g} MHz")
        by_step[step_mv] = (f_mhz, p_mw)
    if sorted(by_step) != [-10.0, 0.0, 10.0]:
        raise TableError(f"supply steps {sorted(by_step)} mV, not -10, 0 and 10")
    pushing = (by_step[10.0][0] - by_step[-10.0][0]) / 2
    return by_step[0.0][0], by_step[0.0][1], pushing


def write_table(path, f0, f127, power):
    with open(path, "w") as table:
        table.write("band,f_fine0_mhz,f_fine127_mhz,p_fine0_mw\n")
        for band in range(BANDS):
            table.write(f"{band},{f0[band]:.3f},{f127[band]:.3f},{power[band]:.4f}\n")


def figures(folder):
    folder = Path(folder)
    f0, f127, power = band_table(read_rows(folder / "dco_sweep.txt", ("band", "fine", "f_mhz", "p_mw")))
    span = fine_ranges(f0, f127)
    overlap = overlaps_pct(f0, f127)

    chosen = {}
    for target in TARGETS_MHZ:
        band, held = choose_band(f0, f127, target)
        if not held:
            print(f"note: no band holds {target} MHz, band {band} is the nearest", file=sys.stderr)
        chosen[target] = band
    band_1000 = chosen[1000]
    f_mid, p_mid, pushing = mid_results(
        read_rows(folder / "dco_mid.txt", ("band", "fine", "dvdd_mv", "f_mhz", "p_mw")), band_1000)

    write_table(folder / "dco_table.csv", f0, f127, power)
    worst = int(np.argmin(overlap))
    return {
        "f_min_mhz": f127[BANDS - 1],
        "f_max_mhz": f0[0],
        "overlap_min_pct": overlap[worst],
        "overlap_worst_band": worst,
        "band_750": chosen[750],
        "band_1000": band_1000,
        "fine_range_1000_mhz": span[band_1000],
        "fine_step_mhz": span[band_1000] / FINE_FULL,
        "f_mid_1000_mhz": f_mid,
        "power_mw": p_mid,
        "push_mhz_per_10mv": pushing,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dco: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = figures(folder)
    except TableError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Glitch bench figures: narrowest spine pulse, ring duty, switch time and output-path power.

Each spine pulse is judged against the output period of its moment: the ring
cycle that contains it (ck shifted by the path delay) while the ring is
selected, the reference period on bypass, and the shorter of the two within a
switch window after a sel_ring edge. Pulses that begin while rst_n is low are
left out, since the reset may cut a pulse short.
"""

import os
import sys
from pathlib import Path

import numpy as np

from krinor import wave

WAVES = "glitch.txt"

# a handshake takes at most two reference falling edges each way, plus a few ring cycles
SWITCH_REF_PERIODS = 3.0

# ring cycles this close to a band code edge are not steady
BAND_SETTLE = 10e-9

MIN_STEADY_CYCLES = 20


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name:
            return values
    raise wave.WaveError(f"no column {name} in the waveform file")


def low_intervals(t, v, level):
    """(start, end) of each stretch with v below level, open ends at the run's limits."""
    rises = wave.crossings(t, v, level, "rise")
    falls = wave.crossings(t, v, level, "fall")
    starts = list(falls)
    if v[0] < level:
        starts.insert(0, t[0])
    spans = []
    for start in starts:
        later = rises[rises > start]
        spans.append((start, later[0] if len(later) else t[-1]))
    return spans


def spine_pulses(rises, falls):
    """Complete high and low pulses as (start, end), in time order."""
    edges = np.sort(np.concatenate([rises, falls]))
    return list(zip(edges[:-1], edges[1:]))


def period_at(clock_rises, time):
    """Period of the clock cycle that contains time, or nan outside the clock's edges."""
    index = np.searchsorted(clock_rises, time, side="right")
    if index == 0 or index == len(clock_rises):
        return np.nan
    return float(clock_rises[index] - clock_rises[index - 1])


def path_delay(clock_rises, output_rises):
    """Median lag of each output rise behind the last clock rise before it."""
    index = np.searchsorted(clock_rises, output_rises, side="right") - 1
    valid = index >= 0
    if not np.any(valid):
        raise wave.WaveError("no spine rise follows a ring clock rise")
    return float(np.median(output_rises[valid] - clock_rises[index[valid]]))


def overlaps(start, end, spans):
    return any(start < span_end and end > span_start for span_start, span_end in spans)


def figures(columns):
    t = columns["time"]
    ck, ref = column(columns, "v(ck)"), column(columns, "v(ref)")
    sel, rst_n = column(columns, "v(sel_ring)"), column(columns, "v(rst_n)")
    spine = column(columns, "v(spine)")
    supply, current = column(columns, "v(vdd_path)"), column(columns, "i(vpath)")
    band = [values for key, values in sorted(columns.items()) if key.lower().startswith("v(band")]

    vdd = float(np.median(supply))
    if vdd <= 0:
        raise wave.WaveError(f"output-path supply reads {vdd} V")
    level = vdd / 2

    ck_rises = wave.require_edges(wave.crossings(t, ck, level, "rise"), 2 * MIN_STEADY_CYCLES, "ring clock ck")
    ref_rises = wave.require_edges(wave.crossings(t, ref, level, "rise"), 3, "reference")
    sel_rises = wave.require_edges(wave.crossings(t, sel, level, "rise"), 1, "sel_ring")
    sel_falls = wave.crossings(t, sel, level, "fall")
    spine_rises = wave.require_edges(wave.crossings(t, spine, level, "rise"), 2 * MIN_STEADY_CYCLES, "spine")
    spine_falls = wave.require_edges(wave.crossings(t, spine, level, "fall"), 2 * MIN_STEADY_CYCLES, "spine")
    band_edges = np.sort(np.concatenate([wave.crossings(t, bit, level, "both") for bit in band] or [np.array([])]))

    ref_period = float(np.median(np.diff(ref_rises)))
    window = SWITCH_REF_PERIODS * ref_period
    resets = low_intervals(t, rst_n, level)
    switches = [(edge, edge + window) for edge in np.sort(np.concatenate([sel_rises, sel_falls]))]

    # steady ring spans: selected, past the switch window, away from band edges and reset
    steady = []
    for rise in sel_rises:
        later = sel_falls[sel_falls > rise]
        stop = later[0] if len(later) else t[-1]
        steady.append((rise + window, stop))
    quiet = [(edge - BAND_SETTLE, edge + BAND_SETTLE) for edge in band_edges]

    def steady_cycle(begin, end):
        return (any(begin >= lo and end <= hi for lo, hi in steady)
                and not overlaps(begin, end, quiet) and not overlaps(begin, end, resets))

    # ring cycles are matched to spine pulses across the path delay
    steady_rises = np.array([rise for rise in spine_rises if any(lo <= rise <= hi for lo, hi in steady)])
    wave.require_edges(steady_rises, MIN_STEADY_CYCLES, "spine while the ring is steadily selected")
    delay = path_delay(ck_rises, steady_rises)

    # narrowest pulse as a share of its period
    shares = []
    for start, end in spine_pulses(spine_rises, spine_falls):
        if overlaps(start, end, resets):
            continue
        middle = 0.5 * (start + end)
        ring_period = period_at(ck_rises + delay, middle)
        ring_selected = np.interp(middle, t, sel) > level
        if overlaps(start, end, switches):
            period = np.nanmin([ring_period, ref_period])
        elif ring_selected and np.isfinite(ring_period):
            period = ring_period
        else:
            period = ref_period
        shares.append(100.0 * (end - start) / period)
    if not shares:
        raise wave.WaveError("no spine pulse outside reset")
    min_pulse_pct = min(shares)

    duties = []
    for begin, end in zip(spine_rises[:-1], spine_rises[1:]):
        if not steady_cycle(begin, end):
            continue
        fall = spine_falls[(spine_falls > begin) & (spine_falls < end)]
        if len(fall) != 1:
            raise wave.WaveError(f"spine cycle at {begin:.4e} s has {len(fall)} falling edges")
        duties.append(100.0 * (fall[0] - begin) / (end - begin))
    if len(duties) < MIN_STEADY_CYCLES:
        raise wave.WaveError(f"{len(duties)} steady ring cycles on the spine, at least {MIN_STEADY_CYCLES} needed")

    # bypass to ring: first spine rise followed by a ring-length cycle
    switch_times = []
    for rise in sel_rises:
        after = spine_rises[spine_rises > rise]
        short = np.nonzero(np.diff(after) < 0.5 * ref_period)[0]
        if not len(short):
            raise wave.WaveError(f"no ring pulse on the spine after sel_ring rose at {rise:.4e} s")
        switch_times.append(after[short[0]] - rise)

    # power over whole spine cycles of the first steady ring span, before any band edge
    first_start, first_stop = steady[0]
    later_bands = band_edges[band_edges > first_start]
    if len(later_bands):
        first_stop = min(first_stop, later_bands[0] - BAND_SETTLE)
    cycle_edges = spine_rises[(spine_rises >= first_start) & (spine_rises <= first_stop)]
    wave.require_edges(cycle_edges, MIN_STEADY_CYCLES + 1, "spine in the first steady ring span")
    grid = np.linspace(cycle_edges[0], cycle_edges[-1], 20 * len(cycle_edges))
    power = -np.interp(grid, t, supply * current)
    power_mw = 1e3 * float(np.trapezoid(power, grid) / (grid[-1] - grid[0]))

    return {
        "min_pulse_pct": min_pulse_pct,
        "duty_pct_min": min(duties),
        "duty_pct_max": max(duties),
        "switch_ns": 1e9 * max(switch_times),
        "power_mw": power_mw,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("glitch: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(wave.read(Path(folder) / WAVES))
    except wave.WaveError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Glitch bench figures: narrowest spine pulse, ring duty, switch time and output-path power.

Each spine pulse is judged against the output period of its moment: the ring
cycle that contains it (ck shifted by the path delay) while the ring is
selected, the reference period on bypass, and the shorter of the two within a
switch window after a sel_ring edge. rst_n clears the multiplexer
asynchronously, so a high pulse under way when rst_n falls is cut short and
ends while rst_n is low. Only such pulses are left out. A pulse that begins
while rst_n is low is a glitch of the cleared multiplexer and is judged.

The spine must also carry the selected clock through the whole run. After each
sel_ring edge and each reset release the selected clock must reach the spine
within the switch window, and from then until the next edge its rises must
come at 0.8 to 1.25 times the selected clock's period, with no longer gap.
Stretches without a reference on bypass are left out. A run that breaks this
reports min_pulse_pct = 0.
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

# spine periods accepted against the selected clock's
PERIOD_LOW, PERIOD_HIGH = 0.8, 1.25

# a reference pulse on the spine is at least this share of its period
REF_PULSE_SHARE = 0.25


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
    """Complete pulses as (start, end, high), in time order."""
    edges = np.sort(np.concatenate([rises, falls]))
    starts_high = np.isin(edges, rises)
    return [(start, end, bool(high)) for start, end, high in zip(edges[:-1], edges[1:], starts_high[:-1])]


def cut_by_reset(start, end, high, resets):
    """A high pulse under way when rst_n falls that ends while it is still low."""
    return high and any(start < span_start < end <= span_end for span_start, span_end in resets)


def reference_losses(ref_rises, ref_period):
    """Stretches with no reference rise, from half a period after the last one to just before the next."""
    gaps = np.nonzero(np.diff(ref_rises) > 1.5 * ref_period)[0]
    return [(ref_rises[k] + 0.5 * ref_period, ref_rises[k + 1] - 0.1 * ref_period) for k in gaps]


def without(span, holes):
    """Parts of span outside the holes."""
    parts = [span]
    for hole_start, hole_end in holes:
        kept = []
        for start, end in parts:
            if hole_end <= start or hole_start >= end:
                kept.append((start, end))
                continue
            if hole_start > start:
                kept.append((start, hole_start))
            if hole_end < end:
                kept.append((hole_end, end))
        parts = kept
    return parts


def overlap(span, holes):
    return sum(max(0.0, min(span[1], end) - max(span[0], start)) for start, end in holes)


def clock_faults(t, sel, level, resets, spine_rises, spine_falls, ring_rises, ref_rises, ref_period, window):
    """Stretches in which the spine does not carry the selected clock, as messages."""
    losses = reference_losses(ref_rises, ref_period)
    sel_edges = [edge for edge in wave.crossings(t, sel, level, "both")
                 if not any(lo <= edge < hi for lo, hi in resets)]
    releases = [hi for lo, hi in resets if hi < t[-1]]
    starts = sorted(sel_edges + releases)
    stops = sorted(starts + [lo for lo, hi in resets if lo > t[0]] + [t[-1]])

    def ring_period(time):
        index = int(np.clip(np.searchsorted(ring_rises, time, side="right"), 1, len(ring_rises) - 1))
        return float(ring_rises[index] - ring_rises[index - 1])

    def arrival(begin, stop, ring):
        later = spine_rises[(spine_rises > begin) & (spine_rises < stop)]
        for k, rise in enumerate(later):
            if ring:
                if k + 1 < len(later) and later[k + 1] - rise < 0.5 * ref_period:
                    return rise
                continue
            fall = spine_falls[spine_falls > rise]
            if len(fall) and fall[0] - rise >= REF_PULSE_SHARE * ref_period:
                return rise
        return None

    faults = []
    for begin in starts:
        ring = np.interp(begin + 1e-12, t, sel) > level
        name = "ring" if ring else "reference"
        stop = next(edge for edge in stops if edge > begin)
        deadline = begin + window
        if not ring:
            deadline += overlap((begin, deadline), losses)
        # out of reset the reference passes at once
        next_ref = ref_rises[ref_rises > begin]
        if begin in releases and not ring and len(next_ref):
            deadline = next_ref[0] + REF_PULSE_SHARE * ref_period
        first = arrival(begin, min(stop, deadline), ring)
        if first is None:
            if stop > deadline:
                faults.append(f"no {name} clock on the spine within {1e9 * (deadline - begin):.1f} ns "
                              f"after {1e9 * begin:.1f} ns")
            continue
        phases = [(first, stop)] if ring else without((first, stop), losses)
        for lo, hi in phases:
            expected = ring_rises if ring else ref_rises
            period = ring_period if ring else (lambda time: ref_period)
            rises = spine_rises[(spine_rises >= lo) & (spine_rises <= hi)]
            due = expected[(expected >= lo) & (expected <= hi - 0.1 * period(hi))]
            where = f"{name} clock from {1e9 * lo:.1f} to {1e9 * hi:.1f} ns"
            if len(due) and not len(rises):
                faults.append(f"no spine pulse in the {where}")
                continue
            marks = np.concatenate([[lo], rises, [hi]])
            for k, (early, late) in enumerate(zip(marks[:-1], marks[1:])):
                share = (late - early) / period(0.5 * (early + late))
                whole = 0 < k < len(marks) - 2
                if share > PERIOD_HIGH or (whole and share < PERIOD_LOW):
                    faults.append(f"spine period at {1e9 * early:.1f} ns is {share:.2f} of the {where}")
                    break
    return faults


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


def figures(columns, faults=None):
    """The figures, with messages for clock faults appended to faults when it is a list."""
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
    for start, end, high in spine_pulses(spine_rises, spine_falls):
        if cut_by_reset(start, end, high, resets):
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

    # selected clock on the spine throughout
    found = clock_faults(t, sel, level, resets, spine_rises, spine_falls, ck_rises + delay, ref_rises + delay,
                         ref_period, window)
    if found:
        min_pulse_pct = 0.0
    if faults is not None:
        faults.extend(found)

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
    faults = []
    try:
        values = figures(wave.read(Path(folder) / WAVES), faults)
    except wave.WaveError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"glitch: {fault}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

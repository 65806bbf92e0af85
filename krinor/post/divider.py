"""Divider bench figures: ratio errors, prescaler path delays, ck-to-div delay and counter power."""

import os
import sys
from pathlib import Path

import numpy as np

from krinor import wave

# One waveform file for each ck frequency, written by benches/divider.sp.
RUNS = {"divider_1000.txt": 1.0e9, "divider_750.txt": 750e6}
POWER_RUN = "divider_1000.txt"

CODE_BITS = ("m2", "m1", "m0", "s2", "s1", "s0")

# A code may not change this close to a div rising edge, because the counters
# load it about one ck period before that edge.
GUARD_BEFORE = 3e-9
GUARD_AFTER = 1e-9

# Periods checked in each run, as the deck sets them: N, then the ck rising edges
# (counted from the first, at one ck period) that open the segment's first period
# and close its last. The first period after reset (ck edges 23 to 39) is left out.
SCHEDULE = (
    (12, 39, 63),
    (13, 63, 76),
    (14, 76, 90),
    (15, 90, 105),
    (16, 105, 137),
    (12, 137, 149),
    (13, 149, 162),
    (14, 162, 176),
    (15, 176, 191),
    (16, 191, 223),
    (12, 223, 235),
    (13, 235, 248),
    (15, 248, 263),
    (14, 263, 277),
)


def column(table, name):
    """One named column, or WaveError naming what is missing."""
    if name not in table:
        raise wave.WaveError(f"no column {name}")
    return table[name]


def ratio(m, s):
    """Division ratio of the program count M and swallow count S."""
    return 4 * m + s


def codes_at(t, bits, times, level):
    """N set by the m and s buses at each of the given times."""
    values = {}
    for name in CODE_BITS:
        v = np.interp(times, t, bits[name])
        values[name] = (v > level).astype(int)
    m = 4 * values["m2"] + 2 * values["m1"] + values["m0"]
    s = 4 * values["s2"] + 2 * values["s1"] + values["s0"]
    return ratio(m, s)


def code_changes(t, bits, level):
    """Times at which any m or s bit crosses level."""
    return np.sort(np.concatenate([wave.crossings(t, bits[name], level, "both") for name in CODE_BITS]))


def expected_ratios(openings, change_times, ratio_at):
    """N on the buses for each period opened at the given times.

    The counters load M and S at the terminal count, one ck period before the div
    rising edge that opens a period. A code written during a period therefore
    leaves that period at its old N and sets the next one, so each period is held
    to the N on the buses at its opening edge. A code change within the guard
    window around an opening edge cannot be placed in either period and is an error.
    """
    starts = np.asarray(openings, float)
    changes = np.asarray(change_times, float)
    for start in starts:
        near = changes[(changes > start - GUARD_BEFORE) & (changes < start + GUARD_AFTER)]
        if near.size:
            raise wave.WaveError(f"code changes at {near[0] * 1e9:.3f} ns, too close to the div edge at {start * 1e9:.3f} ns")
    return ratio_at(starts)


def scheduled_periods(schedule):
    """Opening ck edge and N of every period in the schedule, in order."""
    openings, ratios = [], []
    end = None
    for n, start, stop in schedule:
        if end is not None and start != end:
            raise ValueError(f"schedule segment at ck edge {start} does not follow the one ending at {end}")
        if n < 1 or stop <= start or (stop - start) % n:
            raise ValueError(f"schedule segment N = {n} from ck edge {start} to {stop} is not whole periods")
        openings += range(start, stop, n)
        ratios += [n] * ((stop - start) // n)
        end = stop
    return np.array(openings, int), np.array(ratios, int)


def ck_edge_index(ck_rises, times):
    """Number of ck rising edges at or before each time: a div edge's index names the ck edge that moved it."""
    return np.searchsorted(np.asarray(ck_rises, float), times, side="right")


def ratio_errors(ck_rises, div_rises, schedule):
    """Number of scheduled periods that are missing or of the wrong length, and the number scheduled.

    A period is right when div rises after its opening ck edge and after its
    closing ck edge, N edges later, and not in between. A divider that stops or
    slips a cycle therefore fails every period it misses, whatever it does after.
    """
    openings, ratios = scheduled_periods(schedule)
    moved = ck_edge_index(ck_rises, div_rises)
    found = set(moved.tolist())
    errors = 0
    for start, n in zip(openings, ratios):
        between = np.count_nonzero((moved > start) & (moved < start + n))
        if start not in found or start + n not in found or between:
            errors += 1
    return errors, len(ratios)


def previous(edges, times):
    """For each time, the last edge at or before it (nan where there is none)."""
    edges = np.asarray(edges, float)
    places = np.searchsorted(edges, times, side="right") - 1
    out = np.full(len(times), np.nan)
    ok = places >= 0
    out[ok] = edges[places[ok]]
    return out


def path_delays(ck_rises, source_edges, input_edges):
    """Delay from the ck edge that moves a prescaler output to that output's crossing at the flop input.

    Each crossing of the flop input is traced to the last crossing of the source
    (in the same direction) before it, and that to the last ck rising edge before it.
    """
    source = previous(source_edges, input_edges)
    ck = previous(ck_rises, source)
    delays = np.asarray(input_edges, float) - ck
    return delays[np.isfinite(delays)]


def level_at(t, v, times, level):
    """Whether v is above level at each of the given times."""
    return np.interp(times, t, v) > level


def delays_by_mode(table, level, ck_rises):
    """Largest ck-to-flop-input delay through each prescaler, split by the selected prescaler."""
    t = table["time"]
    nor_selected = column(table, "v(xcnt.use_nor)")
    flop_input = column(table, "v(xcnt.dr)")
    worst = {}
    for edge in ("rise", "fall"):
        crossings = wave.crossings(t, flop_input, level, edge)
        on_nor = level_at(t, nor_selected, crossings, level)
        for name, source, chosen in (("nor", "v(pn)", on_nor), ("static", "v(ps)", ~on_nor)):
            source_edges = wave.crossings(t, column(table, source), level, edge)
            delays = path_delays(ck_rises, source_edges, crossings[chosen])
            if delays.size:
                worst[name] = max(worst.get(name, 0.0), float(delays.max()))
    return worst


def ck_to_div(ck_rises, div_rises):
    """Delay from each div rising edge's ck edge to the div edge."""
    div_rises = np.asarray(div_rises, float)
    ck = previous(ck_rises, div_rises)
    delays = div_rises - ck
    return delays[np.isfinite(delays)]


def mode_step(delays, on_nor):
    """Difference of the mean ck-to-div delay with the NOR prescaler selected and with the static one."""
    delays, on_nor = np.asarray(delays, float), np.asarray(on_nor, bool)
    if not on_nor.any() or on_nor.all():
        raise wave.WaveError("div edges in only one mode")
    return float(delays[on_nor].mean() - delays[~on_nor].mean())


def mean_power(t, current, supply, start, stop):
    """Mean supply power between two times, from the source current (negative into the circuit)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise wave.WaveError("no samples in the power window")
    energy = np.trapezoid(-current[inside] * supply[inside], t[inside])
    return energy / (t[inside][-1] - t[inside][0])


def nor_mode_power(table, level, div_rises):
    """Counter power over whole div periods with the NOR prescaler selected and the static one stopped."""
    t = table["time"]
    selected = level_at(t, column(table, "v(xcnt.use_nor)"), div_rises, level)
    static_on = level_at(t, column(table, "v(en_static)"), div_rises, level)
    inside = np.asarray(div_rises)[selected & ~static_on]
    wave.require_edges(inside, 3, "div edges in NOR mode with the static prescaler stopped")
    return mean_power(t, column(table, "i(vcnt)"), column(table, "v(vdd_cnt)"), inside[1], inside[-1])


def schedule_matches_codes(t, bits, level, ck_rises, rst_fall, schedule):
    """Check that the buses set each scheduled N at its opening ck edge, away from any code change."""
    openings, ratios = scheduled_periods(schedule)
    if openings[-1] + ratios[-1] > len(ck_rises):
        raise wave.WaveError(f"the run ends before ck edge {openings[-1] + ratios[-1]}, which closes the schedule")
    opening_times = np.asarray(ck_rises, float)[openings - 1]
    if rst_fall >= opening_times[0]:
        raise wave.WaveError("rst falls after the first scheduled period opens")
    on_buses = expected_ratios(opening_times, code_changes(t, bits, level), lambda at: codes_at(t, bits, at, level))
    wrong = np.nonzero(on_buses != ratios)[0]
    if wrong.size:
        first = wrong[0]
        raise wave.WaveError(f"the buses set N = {on_buses[first]} at ck edge {openings[first]}, where the schedule has {ratios[first]}")


def analyse(table, schedule=SCHEDULE):
    """Figures of one waveform file."""
    t = table["time"]
    level = 0.5 * float(np.median(column(table, "v(vdd)")))
    ck_rises = wave.require_edges(wave.crossings(t, column(table, "v(ck)"), level), 100, "ck")
    div_rises = wave.crossings(t, column(table, "v(div)"), level)
    rst_falls = wave.require_edges(wave.crossings(t, column(table, "v(rst)"), level, "fall"), 1, "rst")
    bits = {name: column(table, f"v({name})") for name in CODE_BITS}

    schedule_matches_codes(t, bits, level, ck_rises, rst_falls[0], schedule)
    after_reset = div_rises[div_rises > rst_falls[0]]
    wave.require_edges(after_reset, 2, "div after reset")
    errors, cycles = ratio_errors(ck_rises, after_reset, schedule)
    return {
        "errors": errors,
        "cycles": cycles,
        "delays": delays_by_mode(table, level, ck_rises),
        "ck_to_div": ck_to_div(ck_rises, after_reset),
        "div_on_nor": level_at(t, column(table, "v(xcnt.use_nor)"), after_reset, level),
        "table": table,
        "level": level,
        "div_rises": div_rises,
    }


def worst_over_runs(results):
    """Largest static and NOR path delays and ck-to-div delay over all runs."""
    worst = {}
    for r in results:
        for name, value in r["delays"].items():
            worst[name] = max(worst.get(name, value), value)
    for name in ("static", "nor"):
        if name not in worst:
            raise wave.WaveError(f"no flop input edge came through the {name} prescaler")
    ck_div = np.concatenate([np.asarray(r["ck_to_div"], float) for r in results])
    if not ck_div.size:
        raise wave.WaveError("no div edge to time from ck")
    worst["ck_to_div"] = float(ck_div.max())
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {name: analyse(wave.read(folder / name)) for name in RUNS}

    errors = sum(r["errors"] for r in results.values())
    cycles = sum(r["cycles"] for r in results.values())
    worst = worst_over_runs(list(results.values()))
    ck_div = np.concatenate([r["ck_to_div"] for r in results.values()])
    step = mode_step(ck_div, np.concatenate([r["div_on_nor"] for r in results.values()]))
    power_run = results[POWER_RUN]
    power = nor_mode_power(power_run["table"], power_run["level"], power_run["div_rises"])

    print(f"ratio_errors = {errors}")
    print(f"cycles_checked = {cycles}")
    print(f"delay_static_ps = {worst['static'] * 1e12:.1f}")
    print(f"delay_nor_ps = {worst['nor'] * 1e12:.1f}")
    print(f"ck_to_div_ps = {worst['ck_to_div'] * 1e12:.1f}")
    print(f"ck_to_div_step_ps = {step * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

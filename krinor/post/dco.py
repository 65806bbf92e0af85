"""Figures of the dco bench (range, band overlap, band choice, fine step, power, supply pushing, device stress) and of the ring drift deck."""

import os
import sys
from pathlib import Path

import numpy as np

from krinor import wave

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
    """Frequency and power at mid-scale fine in the band for 1 GHz."""
    if len(rows) != 1:
        raise TableError(f"{len(rows)} mid-scale runs, one expected")
    row_band, fine, f_mhz, p_mw = rows[0]
    if row_band != band or fine != FINE_MID:
        raise TableError(f"mid-scale run at band {row_band:g}, fine {fine:g}, not band {band}, fine {FINE_MID}")
    if f_mhz <= 0 or p_mw <= 0:
        raise TableError(f"mid-scale run reads {f_mhz:g} MHz and {p_mw:g} mW")
    return f_mhz, p_mw


def fine_code_at(f0, f127, target):
    """Fine code nearest target on a straight line between the band's two ends, within 0 to 127."""
    code = int(np.floor(FINE_FULL * (f0 - target) / (f0 - f127) + 0.5))
    return min(max(code, 0), FINE_FULL)


def ring_pushing(rows, band, fine):
    """Pushing of the ring's own supply with the bias held, and the mean frequency of the two runs.

    The pushing is (f at +10 mV - f at -10 mV) / 2 in MHz per 10 mV, so it is positive
    when the ring speeds up as vdd_dco rises.
    """
    by_step = {}
    for row_band, row_fine, step_mv, f_mhz in rows:
        if row_band != band or row_fine != fine:
            raise TableError(f"ring supply run at band {row_band:g}, fine {row_fine:g}, not band {band}, fine {fine}")
        if step_mv in by_step:
            raise TableError(f"ring supply step {step_mv:g} mV measured twice")
        if f_mhz <= 0:
            raise TableError(f"ring supply run frequency {f_mhz:g} MHz")
        by_step[step_mv] = f_mhz
    if sorted(by_step) != [-10.0, 10.0]:
        raise TableError(f"ring supply steps {sorted(by_step)} mV, not -10 and 10")
    return (by_step[10.0] - by_step[-10.0]) / 2, (by_step[10.0] + by_step[-10.0]) / 2


# Voltage across the band bank and fine DAC

GROUPS = 8
SPANS = ("cycle", "run")
STRESS_COLUMNS = ("group", "span", "device", "vdg_low", "vdg_high", "vsg_low", "vsg_high", "vds_low", "vds_high")
STRESS_PAIRS = (("drain to gate", 0), ("source to gate", 2), ("drain to source", 4))


def stress_devices():
    """(device, drain, gate, source) of every device the stress covers, with the node names of kr_dco."""
    devices = []
    for ring in (1, 2, 3):
        for bit in range(6):
            devices.append((f"xmb{ring}_{bit}", f"bb{ring}_{bit}", f"band{bit}", "VSS"))
        for bit in (3, 4, 5):
            devices.append((f"xmbp{ring}_{bit}", f"bb{ring}_{bit}", f"band{bit}", f"n{ring}"))
    for bit in range(7):
        devices.append((f"xmf{bit}", "n1", f"fine{bit}", "n1"))
        devices.append((f"xmfd{bit}", "VSS", f"fine{bit}", "VSS"))
    return devices


def read_stress(path):
    """Rows (group, span, device, six signed extremes) of the stress file, every device once a group and span."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != list(STRESS_COLUMNS):
        raise TableError(f"{path}: header is not {' '.join(STRESS_COLUMNS)}")
    names = {device for device, *_ in stress_devices()}
    seen = set()
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(STRESS_COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} fields, {len(STRESS_COLUMNS)} expected")
        try:
            group = int(words[0])
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line {' '.join(words)!r}") from None
        span, device = words[1], words[2]
        if not 0 <= group < GROUPS or span not in SPANS or device not in names:
            raise TableError(f"{path}:{number}: unknown group {group}, span {span} or device {device}")
        if not all(np.isfinite(values)):
            raise TableError(f"{path}:{number}: a value is not a number")
        if any(low > high for low, high in zip(values[0::2], values[1::2])):
            raise TableError(f"{path}:{number}: a low extreme above its high one")
        if (group, span, device) in seen:
            raise TableError(f"{path}:{number}: group {group}, {span}, {device} measured twice")
        seen.add((group, span, device))
        rows.append((group, span, device, values))
    missing = len(names) * GROUPS * len(SPANS) - len(seen)
    if missing:
        raise TableError(f"{path}: {missing} of {len(names) * GROUPS * len(SPANS)} device rows missing")
    return rows


def switch_stress(rows, span):
    """Largest voltage between two terminals of any device in one span, and where: (volts, device, between, group).

    The extremes are signed, so each terminal pair counts with the larger magnitude of its
    low and its high extreme.
    """
    worst = None
    for group, row_span, device, values in rows:
        if row_span != span:
            continue
        for between, index in STRESS_PAIRS:
            magnitude = max(-values[index], values[index + 1])
            if worst is None or magnitude > worst[0]:
                worst = (magnitude, device, between, group)
    if worst is None:
        raise TableError(f"no device stress rows of span {span}")
    return worst


def write_stress_table(path, rows):
    """Each device's largest terminal voltage over every group, in each span."""
    with open(path, "w") as table:
        table.write("device,span,stress_v,between,group\n")
        for device, *_ in stress_devices():
            for span in SPANS:
                magnitude, _, between, group = switch_stress([row for row in rows if row[2] == device], span)
                table.write(f"{device},{span},{magnitude:.4f},{between},{group}\n")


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
    f_mid, p_mid = mid_results(read_rows(folder / "dco_mid.txt", ("band", "fine", "f_mhz", "p_mw")), band_1000)
    fine_1000 = fine_code_at(f0[band_1000], f127[band_1000], 1000)
    pushing, f_push = ring_pushing(
        read_rows(folder / "dco_push.txt", ("band", "fine", "dvdd_dco_mv", "f_mhz")), band_1000, fine_1000)

    stress_rows = read_stress(folder / "dco_stress.txt")
    stress = {}
    for stress_span, name, words in (("cycle", "switch_stress_v", "every cycle at a settled code of the band sweep"),
                                     ("run", "switch_stress_run_v", "anywhere in the band sweep, code changes included")):
        stress[name], device, between, group = switch_stress(stress_rows, stress_span)
        print(f"# {name}: largest voltage between two terminals of a band switch, plate PMOS, fine-DAC device or"
              f" fine-line capacitor, {words}: {stress[name]:.3f} V {between} on {device} in the run of bands"
              f" {8 * group} to {8 * group + 7}", file=sys.stderr)

    write_table(folder / "dco_table.csv", f0, f127, power)
    write_stress_table(folder / "dco_stress.csv", stress_rows)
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
        "push_fine": fine_1000,
        "push_f_mhz": f_push,
        "push_mhz_per_10mv": pushing,
        "switch_stress_v": stress["switch_stress_v"],
        "switch_stress_run_v": stress["switch_stress_run_v"],
    }


# Ring drift after enable

DRIFT_WINDOW_S = 16e-9
DRIFT_MARKS_NS = (16, 64, 128, 256, 330, 500, 700, 1000, 1100, 1500, 2000, 2500, 3000, 3400)
TAIL_WINDOW_S = 64e-9


def window_frequency(edges, start, stop):
    """Mean frequency of the whole periods between the first and last edge inside [start, stop]."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise TableError(f"{len(inside)} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, at least 3 needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise TableError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (stop - start)


def exponential_tail(first, middle, last, spacing, flat=1e-6):
    """Final value and time constant of v = final + a exp(-t / tau) from three values spaced evenly in time.

    A tail that moves by less than flat (a share of the last value) is taken as settled.
    """
    step_one, step_two = middle - first, last - middle
    if max(abs(step_one), abs(step_two)) <= flat * abs(last):
        return last, 0.0
    if step_one == 0 or step_two == 0 or step_two / step_one <= 0 or step_two / step_one >= 1:
        raise TableError(f"the tail {first:.6g}, {middle:.6g}, {last:.6g} is not a decaying exponential")
    ratio = step_two / step_one
    return last + step_two * ratio / (1 - ratio), -spacing / np.log(ratio)


def tail_fit(measure, end):
    """(final, tau, last value) of a quantity read by measure(start, stop) over the last three windows' span."""
    spacing = 0.45e-6
    values = [measure(end - TAIL_WINDOW_S - spacing * (2 - k), end - spacing * (2 - k)) for k in range(3)]
    final, tau = exponential_tail(*values, spacing)
    return final, tau, values[-1]


def settle_time(time, value, start, tolerance, final, window=DRIFT_WINDOW_S):
    """Time after start from which every window mean stays within tolerance of final, or None if the run ends first.

    value is the gate drive to be judged (vbn from VSS, VDD minus vbp), so the tolerance
    is a share of the drive the ring sees. Window means hide the ring's own ripple.
    """
    end = float(np.asarray(time)[-1])
    starts = np.arange(start, end - window, window)
    if len(starts) < 2:
        raise TableError("run too short for a settling time")
    means = np.array([window_mean(time, value, first, first + window) for first in starts])
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(starts) - 1:
        return None
    return starts[outside[-1]] + window - start


def drift_figures(columns, enable_s, vdd):
    """Frequency against time from enable, its ppm from the final value, and the bias settling times.

    The final values come from an exponential through the last microsecond, because the
    filtered bias is still settling when the run ends. Where the run ends before a drive
    is within 0.1 %, the settling time is taken from the same exponential.
    """
    time = columns["time"]
    edges = wave.crossings(time, columns["v(ck)"], vdd / 2, "rise")
    end = float(time[-1])
    if len(edges) < 10:
        raise TableError(f"{len(edges)} ring edges in the whole run")

    final, tau, last = tail_fit(lambda start, stop: window_frequency(edges, start, stop), end)
    # rows before the ring runs fast enough to fill a window read nan; a gap after that fails
    rows = []
    running = False
    for mark in DRIFT_MARKS_NS:
        start = enable_s + mark * 1e-9
        if start + DRIFT_WINDOW_S > end:
            continue
        try:
            frequency = window_frequency(edges, start, start + DRIFT_WINDOW_S)
            running = True
        except TableError:
            if running:
                raise
            frequency = float("nan")
        rows.append((mark, frequency, 1e6 * (frequency / final - 1)))

    results = {"rows": rows, "first_edge_ns": (edges[0] - enable_s) * 1e9, "f_end_mhz": last / 1e6,
               "f_final_mhz": final / 1e6, "f_tau_ns": tau * 1e9}
    for name, drive in (("vbn", columns["v(vbn)"]), ("vbp", vdd - columns["v(vbp)"])):
        drive_final, drive_tau, drive_last = tail_fit(lambda start, stop: window_mean(time, drive, start, stop), end)
        settle = settle_time(time, drive, enable_s, 1e-3, drive_final)
        if settle is None:
            left = abs(drive_last - drive_final) / (1e-3 * abs(drive_final))
            settle = end - TAIL_WINDOW_S / 2 - enable_s + drive_tau * np.log(left)
            results[f"{name}_settle_extrapolated"] = 1
        results[f"{name}_settle_ns"] = settle * 1e9
        results[f"{name}_tau_ns"] = drive_tau * 1e9
        results[f"{name}_final_v"] = drive_final if name == "vbn" else vdd - drive_final
    return results


def main_drift(folder, vdd):
    columns = wave.read(Path(folder) / "drift_wave.txt")
    for name in ("v(ck)", "v(vbn)", "v(vbp)"):
        if name not in columns:
            raise TableError(f"drift_wave.txt has no {name} column")
    results = drift_figures(columns, 1.0e-9, vdd)
    with open(Path(folder) / "drift_table.csv", "w") as table:
        table.write("from_enable_ns,f_mhz,ppm_from_final\n")
        for mark, frequency, ppm in results.pop("rows"):
            table.write(f"{mark},{frequency / 1e6:.4f},{ppm:.0f}\n")
    return results


# Ring and bias after enable and band changes

STEP_SETTLED_S = 100e-9
STEP_HOP_S = 4e-9
STEP_MARKS_NS = (128, 256, 330, 500, 700, 1000, 1100)
STEP_RATE_FROM_S = 600e-9


def segment_settle(edges, start, stop, final, tolerance):
    """Time after start from which every 16 ns window, moved 4 ns at a time, is within tolerance (Hz) of final.

    A window in which the ring does not yet run counts as outside. None if the last window is outside.
    """
    starts = np.arange(start, stop - DRIFT_WINDOW_S + 1e-15, STEP_HOP_S)
    if len(starts) < 2:
        raise TableError(f"segment {start * 1e9:.1f} to {stop * 1e9:.1f} ns too short for a settling time")
    inside = []
    for first in starts:
        try:
            inside.append(abs(window_frequency(edges, first, first + DRIFT_WINDOW_S) - final) <= tolerance)
        except TableError:
            inside.append(False)
    outside = np.nonzero(~np.array(inside))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(starts) - 1:
        return None
    return starts[outside[-1] + 1] - start


def step_figures(columns, enable_s, vdd, changes_s, tolerance_hz):
    """Settling of the ring after enable and after each band change, and of the bias after enable.

    The settled value of each segment is the mean over its last 100 ns. The bias is judged
    before the first change, against its mean over the 100 ns before it. The drift rate that
    remains is a line through the 16 ns windows from 600 ns after enable to the first change.
    """
    time = columns["time"]
    end = float(time[-1])
    bounds = [enable_s, *changes_s, end]
    if any(later - earlier <= STEP_SETTLED_S for earlier, later in zip(bounds, bounds[1:])):
        raise TableError("band changes outside the run or closer than 100 ns")
    edges = wave.crossings(time, columns["v(ck)"], vdd / 2, "rise")
    if len(edges) < 10:
        raise TableError(f"{len(edges)} ring edges in the whole run")

    finals, settles = [], []
    for start, stop in zip(bounds, bounds[1:]):
        final = window_frequency(edges, stop - STEP_SETTLED_S, stop)
        settle = segment_settle(edges, start, stop, final, tolerance_hz)
        if settle is None:
            raise TableError(f"ring not settled at the end of the segment from {start * 1e9:.1f} ns")
        finals.append(final)
        settles.append(settle)

    rows = []
    for mark in STEP_MARKS_NS:
        start = enable_s + mark * 1e-9
        if start + DRIFT_WINDOW_S > changes_s[0]:
            continue
        try:
            frequency = window_frequency(edges, start, start + DRIFT_WINDOW_S)
        except TableError:
            frequency = float("nan")
        rows.append((mark, frequency, 1e6 * (frequency / finals[0] - 1)))

    results = {"rows": rows, "first_edge_ns": (edges[0] - enable_s) * 1e9, "f_band_mhz": finals[0] / 1e6,
               "enable_settle_ns": settles[0] * 1e9}
    for number, (final, settle) in enumerate(zip(finals[1:], settles[1:]), start=1):
        results[f"change{number}_settle_ns"] = settle * 1e9
        results[f"change{number}_f_mhz"] = final / 1e6
    results["return_ppm"] = 1e6 * (finals[-1] / finals[0] - 1)
    starts = np.arange(enable_s + STEP_RATE_FROM_S, changes_s[0] - DRIFT_WINDOW_S + 1e-15, DRIFT_WINDOW_S)
    if len(starts) < 8:
        raise TableError("first segment too short for a drift rate")
    shares = [window_frequency(edges, first, first + DRIFT_WINDOW_S) / finals[0] - 1 for first in starts]
    results["rate_ppm_per_us"] = np.polyfit(starts * 1e6, np.array(shares) * 1e6, 1)[0]

    before = time <= changes_s[0]
    for name, drive in (("vbn", columns["v(vbn)"]), ("vbp", vdd - columns["v(vbp)"])):
        drive_final = window_mean(time, drive, changes_s[0] - STEP_SETTLED_S, changes_s[0])
        settle = settle_time(time[before], drive[before], enable_s, 1e-3, drive_final)
        if settle is None:
            raise TableError(f"{name} not within 0.1 % before the first band change")
        results[f"{name}_settle_ns"] = settle * 1e9
        results[f"{name}_final_v"] = drive_final if name == "vbn" else vdd - drive_final
    return results


def main_steps(folder, vdd, arguments):
    try:
        tolerance_hz = float(arguments[0]) * 1e6
        changes_s = [float(value) * 1e-9 for value in arguments[1:]]
    except (IndexError, ValueError):
        raise TableError("steps needs the tolerance in MHz and the band change times in ns") from None
    if not changes_s or tolerance_hz <= 0:
        raise TableError("steps needs the tolerance in MHz and the band change times in ns")
    columns = wave.read(Path(folder) / "drift_wave.txt")
    for name in ("v(ck)", "v(vbn)", "v(vbp)"):
        if name not in columns:
            raise TableError(f"drift_wave.txt has no {name} column")
    results = step_figures(columns, 1.0e-9, vdd, changes_s, tolerance_hz)
    with open(Path(folder) / "steps_table.csv", "w") as table:
        table.write("from_enable_ns,f_mhz,ppm_from_settled\n")
        for mark, frequency, ppm in results.pop("rows"):
            table.write(f"{mark},{frequency / 1e6:.4f},{ppm:.0f}\n")
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dco: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[:1] in (["drift"], ["steps"]) and "SIGNOFF_VDD" not in os.environ:
            raise TableError("SIGNOFF_VDD is not set")
        if argv == ["drift"]:
            results = main_drift(folder, float(os.environ["SIGNOFF_VDD"]))
        elif argv[:1] == ["steps"]:
            results = main_steps(folder, float(os.environ["SIGNOFF_VDD"]), argv[1:])
        else:
            results = figures(folder)
    except (TableError, wave.WaveError) as error:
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

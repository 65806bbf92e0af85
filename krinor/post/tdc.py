"""Figures of the tdc bench, and the thermometer decoding that the loop scripts share."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from krinor import fit, wave

BITS = 32
MIDDLE = 16

# q must be settled this long after the div edge and stay so until HOLD_S after it
SETTLE_S = 1e-9
HOLD_S = 9e-9
SWING = 0.1

# a div edge further than this from every ref edge is left out
MAX_PAIRING_S = 8e-9

Code = namedtuple("Code", "ones error bubbles saturated")


def decode(bits):
    """Thermometer code of one sample, bits[k] being q[k] (tap 0 first).

    ones counts every 1, so a bubble costs no more than its own weight; error is ones - 16,
    positive when div came later than ref. bubbles counts the 0 to 1 steps going up the line,
    which a clean thermometer (ones from q[0] upwards) never has.
    """
    bits = np.asarray(bits)
    if bits.shape != (BITS,):
        raise ValueError(f"a code has {BITS} bits, not shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    ones = int(bits.sum())
    bubbles = int(np.sum((bits[:-1] == 0) & (bits[1:] == 1)))
    return Code(ones, ones - MIDDLE, bubbles, ones in (0, BITS))


def read_cycles(columns):
    """One row a ref cycle: (offset_s, error, bubbles, hold_ok, settle_s).

    offset is the div edge less the ref edge. settle is the last time after the div edge at
    which some q is off its rail. hold_ok says that every q stays on one rail from SETTLE_S
    after the div edge to HOLD_S after the later of the two edges. The code is read at the
    falling ref edge that follows.
    """
    t = columns["time"]
    supply = float(np.median(columns["v(vdd_tdc)"]))
    if supply < 0.5:
        raise wave.WaveError(f"TDC supply reads {supply:.3f} V")
    level = supply / 2
    ref_rise = wave.require_edges(wave.crossings(t, columns["v(ref)"], level, "rise"), 3, "ref")
    ref_fall = wave.require_edges(wave.crossings(t, columns["v(ref)"], level, "fall"), 3, "ref")
    div_rise = wave.require_edges(wave.crossings(t, columns["v(div)"], level, "rise"), 3, "div")
    q = np.array([columns[f"v(q{k})"] for k in range(BITS)])

    rows = []
    for edge in ref_rise:
        nearest = div_rise[np.argmin(np.abs(div_rise - edge))]
        falls = ref_fall[ref_fall > edge]
        if abs(nearest - edge) > MAX_PAIRING_S or len(falls) == 0:
            continue
        window_end = max(nearest, edge) + HOLD_S
        if window_end > t[-1]:
            continue
        sample = np.array([np.interp(falls[0], t, v) for v in q])
        code = decode((sample > level).astype(int))

        # last time any q is off its rail, and a steady full swing from SETTLE_S on
        after = (t >= nearest) & (t <= window_end)
        off_rail = np.any((q[:, after] > SWING * supply) & (q[:, after] < (1 - SWING) * supply), axis=0)
        settle = t[after][off_rail][-1] - nearest if np.any(off_rail) else 0.0
        inside = (t >= nearest + SETTLE_S) & (t <= window_end)
        low, high = q[:, inside].min(axis=1), q[:, inside].max(axis=1)
        steady = (high < SWING * supply) | (low > (1 - SWING) * supply)
        rows.append((nearest - edge, code.error, code.bubbles, bool(np.all(steady)), settle))
    if len(rows) < 3:
        raise wave.WaveError(f"{len(rows)} complete ref cycles")
    return rows


def transfer(offsets, errors):
    """Step, zero crossing, range, worst DNL and monotonicity of a swept transfer.

    offsets are in ps and strictly increasing. Only unsaturated codes (|error| < 16) enter
    the straight-line fit. The DNL of an inner code is its count of sweep points times the
    sweep spacing over the fitted step, less one, so its resolution is that spacing.
    """
    offsets, errors = np.asarray(offsets, float), np.asarray(errors, int)
    if np.any(np.diff(offsets) <= 0):
        raise wave.WaveError("offsets do not increase")
    inner = np.abs(errors) < MIDDLE
    if not np.any(errors[: np.argmax(inner)] == -MIDDLE) or not np.any(errors == MIDDLE):
        raise wave.WaveError("the sweep does not reach both ends of the line")
    if inner.sum() < 4:
        raise wave.WaveError(f"{inner.sum()} unsaturated codes")
    slope, intercept = np.polyfit(offsets[inner], errors[inner], 1)
    if slope <= 0:
        raise wave.WaveError("code falls as div comes later")
    step = 1 / slope
    zero = -intercept / slope
    span = offsets[inner].max() - offsets[inner].min()

    spacing = float(np.median(np.diff(offsets)))
    counts = np.array([np.sum(errors == code) for code in range(1 - MIDDLE, MIDDLE)])
    dnl = counts * spacing / step - 1
    monotonic = bool(np.all(np.diff(errors) >= 0))
    return step, zero, span, float(np.max(np.abs(dnl))), monotonic


def sweep_directions(offsets):
    """+1 for each cycle of the upward sweep and -1 for each of the downward one, in the run's order."""
    try:
        return fit.sweep_directions(offsets)
    except fit.FitError as error:
        raise wave.WaveError(str(error)) from None


def hysteresis(offsets, errors):
    """Offsets up and down, their mean and the boundary width in steps, from both sweeps (offsets in ps)."""
    try:
        return fit.tdc_hysteresis(np.asarray(offsets, float) * 1e-12, np.asarray(errors) + MIDDLE)
    except fit.FitError as error:
        raise wave.WaveError(str(error)) from None


def supply_power(columns):
    """Mean TDC supply power over the whole ref cycles of the run."""
    t = columns["time"]
    supply = float(np.median(columns["v(vdd_tdc)"]))
    ref_rise = wave.crossings(t, columns["v(ref)"], supply / 2, "rise")
    wave.require_edges(ref_rise, 2, "ref")
    span = (t >= ref_rise[0]) & (t <= ref_rise[-1])
    drawn = -columns["i(vtdc)"][span] * columns["v(vdd_tdc)"][span]
    return float(np.trapezoid(drawn, t[span]) / (t[span][-1] - t[span][0]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = wave.read(folder / "tdc.txt")
        for name in ["v(ref)", "v(div)", "i(vtdc)", "v(vdd_tdc)"] + [f"v(q{k})" for k in range(BITS)]:
            if name not in columns:
                raise wave.WaveError(f"tdc.txt has no column {name}")
        rows = read_cycles(columns)
        offsets = np.array([row[0] for row in rows]) * 1e12
        errors = np.array([row[1] for row in rows])
        directions = sweep_directions(offsets)
        up = directions > 0
        order = np.argsort(offsets[up])
        step, _, span, dnl, monotonic = transfer(offsets[up][order], errors[up][order])
        both = hysteresis(offsets, errors)
        power = supply_power(columns)
    except wave.WaveError as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1

    with open(folder / "tdc_table.csv", "w") as table:
        table.write("offset_ps,code,direction\n")
        for offset, error, direction in zip(offsets, errors, directions):
            table.write(f"{offset:.2f},{error},{'up' if direction > 0 else 'down'}\n")

    print(f"step_ps = {step:.2f}")
    print(f"offset_ps = {both['offset_s'] * 1e12:.2f}")
    print(f"offset_up_ps = {both['offset_up_s'] * 1e12:.2f}")
    print(f"offset_down_ps = {both['offset_down_s'] * 1e12:.2f}")
    print(f"width_steps = {both['width_steps']:.3f}")
    print(f"range_ps = {span:.1f}")
    print(f"dnl_max_lsb = {dnl:.3f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"bubble_cycles = {sum(1 for row in rows if row[2])}")
    print(f"hold_fail_cycles = {sum(1 for row in rows if not row[3])}")
    print(f"settle_max_ns = {max(row[4] for row in rows) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

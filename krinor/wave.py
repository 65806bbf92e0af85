"""Edges, periods and pulses of ngspice waveforms written by wrdata."""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that cannot give the figure asked for."""


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by header name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = lines[0]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names {names}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed sample ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a sample is not a number")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None:
        raise WaveError(f"{path}: no time column (write with wr_singlescale and wr_vecnames)")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise WaveError("time and value differ in shape")
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    share = (level - v0) / (v1 - v0)
    return t[change] + share * (t[change + 1] - t[change])


def pulses(t, v, level):
    """Widths of the complete high pulses and of the complete low pulses."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    high = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    low = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return np.array(high), np.array(low)


def counts_between(input_edges, output_edges):
    """Input edges in each output period [out[i], out[i+1])."""
    inputs, outputs = np.sort(np.asarray(input_edges, float)), np.asarray(output_edges, float)
    if np.any(np.diff(outputs) <= 0):
        raise WaveError("output edges are not in order")
    places = np.searchsorted(inputs, outputs, side="left")
    return np.diff(places)


def require_edges(edges, count, what):
    """The edges, or WaveError when there are fewer than count."""
    if len(edges) < count:
        raise WaveError(f"{what}: {len(edges)} edges, at least {count} needed")
    return edges

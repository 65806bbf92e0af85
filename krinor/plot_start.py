"""Generates cold_start.png from the model bench's run at typical: frequency, codes and sequencer state from enable
at N = 12 and 16."""

import sys

import matplotlib.pyplot as plt
import numpy as np

from krinor import model
from krinor.plots import PlotError, bench_folder, corner_name, parser, run, save

CORNER = "typical"
DIVIDES = (12, 16)
COLOURS = {12: "tab:blue", 16: "tab:orange"}
# kr_seq's state codes
STATES = ["IDLE", "BIAS", "SEARCH", "START", "ACQUIRE", "TRIM", "QUALIFY", "RING", "FALLBACK", "NOR_CHECK",
          "NOR_MODE", "NOR_LEAVE", "BYPASS", "RECOVER", "FAIL", "STOP"]
SEARCH = STATES.index("SEARCH")


def read_table(path):
    """The model's band table, rows (band, period at fine 0 in ns, at fine 127, bow) for bands 0 to 63; lines
    starting with # are skipped."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 4:
                raise ValueError
            rows.append((int(words[0]), float(words[1]), float(words[2]), float(words[3])))
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if [row[0] for row in rows] != list(range(64)):
        raise PlotError(f"{path}: the rows are not bands 0 to 63 in order")
    if not all(0 < first < last for _, first, last, _ in rows):
        raise PlotError(f"{path}: a band's period is not positive and rising with fine")
    return rows


def read_start(path, n, rows):
    """Times from the enable write (us), codes, frequency from the codes (MHz, nan before band search), state
    steps and lock time of one cold start record."""
    try:
        record = model.read_record(path)
    except model.ModelError as error:
        raise PlotError(str(error)) from None
    if record.scenario != ("lock", n, 1):
        raise PlotError(f"{path}: the record is of {record.scenario}, not a lock run at N {n} in NOR mode")
    if "E" not in record.marks or not record.refs:
        raise PlotError(f"{path}: the record has no enable write or no reference edge")
    if not record.states:
        raise PlotError(f"{path}: the record has no sequencer state lines")
    enable = record.marks["E"]
    t = (np.asarray(record.refs) - enable) / 1000
    codes = np.asarray(record.codes, int)
    band, fine = codes[:, 0], codes[:, 1]
    state_t = np.array([at for at, _ in record.states])
    state = np.array([code for _, code in record.states])
    if np.any(state < 0) or np.any(state >= len(STATES)):
        raise PlotError(f"{path}: a sequencer state code is outside 0 to {len(STATES) - 1}")
    searched = state_t[state == SEARCH]
    if not len(searched):
        raise PlotError(f"{path}: the sequencer never reached SEARCH")
    frequency = np.array([1000 / model.period_ns(rows, b, f) for b, f in zip(band, fine)])
    frequency[np.asarray(record.refs) < searched[0]] = np.nan
    try:
        lock_us = model.lock_time_us(enable, record.lock_edges)
    except model.ModelError:
        lock_us = None
    return {"time": t, "band": band, "fine": fine, "frequency": frequency,
            "state_time": np.append((state_t - enable) / 1000, t[-1]), "state": np.append(state, state[-1]),
            "lock_us": lock_us}


def draw(argv):
    options = parser(__doc__, "spec folder of a signoff run, holding model/typical/lock_n12.txt").parse_args(argv)
    folder = bench_folder(options.source, "model", CORNER)
    rows = read_table(folder / "dco_table.txt")
    starts = {n: read_start(folder / f"lock_n{n}.txt", n, rows) for n in DIVIDES}

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=100,
                                                 gridspec_kw={"height_ratios": [1.6, 1.2, 1.4]})
    for n, start in starts.items():
        colour = COLOURS[n]
        # N = 12 drawn wider, so that it shows beside N = 16 while both search the same bands
        width = 1.6 if n == 12 else 0.8
        locked = "never locked" if start["lock_us"] is None else f"lock at {start['lock_us']:.2f} us"
        top.step(start["time"], start["frequency"], where="post", color=colour, linewidth=width,
                 label=f"N = {n}, {locked}")
        top.axhline(n * model.F_REF / 1e6, color=colour, linewidth=0.6, linestyle=":")
        middle.step(start["time"], start["fine"], where="post", color=colour, linewidth=width)
        middle.step(start["time"], start["band"], where="post", color=colour, linewidth=width, linestyle="--")
        bottom.step(start["state_time"], start["state"], where="post", color=colour, linewidth=width)
        if start["lock_us"] is not None:
            for axes in (top, middle, bottom):
                axes.axvline(start["lock_us"], color=colour, linewidth=0.5, linestyle="--")
    top.set_ylabel("ring (MHz)")
    top.legend(loc="lower right", fontsize=7)
    middle.set_ylabel("fine, band dashed", fontsize=8)
    shown = sorted({int(code) for start in starts.values() for code in start["state"]})
    bottom.set_yticks(shown, [STATES[code] for code in shown], fontsize=6)
    bottom.set_xlabel("time from the enable write (us)")
    bottom.set_xlim(0, max(start["time"][-1] for start in starts.values()))
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Cold start of the loop model (kr_ctrl in Verilator, block fits from the schematic), "
                    f"{corner_name(CORNER)}\nmodel bench; {options.run}", fontsize=8)
    figure.tight_layout()
    save(figure, options.out, "cold_start.png", "plot_start",
         [f"model/{CORNER}/{name}" for name in ("dco_table.txt", *(f"lock_n{n}.txt" for n in DIVIDES))])


def main(argv=None):
    return run("plot_start", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

"""Generates dco_tuning.png from the dco bench's nominal runs: each band's fine range at typical, slow and fast."""

import csv
import sys

import matplotlib.pyplot as plt
import numpy as np

from krinor.plots import CORNERS, PlotError, corner_name, parser, run, save

BANDS = 64
COLUMNS = ("band", "f_fine0_mhz", "f_fine127_mhz")
TARGETS_MHZ = (750, 1000)
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def read_table(path):
    """Band, frequency at fine 0 and at fine 127 (MHz) of a dco_table.csv, one row a band from 0 to 63; lines
    starting with # are skipped."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = list(reader)
    try:
        table = np.array([[float(row[name]) for name in COLUMNS] for row in rows])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value is not a number") from None
    if table.shape != (BANDS, len(COLUMNS)) or not np.array_equal(table[:, 0], np.arange(BANDS)):
        raise PlotError(f"{path}: the rows are not bands 0 to {BANDS - 1} in order")
    f0, f127 = table[:, 1], table[:, 2]
    if not np.all(np.isfinite(table)) or not np.all(f127 > 0) or not np.all(f0 > f127):
        raise PlotError(f"{path}: a band is not positive and falling from fine 0 to fine 127")
    return table[:, 0].astype(int), f0, f127


def read_corners(spec):
    """{corner: (bands, f0, f127)} for every corner whose nominal dco run is in spec; at least one."""
    tables = {}
    for corner in CORNERS:
        folder = spec / "dco" / corner
        if folder.is_dir():
            tables[corner] = read_table(folder / "dco_table.csv")
    if not tables:
        raise PlotError(f"{spec} holds no dco run at {', '.join(CORNERS)}")
    return tables


def draw(argv):
    options = parser(__doc__, "spec folder of a signoff run, holding dco/CORNER/dco_table.csv").parse_args(argv)
    tables = read_corners(options.source)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (bands, f0, f127) in tables.items():
        colour = COLOURS[corner]
        axes.fill_between(bands, f127, f0, step="mid", color=colour, alpha=0.25, linewidth=0, label=corner_name(corner))
        axes.step(bands, f0, where="mid", color=colour, linewidth=0.8)
        axes.step(bands, f127, where="mid", color=colour, linewidth=0.8, linestyle="--")
    for target in TARGETS_MHZ:
        axes.axhline(target, color="black", linewidth=0.7, linestyle=":")
        axes.text(BANDS - 0.5, target, f"{target} MHz", fontsize=7, ha="right", va="bottom")
    axes.set_xlim(-0.5, BANDS - 0.5)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz), fine 0 solid, fine 127 dashed")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    corners = " and ".join(", ".join(tables).rsplit(", ", 1))
    figure.suptitle(f"kr_dco tuning curves from the schematic, dco bench at {corners}\n{options.run}", fontsize=8)
    figure.tight_layout()
    save(figure, options.out, "dco_tuning.png", "plot_dco",
         [f"dco/{corner}/dco_table.csv" for corner in tables])


def main(argv=None):
    return run("plot_dco", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

"""Generates lock_transient.png from the settle bench's run at typical: ref-to-div offset, fine code, lock and mode."""

import sys

import matplotlib.pyplot as plt
import numpy as np

from krinor import loop
from krinor.plots import CORNERS, PlotError, bench_folder, corner_name, parser, run, save

CORNER = "typical"
FLAGS = ("v(lock)", "v(sel_ring)", "v(sel_nor)")


def read_settle(path, vdd):
    """Offsets, fine code and flags of a settle.txt; times in s, flags scaled to 0..1."""
    try:
        waves = loop.read_waves(path)
        t, level = waves["time"], vdd / 2
        refs = loop.crossings(t, waves["v(ref)"], level)
        if len(refs) < 3:
            raise PlotError(f"{path}: only {len(refs)} reference edges")
        offsets = loop.offsets(refs, loop.crossings(t, waves["v(div)"], level))
        fine = loop.sample(t, waves["fine_code"], refs[:-1] + loop.REFERENCE_PERIOD / 2)
        flags = {name[2:-1]: waves[name] / vdd for name in FLAGS}
        switch = loop.crossings(t, waves["v(sel_nor)"], level)
    except loop.LoopError as error:
        raise PlotError(str(error)) from None
    except KeyError as error:
        raise PlotError(f"{path}: no column {error}") from None
    if not np.any(np.isfinite(offsets)):
        raise PlotError(f"{path}: no divider edge near any reference edge")
    return {"time": t, "refs": refs, "offsets": offsets, "fine": np.asarray(fine, float), "flags": flags,
            "switch": switch[0] if len(switch) else None}


def draw(argv):
    options = parser(__doc__, "spec folder of a signoff run, holding settle/typical/settle.txt").parse_args(argv)
    folder = bench_folder(options.source, "settle", CORNER)
    settle = read_settle(folder / "settle.txt", CORNERS[CORNER][1])

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 1.4, 1]})
    us = 1e6
    top.plot(settle["refs"] * us, settle["offsets"] * 1e12, ".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("div - ref (ps)")
    middle.step(settle["refs"][:-1] * us, settle["fine"], where="post")
    middle.set_ylabel("fine code")
    for (name, flag), shift in zip(settle["flags"].items(), (0.0, 1.2, 2.4)):
        bottom.plot(settle["time"] * us, flag + shift, linewidth=1)
    bottom.set_yticks([0.5, 1.7, 2.9], list(settle["flags"]))
    bottom.set_xlabel("time (us)")
    if settle["switch"] is not None:
        for axes in (top, middle, bottom):
            axes.axvline(settle["switch"] * us, color="red", linewidth=0.6, linestyle="--")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Lock transient at N = 16, {corner_name(CORNER)}, settle bench: fitted ring and divider, TDC "
                    f"and output\non transistors (schematic), NOR switch dashed; {options.run}", fontsize=8)
    figure.tight_layout()
    save(figure, options.out, "lock_transient.png", "plot_loop", [f"settle/{CORNER}/settle.txt"])


def main(argv=None):
    return run("plot_loop", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

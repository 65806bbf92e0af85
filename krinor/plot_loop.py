"""Generates doc/plots/lock_transient.png from a settling run: ref-to-div offset, fine code, lock and mode."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from krinor import loop  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the settle bench, holding settle.txt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/lock_transient.png"))
    parser.add_argument("--label", default="settling run, typical corner")
    parser.add_argument("--vdd", type=float, default=1.2)
    options = parser.parse_args(argv)
    try:
        waves = loop.read_waves(options.run / "settle.txt")
        t, level = waves["time"], options.vdd / 2
        refs = loop.crossings(t, waves["v(ref)"], level)
        cycle_offsets = loop.offsets(refs, loop.crossings(t, waves["v(div)"], level))
        fine = loop.sample(t, waves["fine_code"], refs[:-1] + loop.REFERENCE_PERIOD / 2)
        signals = [waves[name] for name in ("v(lock)", "v(sel_ring)", "v(sel_nor)")]
    except (loop.LoopError, KeyError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 4.5), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 1.4, 1]})
    us = 1e6
    top.plot(refs * us, cycle_offsets * 1e12, ".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("div - ref (ps)")
    middle.step(refs[:-1] * us, fine, where="post")
    middle.set_ylabel("fine code")
    for signal, shift in zip(signals, (0.0, 1.2, 2.4)):
        bottom.plot(t * us, signal / options.vdd + shift, linewidth=1)
    bottom.set_yticks([0.5, 1.7, 2.9], ["lock", "sel_ring", "sel_nor"])
    bottom.set_xlabel("time (us)")
    for edge in loop.crossings(t, waves["v(sel_nor)"], level)[:1]:
        for axis in (top, middle, bottom):
            axis.axvline(edge * us, color="red", linewidth=0.6, linestyle="--")
    figure.suptitle(f"krinor loop, N = 16, {options.label}", fontsize=9)
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draw the DCO tuning curves from a dco bench run's dco_table.csv."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: empty table")
    bands = [int(row["band"]) for row in rows]
    fine0 = [float(row["f_fine0_mhz"]) for row in rows]
    fine127 = [float(row["f_fine127_mhz"]) for row in rows]
    return bands, fine0, fine127


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder holding dco_table.csv")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/dco_tuning_typical.png"))
    parser.add_argument("--title", default="kr_dco band table, schematic, typical (tt, 1.2 V, 25 C)")
    args = parser.parse_args()

    bands, fine0, fine127 = read_table(args.run / "dco_table.csv")

    figure, (by_band, by_fine) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    by_band.vlines(bands, fine127, fine0, color="tab:blue", linewidth=1.5)
    by_band.plot(bands, fine0, ".", color="tab:blue", markersize=2, label="fine 0")
    by_band.plot(bands, fine127, ".", color="tab:orange", markersize=2, label="fine 127")
    by_band.set_xlabel("band code")
    by_band.set_ylabel("frequency (MHz)")
    by_band.legend(loc="upper right", fontsize=8)

    for band, high, low in zip(bands, fine0, fine127):
        by_fine.plot([0, 127], [high, low], color="tab:blue", linewidth=0.6)
    by_fine.set_xlabel("fine code")
    by_fine.set_xlim(0, 127)

    for axes in (by_band, by_fine):
        for target in (750, 1000):
            axes.axhline(target, color="tab:red", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"{args.title}\nrun {args.run}", fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

"""Generates doc/plots/phase_noise_typical.png from a model bench's run folder: the cycle-level spectrum at N = 16 with
the frequency-domain budget's sources."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from krinor import noise  # noqa: E402

SOURCES = ("ring", "bias", "tdc", "dac", "divider", "tdc_line", "reference")
CORNERS = {"typical": "typical (tt, 1.2 V, 25 C)", "slow": "slow (ss, 1.14 V, 125 C)", "fast": "fast (ff, 1.26 V, -40 C)"}


def load(path, keys):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_noise: {path}: {error}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise SystemExit(f"plot_noise: {path} lacks {', '.join(missing)}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's folder, holding cycle_n16.json and noise_nor/")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/phase_noise_typical.png"))
    args = parser.parse_args(argv)

    run = load(args.run / "cycle_n16.json", ["loop", "jitter_ps", "quiet_ps", "spectrum", "quiet_spectrum"])
    budget = load(args.run / "noise_nor" / "noise_budget.json", ["jitter_ps", "sources", "spectrum"])
    spectrum = budget["spectrum"]
    missing = [name for name in ("freq_hz", "total", "free_ring_dbc", *SOURCES) if name not in spectrum]
    if missing:
        raise SystemExit(f"plot_noise: the budget's spectrum lacks {', '.join(missing)}")
    carrier = run["loop"]["n"] * run["loop"]["f_ref_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    freq = spectrum["freq_hz"]
    axes.semilogx(freq, spectrum["free_ring_dbc"], color="0.6", linestyle=":", linewidth=1.0, label="ring, free running")
    for name in SOURCES:
        axes.semilogx(freq, spectrum[name], linewidth=0.9, label=f"{name}, {budget['sources'][name]:.2f} ps")
    axes.semilogx(freq, spectrum["total"], color="0.3", linestyle="--", linewidth=1.2,
                  label=f"budget total, {budget['jitter_ps']:.2f} ps")
    for key, label, style in (("quiet_spectrum", f"arithmetic alone, {run['quiet_ps']:.2f} ps", "C9"),
                              ("spectrum", f"cycle-level run, {run['jitter_ps']:.2f} ps rms", "black")):
        psd = np.asarray(run[key]["psd_s2hz"], float)
        axes.semilogx(run[key]["freq_hz"], noise.phase_noise_dbc(psd, carrier), color=style,
                      linewidth=1.8 if key == "spectrum" else 1.0, label=label)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-160, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=6.5, ncol=2)
    figure.suptitle(f"Locked-loop phase noise at N = {run['loop']['n']}, {CORNERS[args.corner]}, estimate from "
                    f"schematic device noise\nmodel bench at commit {args.commit}", fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

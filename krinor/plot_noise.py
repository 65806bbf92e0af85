"""Generates doc/plots/phase_noise_typical.png: phase noise by source and in total, from a noise budget run's noise_budget.json."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("ring", "bias", "tdc", "dac", "divider", "tdc_line", "reference")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder that budget() ran in, holding noise_budget.json")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/phase_noise_typical.png"))
    parser.add_argument("--title", default="Locked-loop phase noise by source, estimate from schematic device noise, typical (tt, 1.2 V, 25 C)")
    args = parser.parse_args()

    result = json.loads((args.run / "noise_budget.json").read_text())
    spectrum = result["spectrum"]
    missing = [name for name in ("freq_hz", "total", "free_ring_dbc", *SOURCES) if name not in spectrum]
    if missing:
        raise SystemExit(f"{args.run}/noise_budget.json lacks {', '.join(missing)}")
    freq = spectrum["freq_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freq, spectrum["free_ring_dbc"], color="0.6", linestyle=":", linewidth=1.0, label="ring, free running")
    for name in SOURCES:
        axes.semilogx(freq, spectrum[name], linewidth=1.0, label=f"{name}, {result['sources'][name]:.2f} ps")
    axes.semilogx(freq, spectrum["total"], color="black", linewidth=1.8, label=f"total, {result['jitter_ps']:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-160, -40)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    ring = result["ring"]
    loop = result["loop"]
    figure.suptitle(f"{args.title}\nN = {loop['n']}, ring band {ring['band']} fine {ring['fine']} at "
                    f"{ring['f_hz'] / 1e6:.1f} MHz, run {args.run}", fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

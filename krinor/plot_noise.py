"""Generates phase_noise.png from the model bench's run at typical: the noise budget by source at N = 16 in NOR mode
beside the cycle-level spectrum."""

import json
import sys

import matplotlib.pyplot as plt
import numpy as np

from krinor import noise
from krinor.plots import PlotError, bench_folder, corner_name, parser, run, save

CORNER = "typical"
SOURCES = {"ring": "ring", "bias": "bias", "ldo": "ring supply regulator", "dac": "fine DAC", "tdc": "TDC"}
# Divider, TDC line and reference, drawn summed
OTHERS = ("divider", "tdc_line", "reference")


def load(path, keys):
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise PlotError(f"{path}: no such file") from None
    except ValueError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if not isinstance(data, dict) or key not in data]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return data


def series(path, data, names, length=None):
    """Equal-length finite arrays of data[name]."""
    arrays = {}
    for name in names:
        try:
            values = np.asarray(data[name], float)
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: {name} is missing or not a list of numbers") from None
        length = len(values) if length is None else length
        if values.ndim != 1 or len(values) != length or len(values) < 2 or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: {name} is not {length or 'two or more'} finite numbers")
        arrays[name] = values
    return arrays


def read_budget(path):
    """The budget's spectra in dBc/Hz by source on its offset grid, with each source's and the total jitter (ps)."""
    budget = load(path, ["jitter_ps", "sources", "spectrum"])
    spectrum = series(path, budget["spectrum"], ["freq_hz", "total", *SOURCES, *OTHERS])
    freq = spectrum.pop("freq_hz")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: the offset frequencies are not positive and rising")
    others = 10 * np.log10(sum(10 ** (spectrum.pop(name) / 10) for name in OTHERS))
    try:
        shares = {name: float(budget["sources"][name]) for name in (*SOURCES, *OTHERS)}
        total = float(budget["jitter_ps"])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: the jitter by source is incomplete") from None
    shares["others"] = float(np.sqrt(sum(shares.pop(name) ** 2 for name in OTHERS)))
    return {"freq": freq, "spectra": {**spectrum, "others": others}, "shares": shares, "total_ps": total}


def read_cycle(path):
    """The cycle-level run's spectrum in dBc/Hz, its jitter (ps) and its divide ratio."""
    run_data = load(path, ["loop", "jitter_ps", "spectrum"])
    try:
        n, f_ref = int(run_data["loop"]["n"]), float(run_data["loop"]["f_ref_hz"])
        jitter = float(run_data["jitter_ps"])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: no loop n, f_ref_hz or jitter_ps") from None
    spectrum = series(path, run_data["spectrum"], ["freq_hz", "psd_s2hz"])
    if np.any(spectrum["freq_hz"] <= 0) or np.any(spectrum["psd_s2hz"] <= 0):
        raise PlotError(f"{path}: the spectrum is not positive")
    return {"n": n, "freq": spectrum["freq_hz"], "dbc": noise.phase_noise_dbc(spectrum["psd_s2hz"], n * f_ref),
            "jitter_ps": jitter}


def draw(argv):
    options = parser(__doc__, "spec folder of a signoff run, holding model/typical/noise_nor/noise_budget.json "
                              "and cycle_n16.json").parse_args(argv)
    folder = bench_folder(options.source, "model", CORNER)
    budget = read_budget(folder / "noise_nor" / "noise_budget.json")
    cycle = read_cycle(folder / "cycle_n16.json")
    if cycle["n"] != 16:
        raise PlotError(f"{folder / 'cycle_n16.json'}: the run is at N {cycle['n']}, not 16")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    freq = budget["freq"]
    for name, label in (*SOURCES.items(), ("others", "divider, TDC line and reference")):
        axes.semilogx(freq, budget["spectra"][name], linewidth=1.0, label=f"{label}, {budget['shares'][name]:.2f} ps")
    axes.semilogx(freq, budget["spectra"]["total"], color="black", linestyle="--", linewidth=1.3,
                  label=f"budget total, {budget['total_ps']:.2f} ps rms")
    axes.semilogx(cycle["freq"], cycle["dbc"], color="0.45", linewidth=0.8,
                  label=f"cycle-level run, {cycle['jitter_ps']:.2f} ps rms")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-160, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Phase noise by source at N = 16 (1.0 GHz), NOR mode, {corner_name(CORNER)}: an estimate from "
                    f"the schematic's\ndevice noise, model bench, jitter from 10 kHz to 31.25 MHz; {options.run}",
                    fontsize=8)
    figure.tight_layout()
    save(figure, options.out, "phase_noise.png", "plot_noise",
         [f"model/{CORNER}/noise_nor/noise_budget.json", f"model/{CORNER}/cycle_n16.json"])


def main(argv=None):
    return run("plot_noise", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

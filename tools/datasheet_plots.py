"""Datasheet plot: minimum detected amplitude against damping frequency, transistors and model.

Usage:
    datasheet_plots.py RECORD.json OUT.png

RECORD.json is the model bench's record (model.json in its run folder, kept in doc/data/): the
kept code, the fitted parameters, the core's thresholds and the SV model's. The model's curve
between the SV points comes from the same equations in tools/model_fit.py.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import model_fit


def read_record(path):
    record = json.loads(Path(path).read_text())
    for key in ("code", "params", "core", "model", "run"):
        if key not in record:
            raise SystemExit(f"{path}: no '{key}' in the record")
    return record


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    record = read_record(argv[0])
    fit = model_fit
    params = fit.Params(*(record["params"][name] for name in fit.NAMES))
    grid = np.geomspace(10e6, 300e6, 60)

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for pol, colour, label in ((1, "tab:red", "+"), (-1, "tab:blue", "-")):
        core = sorted((f, value) for f, p, value in record["core"] if p == pol)
        model = sorted((f, value) for f, p, value in record["model"] if p == pol)
        curve = [fit.threshold_scaled(params, f, pol) for f in grid]
        axes.plot(grid / 1e6, curve, color=colour, linewidth=1, label=f"model equations, {label}")
        axes.plot([f / 1e6 for f, _ in core], [v for _, v in core], "o", color=colour,
                  label=f"transistors (extracted core), {label}")
        axes.plot([f / 1e6 for f, _ in model], [v for _, v in model], "x", color="black", markersize=7,
                  label="SV model in Icarus" if pol == 1 else None)
    axes.set_xscale("log")
    axes.set_xlabel("damping frequency (MHz)")
    axes.set_ylabel("minimum detected amplitude (V)")
    axes.set_title(f"{record['run']}, code {record['code']}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

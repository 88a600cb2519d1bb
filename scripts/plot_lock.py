#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    Lock transient plot from a loop bench run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def response(path):
    """(cycle, measured ps, model ps) of a response table, or None where the run left none."""
    if not path.is_file():
        return None
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 4:
        raise SystemExit(f"{path}: not a response table")
    return data.T


def main(run_folder, output):
    run_folder = Path(run_folder)
    settle = response(run_folder / "settle" / "settle_response.txt")
    transistor = response(run_folder / "transistor" / "transistor_response.txt")
    if settle is None and transistor is None:
        raise SystemExit(f"{run_folder}: neither run left a response table")

    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=120)
    if settle is not None:
        cycle, measured, model = settle
        axis.plot(cycle, measured, "o-", markersize=3, label="settling run (TDC on transistors)")
        axis.plot(cycle, model, "-", label="z-domain model")
    if transistor is not None:
        cycle, measured, model = transistor
        axis.plot(cycle, measured, "s-", markersize=4, label="transistor run (every block)")
        if settle is None:
            axis.plot(cycle, model, "-", label="z-domain model")
    axis.axhspan(-25, 25, color="0.9", label="lock window, last 32 cycles")
    axis.set_xlabel("reference cycles after the 100 ps REF shift")
    axis.set_ylabel("REF-to-FBR deviation (ps)")
    axis.set_title(f"Loop runs at {run_folder.name}, schematic", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"lock transient drawn to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

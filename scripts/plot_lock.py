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


def main(run_folder, output):
    table = Path(run_folder) / "settle" / "settle_response.txt"
    data = np.loadtxt(table, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 8:
        raise SystemExit(f"{table}: not a settle response table")
    cycle, measured, model = data.T
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=120)
    axis.plot(cycle, measured, "o-", markersize=3, label="settling run (TDC on transistors)")
    axis.plot(cycle, model, "-", label="z-domain model")
    axis.axhspan(-25, 25, color="0.9", label="lock window, last 32 cycles")
    axis.set_xlabel("reference cycles after the 100 ps REF shift")
    axis.set_ylabel("REF-to-FBR deviation (ps)")
    axis.set_title(f"Settling run at {Path(run_folder).name}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])

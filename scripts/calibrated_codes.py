#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrated_codes.py    Calibrated code table from calibration bench logs
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from power_presets import run_label

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
NEEDED = ("band", "bias", "res", "cal_fail", "swing_error_pct", "swing_settled", "seed")


class TableError(ValueError):
    pass


def read_log(path):
    """The calibration figures of one run, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in NEEDED}
    except ValueError:
        raise TableError(f"{path}: a figure is not a number") from None
    return values


def corner_row(path):
    values = read_log(path)
    if values["cal_fail"]:
        raise TableError(f"{path}: the calibration failed")
    if not values["swing_settled"]:
        raise TableError(f"{path}: the swing had not settled after calibration")
    if values["seed"] != 0:
        raise TableError(f"{path}: seed {values['seed']:g} is a mismatch sample, not the nominal run")
    bias, res, band = int(values["bias"]), int(values["res"]), int(values["band"])
    if not (0 <= bias <= 7 and 0 <= res <= 1023 and 0 <= band <= 63):
        raise TableError(f"{path}: codes bias {bias}, res {res}, band {band} out of range")
    return {"bias": bias, "res": res, "band": band,
            "swing_error_pct": round(values["swing_error_pct"], 3)}


def build_table(folders, run=None):
    rows = {corner: corner_row(Path(folder) / "spec" / "calibration" / corner / "command.log")
            for corner, folder in folders.items()}
    return {
        "generator": "scripts/calibrated_codes.py",
        "run": run or "; ".join(run_label(folder) for folder in folders.values()),
        "source": "codes the calibration logic kept on transistors, nominal run without mismatch "
                  "(calibration bench, schematic)",
        "corners": rows,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Calibrated code table from calibration bench logs")
    parser.add_argument("--run-folder", nargs=2, action="append", metavar=("CORNER", "FOLDER"), required=True,
                        help="corner and the --out folder of its calibration run, repeated for each corner")
    parser.add_argument("--out", default=str(ROOT / "osarq" / "calibrated_codes.json"))
    parser.add_argument("--run", help="label of the runs, by default their folders and the commit")
    arguments = parser.parse_args(argv)
    folders = dict(arguments.run_folder)
    unknown = sorted(set(folders) - set(CORNERS))
    try:
        if unknown:
            raise TableError(f"unknown corner {', '.join(unknown)}")
        table = build_table(folders, arguments.run)
    except TableError as error:
        print(f"calibrated_codes: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

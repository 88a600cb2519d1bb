#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band_table.py    4.0 GHz band and fine code of each corner
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "calibration_bands.json"
CORNERS = ("tt", "ss_hot", "ff_cold")
NAMES = ("coarse_4g", "fine_4g")


class TableError(ValueError):
    pass


def from_log(text):
    """coarse_4g and fine_4g of one dco bench log, as it prints them."""
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise TableError(f"{name} is printed {len(found)} times in the log")
        values[name] = int(found[0])
    return values


def from_run(folder):
    """Every corner's figures from a signoff run folder of the dco bench."""
    corners = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "dco" / corner / "run.log"
        if log.is_file():
            corners[corner] = from_log(log.read_text())
    if not corners:
        raise TableError(f"{folder} holds no dco run log")
    return corners


def from_datasheet(text):
    """The coarse_4g and fine_4g rows of the DCO datasheet's tuning table (tt, ss_hot, ff_cold)."""
    corners = {corner: {} for corner in CORNERS}
    for name in NAMES:
        # three corner columns and an empty limit column, not the crossings' table
        found = re.findall(rf"^\| {name} \| (\d+) \| (\d+) \| (\d+) \| +\|$", text, re.MULTILINE)
        if len(found) != 1:
            raise TableError(f"the datasheet has {len(found)} rows of {name}")
        for corner, value in zip(CORNERS, found[0]):
            corners[corner][name] = int(value)
    return corners


def checked(corners):
    for corner, values in corners.items():
        if corner not in CORNERS:
            raise TableError(f"unknown corner {corner}")
        if not (0 <= values["coarse_4g"] < 64 and 0 <= values["fine_4g"] < 1024):
            raise TableError(f"{corner}: band or fine code out of range")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", nargs="+", help="signoff run folders of the dco bench")
    source.add_argument("--datasheet", help="the DCO datasheet")
    parser.add_argument("--output", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        if args.run:
            corners = {}
            for folder in args.run:
                corners.update(from_run(folder))
            made = "dco bench runs " + ", ".join(Path(f).name for f in args.run)
        else:
            corners = from_datasheet(Path(args.datasheet).read_text())
            made = "DCO datasheet, section 4 (dco bench, schematic)"
        corners = checked(corners)
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    table = {"generated_by": "scripts/band_table.py", "source": made,
             "corners": {c: corners[c] for c in CORNERS if c in corners}}
    Path(args.output).write_text(json.dumps(table, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

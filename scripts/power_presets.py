#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_presets.py    Power bench preset table from loop bench logs
# ------------------------------------------------------------------------------

import argparse
import ast
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMPY_SCALAR = re.compile(r"np\.(?:float|int)\d*\(([^()]*)\)")
NOTE = re.compile(r"^\[\s*[0-9.]+ min\] (presets|tdc) (\{.*\})$")

PRESET_KEYS = ("coarse", "fine", "bias", "res", "gain", "kdco_hz", "buffer_delay")
TDC_KEYS = ("zero", "period", "period_steps", "lock_delay")
INTEGER_KEYS = ("coarse", "fine", "bias", "res", "gain", "zero", "period")


class TableError(ValueError):
    pass


def read_notes(path):
    """The presets and tdc dictionaries that the loop bench notes before its closed-loop runs."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = NOTE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = ast.literal_eval(NUMPY_SCALAR.sub(r"\1", match.group(2)))
        except (ValueError, SyntaxError) as error:
            raise TableError(f"{path}: {match.group(1)} line is not a dictionary: {error}") from None
    for name in ("presets", "tdc"):
        if name not in found:
            raise TableError(f"{path} has no '{name}' line")
    return found["presets"], found["tdc"]


def corner_row(path):
    presets, tdc = read_notes(path)
    row = {}
    for source, keys, label in ((presets, PRESET_KEYS, "presets"), (tdc, TDC_KEYS, "tdc")):
        missing = [k for k in keys if k not in source]
        if missing:
            raise TableError(f"{path}: {label} lacks {', '.join(missing)}")
        for key in keys:
            value = source[key]
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise TableError(f"{path}: {label} {key} = {value!r} is not a number")
            row[key] = int(value) if key in INTEGER_KEYS else float(value)
    if not 0 <= row["fine"] <= 1023 or not 0 <= row["coarse"] <= 63:
        raise TableError(f"{path}: codes coarse {row['coarse']}, fine {row['fine']} out of range")
    if not 0 < row["buffer_delay"] < 500e-12:
        raise TableError(f"{path}: REF buffer delay {row['buffer_delay']:.3g} s is not plausible")
    return row


def run_label(folder):
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return str(folder)
    return f"{folder} (generated at commit {commit})"


def build_table(folder, corners, run=None):
    folder = Path(folder)
    rows = {}
    for corner in corners:
        path = folder / "loop" / corner / "command.log"
        rows[corner] = corner_row(path)
    return {
        "generator": "scripts/power_presets.py",
        "run": run or run_label(folder),
        "source": "presets and TDC calibration noted by the loop bench (schematic, open-loop runs of its own deck)",
        "corners": rows,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Power bench preset table from loop bench logs")
    parser.add_argument("folder", help="spec folder of a sign-off run holding loop/CORNER/command.log")
    parser.add_argument("--corner", action="append", help="corner to take (default tt), may be repeated")
    parser.add_argument("--out", default=str(ROOT / "osarq" / "power_presets.json"))
    parser.add_argument("--run", help="label of the run, by default its folder and commit")
    arguments = parser.parse_args(argv)
    try:
        table = build_table(arguments.folder, arguments.corner or ["tt"], arguments.run)
    except TableError as error:
        print(f"power_presets: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

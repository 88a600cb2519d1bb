#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plant_table.py    Logic bench's plant table from model bench runs
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from osarq.plant import PlantError, row_parameters  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
MODEL_FILE = "plant_figures.json"
MODEL_COMMAND = "signoff sim signoff/osarq.toml model --corner {corner} -j 1"

# fields of each row, by where they come from
MODEL_FIELDS = ("coarse_4g", "fine_4g", "band_step_mhz", "kdco_khz", "amplitude_shift_mhz", "target_v",
                "startup_ns", "swing_walk_v", "swing_sweep_v", "sweep_bias", "tdc_start_delay_ps",
                "tdc_stop_delay_ps", "tdc_done_ps", "tdc_rearm_ps", "tdc_pfd_release_ps",
                "tdc_sign_delay_ps")
TDC_FIELDS = ("tdc_step_ps", "span_steps", "zero_steps", "sel2_steps", "dither_steps")
DETECTOR_FIELDS = ("detector_settle_ns", "comp_latency_cycles")
PEAKDET_FIGURES = ("detector_settle_ns", "comparator_latency_ps")

# shortest CKR period, one CK270 period short of 8 ns before lock
CKR_PS = 7400.0


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Model bench runs
# ------------------------------------------------------------------------------

def model_figures(folders):
    """The model bench's plant figures of each corner, one run a corner, from run folders."""
    found = {}
    for folder in folders:
        paths = sorted(Path(folder).rglob(MODEL_FILE))
        if not paths:
            raise TableError(f"no {MODEL_FILE} under {folder}")
        for path in paths:
            try:
                data = json.loads(path.read_text())
                corner = data["corner"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise TableError(f"{path} is not a model bench's figures: {error}") from None
            if corner in found:
                raise TableError(f"two model bench runs of corner {corner}")
            found[corner] = (path, data)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise TableError(f"no model bench run of {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def model_row(path, data):
    missing = [name for name in MODEL_FIELDS + ("commit", "changes") if name not in data]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    if data["changes"]:
        raise TableError(f"{path}: the run had uncommitted changes, so its commit does not name it")
    row = {name: data[name] for name in MODEL_FIELDS}
    if isinstance(row["target_v"], float):
        row["target_v"] = round(row["target_v"], 6)
    return row


def run_label(commits):
    """Command and commit of the runs, the corner standing for each."""
    command = MODEL_COMMAND.format(corner="C")
    if len(set(commits.values())) == 1:
        return f"{command}, C = {', '.join(commits)}, commit {next(iter(commits.values()))}"
    return f"{command}, " + ", ".join(f"C = {corner} at commit {commit}" for corner, commit in commits.items())


# ------------------------------------------------------------------------------
# Base table and detector
# ------------------------------------------------------------------------------

def commit_only(text):
    """A run's name without its machine path: the commits it names."""
    commits = re.findall(r"commit ([0-9a-f]{7,40})", text)
    if not commits:
        raise TableError(f"{text!r} names no commit")
    return "commit " + ", ".join(commits)


def base_rows(path):
    """TDC and detector fields of a table written before, and where they came from."""
    try:
        table = json.loads(Path(path).read_text())
        rows = {corner: table["corners"][corner] for corner in CORNERS}
        kept = {corner: {name: row[name] for name in TDC_FIELDS + DETECTOR_FIELDS} for corner, row in rows.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not a corner table: {error}") from None
    if table.get("generator") != "scripts/plant_table.py":
        raise TableError(f"{path} was not written by scripts/plant_table.py")
    sources = table.get("sources")
    if sources is None:
        # a table of the sign-off-run layout names its run and the detector's in two strings
        detector = re.search(r"detector: ([^;]*)", table.get("source", ""))
        sources = {"tdc": f"tdc and loop benches of a sign-off run, {commit_only(table.get('run', ''))}",
                   "detector": "peakdet bench, " + commit_only(detector.group(1)) if detector else None}
    if not all(isinstance(sources.get(name), str) for name in ("tdc", "detector")):
        raise TableError(f"{path} does not say where its TDC and detector fields come from")
    return kept, {"tdc": sources["tdc"], "detector": sources["detector"]}


def read_figures(path):
    """Every `name = value` line of a log, the last one of each name."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def bench_log(folder, bench, corner):
    for name in ("command.log", "run.log"):
        path = folder / bench / corner / name
        if path.is_file():
            return path
    raise TableError(f"no command.log or run.log under {folder / bench / corner}")


def detector_fields(folder, corner):
    """Settling and comparator latency of one corner from the peakdet log.

    The comparator decides on a CKR edge and the logic samples its output on
    the next one, so a latency under the shortest CKR period is one edge.
    """
    log = bench_log(Path(folder), "peakdet", corner)
    figures = read_figures(log)
    missing = [name for name in PEAKDET_FIGURES if name not in figures]
    if missing:
        raise TableError(f"{log} lacks {', '.join(missing)}")
    if not figures["detector_settle_ns"] > 0:
        raise TableError(f"{log}: detector_settle_ns {figures['detector_settle_ns']} is not a settling time")
    latency = figures["comparator_latency_ps"]
    if not 0 < latency < 3 * CKR_PS:
        raise TableError(f"{log}: comparator_latency_ps {latency} is not 0 to 3 CKR periods")
    return {"detector_settle_ns": figures["detector_settle_ns"], "comp_latency_cycles": math.ceil(latency / CKR_PS)}


def folder_commit(folder):
    try:
        return subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise TableError(f"{folder} is not inside a git checkout, so its run has no commit") from None


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def build_table(models, base, peakdet=None, run=None):
    runs = model_figures(models)
    kept, sources = base_rows(base)
    rows = {}
    for corner, (path, data) in runs.items():
        rows[corner] = {**model_row(path, data), **kept[corner]}
        if peakdet is not None:
            rows[corner].update(detector_fields(peakdet, corner))
        try:
            row_parameters(corner, rows[corner])
        except PlantError as error:
            raise TableError(f"{path}: {error}") from None
    if peakdet is not None:
        sources["detector"] = f"peakdet bench, commit {folder_commit(peakdet)}"
    run = run or run_label({corner: data["commit"] for corner, (_, data) in runs.items()})
    return {
        "generator": "scripts/plant_table.py",
        "run": run,
        "sources": {"dco": f"model bench, schematic ({run})", **sources},
        "corners": rows,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Logic bench's plant table from model bench runs")
    parser.add_argument("models", nargs="+", help="run folders of the model bench, one run of each corner")
    parser.add_argument("--base", default=str(ROOT / "osarq" / "plant_corners.json"),
                        help="a table written before, whose TDC and detector fields are kept")
    parser.add_argument("--peakdet", help="spec folder whose peakdet logs give detector_settle_ns and comparator_latency_ps")
    parser.add_argument("--out", default=str(ROOT / "osarq" / "plant_corners.json"))
    parser.add_argument("--run", help="label of the runs, by default their command and commit")
    arguments = parser.parse_args(argv)
    try:
        table = build_table(arguments.models, arguments.base, arguments.peakdet, arguments.run)
    except TableError as error:
        print(f"plant_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

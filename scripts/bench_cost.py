#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_cost.py    CPU and wall time of every bench run
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|wall_s)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
COMMAND_LOG = "command.log"
SAMPLE = "_sample_"


class CostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folders(spec):
    """(bench, corner, folder) of every run under a signoff spec folder.

    A run folder holds the bench's deck or command log. A mismatch sample of
    a corner has a folder of its own, CORNER_sample_N.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise CostError(f"{spec} is not a folder")
    runs = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            if any(folder.glob("*.log")):
                runs.append((bench.name, folder.name.split(SAMPLE)[0], folder))
    if not runs:
        raise CostError(f"no bench run under {spec}")
    return runs


def printed(text):
    """The last cpu_s and wall_s that a command bench printed, or raise."""
    found = dict(FIGURE.findall(text))
    missing = [name for name in ("cpu_s", "wall_s") if name not in found]
    if missing:
        raise CostError(f"no {' or '.join(missing)} printed")
    values = {name: float(found[name]) for name in ("cpu_s", "wall_s")}
    if any(value < 0 for value in values.values()):
        raise CostError(f"negative time {values}")
    return values


def file_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [p.stat().st_mtime for p in Path(folder).rglob("*") if p.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds too few files to time")
    return max(times) - min(times)


def cost(folder):
    """CPU and wall time of one run: printed by a command bench, file times for a deck."""
    folder = Path(folder)
    log = folder / COMMAND_LOG
    if log.is_file():
        return printed(log.read_text(errors="replace"))
    return {"cpu_s": None, "wall_s": file_span(folder)}


def table(spec):
    """{(bench, corner): {'cpu_s', 'wall_s', 'runs'}} summed over samples."""
    rows = {}
    for bench, corner, folder in run_folders(spec):
        try:
            found = cost(folder)
        except (CostError, OSError) as error:
            raise CostError(f"{bench} at {corner} ({folder}): {error}") from error
        row = rows.setdefault((bench, corner), {"cpu_s": 0.0, "wall_s": 0.0, "runs": 0})
        row["runs"] += 1
        row["wall_s"] += found["wall_s"]
        row["cpu_s"] = None if found["cpu_s"] is None or row["cpu_s"] is None else row["cpu_s"] + found["cpu_s"]
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(rows):
    lines = [f"{'bench':<14} {'corner':<9} {'runs':>4} {'cpu_s':>9} {'wall_s':>8}"]
    total = 0.0
    for (bench, corner), row in sorted(rows.items()):
        cpu = row["cpu_s"]
        lines.append(f"{bench:<14} {corner:<9} {row['runs']:>4} {'-' if cpu is None else f'{cpu:.0f}':>9} "
                     f"{row['wall_s']:>8.0f}")
        total += cpu or 0.0
    lines.append(f"printed CPU in all: {total:.0f} s ({total / 60:.1f} min); a '-' is a deck bench, "
                 "which prints no CPU and is timed by its files")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of every bench run under a signoff spec folder")
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/osarq/spec")
    args = parser.parse_args(argv)
    try:
        print(report(table(args.spec)))
    except CostError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# amplitude_stack.py    Swing error of detector and comparator seeds
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_PCT = 5.0
MIN_SAMPLES = 30
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")


class StackError(RuntimeError):
    pass


def figure(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise StackError(f"{name} missing")
    return float(found[-1])


def samples(folder, corner, names):
    """{index: {name: value}} from every sample run of one bench at one corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StackError(f"{folder} is missing")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match or match["corner"] != corner:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise StackError(f"{log} is missing")
        text = log.read_text(errors="replace")
        try:
            found[int(match["index"])] = {name: figure(text, name) for name in names}
        except StackError as error:
            raise StackError(f"{log}: {error}") from error
    if not found:
        raise StackError(f"no {corner} samples in {folder}")
    return found


def stack(detector, comparator, minimum=MIN_SAMPLES):
    """Swing error of each seed: the detector trip plus the comparator offset through the detector slope."""
    common = sorted(set(detector) & set(comparator))
    if len(common) < minimum:
        raise StackError(f"{len(common)} seeds in both benches, {minimum} needed")
    det = np.array([detector[k]["detector_trip_pct"] for k in common])
    slope = np.array([detector[k]["detector_slope"] for k in common])
    target = np.array([detector[k]["target_v"] for k in common])
    if np.any(slope <= 0) or np.any(target <= 0):
        raise StackError("detector slope and target must be positive")
    offset = np.array([comparator[k]["offset_mv"] for k in common])
    cmp = offset * 1e-3 / slope / target * 100
    total = det + cmp
    worst = int(np.argmax(np.abs(total)))
    # Seed k of one bench and seed k of the other need not be independent
    # draws, so the two parts are also added as if they were.
    rss = 3 * np.hypot(np.std(det, ddof=1), np.std(cmp, ddof=1))
    return {
        "seeds": len(common),
        "detector_mean_pct": float(np.mean(det)),
        "detector_3sigma_pct": float(3 * np.std(det, ddof=1)),
        "comparator_mean_pct": float(np.mean(cmp)),
        "comparator_3sigma_pct": float(3 * np.std(cmp, ddof=1)),
        "total_mean_pct": float(np.mean(total)),
        "total_3sigma_pct": float(3 * np.std(total, ddof=1)),
        "rss_3sigma_pct": float(rss),
        "total_min_pct": float(np.min(total)),
        "total_max_pct": float(np.max(total)),
        "worst_pct": float(total[worst]),
        "worst_seed": common[worst],
        "over_limit": int(np.count_nonzero(np.abs(total) > LIMIT_PCT)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="swing error of the detector and comparator seeds")
    parser.add_argument("--detector", required=True, help="spec/peakdet_mc folder of a sample run")
    parser.add_argument("--comparator", required=True, help="spec/comparator folder of a sample run")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        detector = samples(args.detector, args.corner, ("detector_trip_pct", "detector_slope", "target_v"))
        comparator = samples(args.comparator, args.corner, ("offset_mv",))
        result = stack(detector, comparator)
    except StackError as error:
        print(f"amplitude_stack: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{args.corner}_{key} = {value:.4g}" if isinstance(value, float) else f"{args.corner}_{key} = {value}")
    return 1 if result["over_limit"] else 0


if __name__ == "__main__":
    sys.exit(main())

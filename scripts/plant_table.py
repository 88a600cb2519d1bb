#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plant_table.py    Plant corner table from sign-off logs
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
SWING = re.compile(r"^swing_res(\d+)_v$")

# figures read from each bench's log
DCO_FIGURES = ("target_v", "coarse_4g", "fine_4g", "kdco_khz", "fmin_ghz", "fmax_ghz", "startup_ns",
               "res_target", "res_target_bias6", "res_target_bias4", "swing_start_band0_v",
               "swing_start_band63_v")
TDC_FIGURES = ("step_ps", "span_ps", "zero_lsb", "period_lsb", "dither_lsb", "sel2_word")
LOOP_FIGURES = ("kdco_khz", "band_step_mhz", "tdc_step_ps", "amplitude_res", "amplitude_bias",
                "coarse_preset", "fine_preset")
PEAKDET_FIGURES = ("detector_settle_ns", "comparator_latency_ps")

# shortest CKR period, one CK270 period short of 8 ns before lock
CKR_PS = 7400.0

# Detector settling to within 1 mV of the target after pd_rst falls, and the
# comparator's latency in CKR edges, until the peakdet bench prints them. Only
# the slowest corner (ss_hot, 37 ns) is known, so it stands for all three.
PRESENT_DETECTOR = {"settle_ns": 37.0, "comp_latency_cycles": 1}
PRESENT_DETECTOR_SOURCE = "present values: 37 ns settling (ss_hot, the slowest) and 1 edge of latency"

# Bias code at which calibration step 1 stops, until the redesigned bias DAC
# is measured
PRESENT_BIAS_STOP = 4

# Fields that come from the peakdet bench or from the bias stop, not from the
# dco, tdc and loop benches
DETECTOR_FIELDS = ("detector_settle_ns", "comp_latency_cycles", "bias_stop")


class TableError(ValueError):
    pass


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


def pick(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise TableError(f"{source} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def detector_figures(folder, corner):
    """Settling and comparator latency of one corner, from the peakdet log or the present values.

    The comparator decides on a CKR edge and the logic samples its output on
    the next one, so a latency under the shortest CKR period is one edge.
    """
    if folder is None:
        return dict(PRESENT_DETECTOR)
    log = bench_log(Path(folder), "peakdet", corner)
    figures = pick(read_figures(log), PEAKDET_FIGURES, log)
    if not figures["detector_settle_ns"] > 0:
        raise TableError(f"{log}: detector_settle_ns {figures['detector_settle_ns']} is not a settling time")
    latency = figures["comparator_latency_ps"]
    if not 0 < latency < 3 * CKR_PS:
        raise TableError(f"{log}: comparator_latency_ps {latency} is not 0 to 3 CKR periods")
    return {"settle_ns": figures["detector_settle_ns"], "comp_latency_cycles": math.ceil(latency / CKR_PS)}


def detector_fields(peakdet, corner, bias_stop):
    figures = detector_figures(peakdet, corner)
    return {"detector_settle_ns": figures["settle_ns"],
            "comp_latency_cycles": int(figures["comp_latency_cycles"]),
            "bias_stop": bias_stop}


def corner_row(folder, corner):
    dco_log, tdc_log, loop_log = (bench_log(folder, bench, corner) for bench in ("dco", "tdc", "loop"))
    dco_all = read_figures(dco_log)
    dco = pick(dco_all, DCO_FIGURES, dco_log)
    tdc = pick(read_figures(tdc_log), TDC_FIGURES, tdc_log)
    loop = pick(read_figures(loop_log), LOOP_FIGURES, loop_log)

    swing = {int(SWING.match(name).group(1)): value
             for name, value in dco_all.items() if SWING.match(name)}
    if len(swing) < 3:
        raise TableError(f"{dco_log} has {len(swing)} swing_res*_v points, at least 3 are needed")
    res_sorted = sorted(swing)
    if any(swing[b] <= swing[a] for a, b in zip(res_sorted, res_sorted[1:])):
        raise TableError(f"{dco_log}: swing does not rise with res")

    # The presets of the locked loop lie at the calibrated codes, so their
    # distance from the start-code point of 4.0 GHz is the amplitude shift.
    shift_mhz = ((dco["coarse_4g"] - loop["coarse_preset"]) * loop["band_step_mhz"]
                 + (dco["fine_4g"] - loop["fine_preset"]) * loop["kdco_khz"] * 1e-3)
    if not 0.0 < shift_mhz < 20 * loop["band_step_mhz"]:
        raise TableError(f"{corner}: amplitude shift {shift_mhz:.1f} MHz is not plausible")

    return {
        "coarse_4g": int(dco["coarse_4g"]),
        "fine_4g": int(dco["fine_4g"]),
        "band_step_mhz": loop["band_step_mhz"],
        "kdco_khz": loop["kdco_khz"],
        "amplitude_shift_mhz": round(shift_mhz, 3),
        "target_v": dco["target_v"],
        "startup_ns": dco["startup_ns"],
        "swing_res_v": {str(res): swing[res] for res in res_sorted},
        "res_target_bias": {"7": dco["res_target"], "6": dco["res_target_bias6"],
                            "4": dco["res_target_bias4"]},
        "tdc_step_ps": loop["tdc_step_ps"],
        "span_steps": round(tdc["span_ps"] / tdc["step_ps"], 3),
        "zero_steps": tdc["zero_lsb"],
        "sel2_steps": tdc["sel2_word"] - tdc["zero_lsb"],
        "dither_steps": tdc["dither_lsb"],
        "checks": {
            "dco_kdco_khz": dco["kdco_khz"],
            "fmin_ghz": dco["fmin_ghz"],
            "fmax_ghz": dco["fmax_ghz"],
            "swing_start_band0_v": dco["swing_start_band0_v"],
            "swing_start_band63_v": dco["swing_start_band63_v"],
            "tdc_bench_step_ps": tdc["step_ps"],
            "period_lsb": tdc["period_lsb"],
            "amplitude_bias": int(loop["amplitude_bias"]),
            "amplitude_res": int(loop["amplitude_res"]),
            "coarse_preset": int(loop["coarse_preset"]),
            "fine_preset": int(loop["fine_preset"]),
        },
    }


def run_label(folder):
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return str(folder)
    return f"{folder} (commit {commit})"


def base_rows(path):
    """Bench rows of a table this script wrote before, less the detector fields."""
    try:
        table = json.loads(Path(path).read_text())
        rows = {corner: table["corners"][corner] for corner in CORNERS}
        run, source = table["run"], table["source"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not a corner table: {error}") from None
    if table.get("generator") != "scripts/plant_table.py":
        raise TableError(f"{path} was not written by scripts/plant_table.py")
    return {corner: {k: v for k, v in row.items() if k not in DETECTOR_FIELDS} for corner, row in rows.items()}, \
        run, source.split("; ")[0]


def build_table(folder=None, run=None, base=None, peakdet=None, bias_stop=PRESENT_BIAS_STOP,
                bias_source="until measured"):
    if (folder is None) == (base is None):
        raise TableError("give either the spec folder of a sign-off run or a base table")
    if not 0 <= bias_stop <= 7:
        raise TableError(f"bias stop {bias_stop} is not a bias code")
    if base is not None:
        rows, base_run, source = base_rows(base)
        run = run or base_run
    else:
        folder = Path(folder)
        rows = {corner: corner_row(folder, corner) for corner in CORNERS}
        run = run or run_label(folder)
        source = "schematic figures of one whole sign-off run (dco, tdc and loop benches)"
    for corner in CORNERS:
        rows[corner].update(detector_fields(peakdet, corner, bias_stop))
    detector = f"peakdet bench of {run_label(Path(peakdet))}" if peakdet else PRESENT_DETECTOR_SOURCE
    return {
        "generator": "scripts/plant_table.py",
        "run": run,
        "source": f"{source}; detector: {detector}; bias stop {bias_stop} at every corner, {bias_source}",
        "corners": rows,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Plant corner table from sign-off logs")
    parser.add_argument("folder", nargs="?", help="spec folder of a whole sign-off run")
    parser.add_argument("--base", help="a table written before, whose bench rows are kept")
    parser.add_argument("--peakdet", help="spec folder whose peakdet logs give detector_settle_ns and comparator_latency_ps")
    parser.add_argument("--bias-stop", type=int, default=PRESENT_BIAS_STOP, help="bias code where step 1 stops")
    parser.add_argument("--bias-source", default="until measured", help="where the bias stop comes from")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "osarq" / "plant_corners.json"))
    parser.add_argument("--run", help="label of the run, by default its folder and commit")
    arguments = parser.parse_args(argv)
    try:
        table = build_table(arguments.folder, arguments.run, arguments.base, arguments.peakdet,
                            arguments.bias_stop, arguments.bias_source)
    except TableError as error:
        print(f"plant_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

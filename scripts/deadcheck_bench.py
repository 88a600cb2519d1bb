#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deadcheck_bench.py    Dead-tank check in lock on transistors
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osarq import codes, spice  # noqa: E402
from osarq.codes import START_BIAS, START_RES, SWING_TARGET_K  # noqa: E402
from osarq.waveform import WaveformError, crossings  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

CKR_PERIOD  = 8e-9
CKR_FIRST   = 2e-9
EDGE        = 30e-12
CALIBRATE   = 7e-9
CHECK_EDGE  = 3
CHECK_READS = 4
STOP_EDGE   = 8
LAST_EDGE   = 13
STOP        = CKR_FIRST + LAST_EDGE * CKR_PERIOD
PRE_WINDOW  = 16e-9
LOW_BAND    = 5e-3
READ_GUARD  = 50e-12

CALIBRATED_BIAS = 7
SMALLEST_SWING  = 0.95
STOPPED_BIAS    = 0
STOPPED_RES     = 0

COPIES = ("a", "b", "c")
VECTORS = ["diff_a", "diff_b", "diff_c", "v(ck)", "v(low_a)", "v(low_c)", "v(vpk_a)",
           "v(vref_a)", "v(vpk_c)", "v(vref_c)", "v(comp_a)", "v(comp_c)"]


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def corner_codes(table, corner):
    """Band, fine, bias and the resistor codes at the target and at its smallest calibrated swing.

    The band is the start-code band for 4.0 GHz less the shift that the
    calibrated codes bring, and the resistor codes come from the swing
    against resistor code at bias 7 in the same sign-off run.
    """
    try:
        row = table["corners"][corner]
        band = int(row["coarse_4g"] - round(row["amplitude_shift_mhz"] / row["band_step_mhz"]))
        fine = int(row["fine_4g"])
        target = float(row["target_v"])
        res_target = int(round(row["res_target_bias"][str(CALIBRATED_BIAS)]))
        points = sorted((int(code), float(swing)) for code, swing in row["swing_res_v"].items())
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"corner {corner}: no usable codes ({error})") from error
    res_low = code_at_swing(points, SMALLEST_SWING * target)
    return {"band": band, "fine": fine, "bias": CALIBRATED_BIAS, "res": res_target,
            "res_low": res_low, "target": target}


def code_at_swing(points, swing):
    """Resistor code where the swing, rising with the code, reaches `swing`."""
    code = np.array([p[0] for p in points], dtype=float)
    level = np.array([p[1] for p in points], dtype=float)
    if code.size < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("swing must rise with the resistor code")
    if not level[0] <= swing <= level[-1]:
        raise MeasureError(f"swing {swing:.4g} V is outside the sweep")
    return int(round(float(np.interp(swing, level, code))))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_time(index):
    return CKR_FIRST + index * CKR_PERIOD


def pwl(points, vdd):
    return " ".join(f"{t:.5e} {vdd * v:g}" for t, v in points)


def logic_line(name, changes, vdd):
    """A logic output: PWL source into a kit inverter, so the line is the source inverted."""
    points = [(0.0, 1 - changes[0][1])]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + EDGE, 1 - level)]
    return [f"v{name} {name}_s 0 pwl({pwl(points, vdd)})",
            f"x{name} {name} {name}_s vdda 0 sg13g2_inv_1"]


def code_lines(copy, schedule, vdd):
    """Code lines through 1 kohm from PWL sources, for a list of (time, bits)."""
    lines = []
    for node in schedule[0][1]:
        points = [(0.0, schedule[0][1][node])]
        for time, bits in schedule[1:]:
            if bits[node] != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, bits[node])]
        lines += [f"vc{copy}_{node} {node}_{copy}_s 0 pwl({pwl(points, vdd)})",
                  f"rc{copy}_{node} {node}_{copy}_s {node}_{copy} 1k"]
    return lines


def copy_lines(copy, schedule, vdd):
    ports = " ".join(f"{node}_{copy}" for node in codes.dco_ports())
    return [f"* copy {copy}",
            f"xdco_{copy} outp_{copy} outn_{copy} {ports} vdda 0 dco",
            f"xcoil_{copy} outp_{copy} outn_{copy} 0 coil",
            f"xload_{copy} outp_{copy} outn_{copy} vdda vddc vddd 0 divider_load",
            f"xpk_{copy} outp_{copy} outn_{copy} vpk_{copy} vref_{copy} rst_{copy} low_{copy} vdda 0 peakdet",
            f"xcmp_{copy} vpk_{copy} vref_{copy} ck comp_{copy} vdda 0 comparator",
            f"xcl_{copy} compb_{copy} comp_{copy} vdda 0 sg13g2_inv_1",
            "* start-up kick of 64 fC, as in the dco bench",
            f"ikick_{copy} outn_{copy} outp_{copy} pwl(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)",
            *code_lines(copy, schedule, vdd), ""]


def deck(env, found):
    vdd = env.vdd
    start = codes.dco_bits(found["band"], found["fine"], START_BIAS, START_RES)
    calibrated = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res"])
    smallest = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res_low"])
    stopped = codes.dco_bits(found["band"], found["fine"], STOPPED_BIAS, STOPPED_RES)
    check_on = edge_time(CHECK_EDGE) + READ_GUARD
    check_off = edge_time(CHECK_EDGE + CHECK_READS) + READ_GUARD
    stop_at = edge_time(STOP_EDGE) + READ_GUARD
    lines = [env.preamble("Dead-tank check in lock: DCO, coil, divider load, detector, comparator"),
             f".include {ROOT / 'benches' / 'divider_load.sp'}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}", "",
             "* CKR through two kit inverters",
             f"vck ck_s 0 pulse(0 {vdd} {CKR_FIRST:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{CKR_PERIOD / 2 - EDGE:.4e} {CKR_PERIOD:.4e})",
             "xckb ckb ck_s vdda 0 sg13g2_inv_1", "xckd ck ckb vdda 0 sg13g2_inv_1", ""]
    lines += logic_line("rst_a", [(0.0, 0)], vdd) + logic_line("rst_b", [(0.0, 0)], vdd)
    lines += logic_line("rst_c", [(0.0, 0)], vdd)
    lines += logic_line("low_a", [(0.0, 0), (check_on, 1), (check_off, 0)], vdd)
    lines += logic_line("low_b", [(0.0, 0)], vdd)
    lines += logic_line("low_c", [(0.0, 0), (check_on, 1)], vdd)
    lines.append("")
    lines += copy_lines("a", [(0.0, start), (CALIBRATE, calibrated)], vdd)
    lines += copy_lines("b", [(0.0, start), (CALIBRATE, calibrated)], vdd)
    lines += copy_lines("c", [(0.0, start), (CALIBRATE, smallest), (stop_at, stopped)], vdd)
    saved = [f"v(out{side}_{c})" for c in COPIES for side in "pn"] + VECTORS[3:]
    lines += [".option method=trap trtol=40",
              f".save {' '.join(saved)}",
              ".control", "set num_threads=1",
              f"tran 5p {STOP:.5e} 0 5p",
              *[f"let diff_{c} = v(outp_{c}) - v(outn_{c})" for c in COPIES],
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata deadcheck.dat {' '.join(VECTORS)}",
              ".endc", ".end", ""]
    return "\n".join(lines), {"check_on": check_on, "check_off": check_off, "stop_at": stop_at}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_table(path, names):
    """A single-scale `wrdata` file with its header line as {name: (time, value)}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if header != ["time"] + list(names):
        raise MeasureError(f"{path}: columns {header} are not time and {list(names)}")
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: {table.shape} is not a table of {len(names)} vectors")
    return {name: (table[:, 0], table[:, i + 1]) for i, name in enumerate(names)}


def phase_hit(time, checked, reference, check_on, check_off, end, window=PRE_WINDOW):
    """Edge shift of the checked copy against the reference, and the frequency step.

    Rising zero crossings of the two differential outputs are paired by count
    from the start, where both copies run alike, so both must make the same
    number of edges until `end`. The shift before the check is the mean over
    `window` before it. The frequency step is the mean frequency difference
    over the check. A positive shift is a later edge.
    """
    edges_c = crossings(time, checked, 0.0, "rise")
    edges_r = crossings(time, reference, 0.0, "rise")
    edges_r = edges_r[edges_r <= end]
    if edges_r.size < 20 or edges_c.size < edges_r.size:
        raise MeasureError(f"{edges_c.size} and {edges_r.size} edges: the copies did not run together")
    edges_c = edges_c[:edges_r.size]
    keep = edges_r >= check_on - window
    edges_c, edges_r = edges_c[keep], edges_r[keep]
    period = float(np.median(np.diff(edges_r)))
    shift = edges_c - edges_r
    if np.max(np.abs(shift)) > period / 4:
        raise MeasureError("the copies are more than a quarter period apart")
    before = shift[edges_r < check_on]
    during = (edges_r >= check_on) & (edges_r <= check_off)
    if before.size < 4 or np.count_nonzero(during) < 4:
        raise MeasureError("too few edges before or during the check")
    slope_before = np.polyfit(edges_r[edges_r < check_on], before, 1)[0]
    hit = float(np.mean(shift[-8:]) - np.mean(before))
    inside = np.nonzero(during)[0]
    span = edges_r[inside[-1]] - edges_r[inside[0]]
    drift = shift[inside[-1]] - shift[inside[0]]
    step = -drift / span / period
    worst = float(np.max(np.abs(shift - np.mean(before))))
    return {"phase_hit_ps": abs(hit) * 1e12, "phase_shift_ps": hit * 1e12, "worst_shift_ps": worst * 1e12,
            "freq_step_khz": step * 1e-3, "slope_before_ps_per_ns": slope_before * 1e12 * 1e-9,
            "f_ghz": 1e-9 / period}


def swing(time, diff, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("no samples for the swing")
    return float((np.max(diff[inside]) - np.min(diff[inside])) / 2)


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the run")
    return float(np.interp(at, time, value))


def reads(time, clock, comp, half, start, stop):
    """Comparator output just before each CKR edge in (start, stop], as the logic samples it.

    The value before an edge is the decision of the edge before it.
    """
    edges = crossings(time, clock, half, "rise")
    edges = edges[(edges > start) & (edges <= stop)]
    return [(float(t), int(value_at(time, comp, t - READ_GUARD) > half)) for t in edges]


def reference_settle(time, clock, vref, half, since, until, band=LOW_BAND):
    """Time from `since` to the first CKR edge from which on vref, sampled just before
    each edge, stays within `band` of its last sample before `until`.

    The edge that launched the change at `since` reaches the comparator a few
    ps after it, so edges within a nanosecond of `since` are not counted.
    """
    edges = crossings(time, clock, half, "rise")
    edges = edges[(edges > since + 1e-9) & (edges <= until)]
    if edges.size < 3:
        raise MeasureError("too few clock edges to settle on")
    samples = np.array([value_at(time, vref, t - READ_GUARD) for t in edges])
    outside = np.nonzero(np.abs(samples - samples[-1]) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= edges.size - 1:
        raise MeasureError("vref did not settle before the last edge")
    return float(edges[first] - since)


def first_zero(read_list, since):
    """Time from `since` to the first CKR edge whose read is 0 and all later reads too."""
    later = [(t, bit) for t, bit in read_list if t > since]
    if not later or later[-1][1] != 0:
        raise MeasureError("the comparator never read 0 for good")
    index = len(later) - 1
    while index > 0 and later[index - 1][1] == 0:
        index -= 1
    return later[index][0] - since


def figures(waves, times, vdd):
    time = waves["diff_a"][0]
    get = {name: value for name, (_, value) in waves.items()}
    half = vdd / 2
    check_on, check_off, stop_at = times["check_on"], times["check_off"], times["stop_at"]
    clock = get["v(ck)"]

    hit = phase_hit(time, get["diff_a"], get["diff_b"], check_on, check_off, time[-1] - 1e-9)
    out = {f"{key}": value for key, value in hit.items()}
    out["swing_v"] = swing(time, get["diff_b"], check_on - PRE_WINDOW, check_on)
    out["swing_end_v"] = swing(time, get["diff_b"], time[-1] - 4e-9, time[-1])

    check_reads = reads(time, clock, get["v(comp_a)"], half, check_on, check_off + CKR_PERIOD)
    out["check_read"] = check_reads[-1][1] if check_reads else -1
    low_on = crossings(time, get["v(low_c)"], half, "rise")
    if low_on.size != 1:
        raise MeasureError("low of copy c must rise once")
    out["low_settle_ns"] = reference_settle(time, clock, get["v(vref_c)"], half, low_on[0], stop_at) * 1e9
    read_c = reads(time, clock, get["v(comp_c)"], half, low_on[0], time[-1])
    before_stop = [bit for t, bit in read_c if low_on[0] + out["low_settle_ns"] * 1e-9 <= t <= stop_at]
    if not before_stop:
        raise MeasureError("no read of copy c between the settled reference and the stop")
    out["running_read"] = min(before_stop)
    out["running_swing_v"] = swing(time, get["diff_c"], stop_at - PRE_WINDOW, stop_at)
    margin_at = stop_at - READ_GUARD
    out["running_margin_mv"] = (value_at(time, get["v(vpk_c)"], margin_at)
                                - value_at(time, get["v(vref_c)"], margin_at)) * 1e3
    out["stop_to_zero_ns"] = first_zero(read_c, stop_at) * 1e9
    out["stopped_read"] = read_c[-1][1]
    out["stopped_swing_mv"] = swing(time, get["diff_c"], time[-1] - 4e-9, time[-1]) * 1e3
    out["stopped_margin_mv"] = (value_at(time, get["v(vpk_c)"], time[-1] - READ_GUARD)
                                - value_at(time, get["v(vref_c)"], time[-1] - READ_GUARD)) * 1e3
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure_only(folder, vdd):
    """Figures of a finished run from its deadcheck.dat, with the timing of this file."""
    waves = read_table(Path(folder) / "deadcheck.dat", VECTORS)
    times = {"check_on": edge_time(CHECK_EDGE) + READ_GUARD,
             "check_off": edge_time(CHECK_EDGE + CHECK_READS) + READ_GUARD,
             "stop_at": edge_time(STOP_EDGE) + READ_GUARD}
    return figures(waves, times, vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--measure"]:
        try:
            out = measure_only(argv[1], float(argv[2]))
        except (IndexError, ValueError, OSError, WaveformError, MeasureError) as error:
            print(f"deadcheck: {error}", file=sys.stderr)
            return 1
        for key, value in out.items():
            print(f"{key} = {value:.6g}")
        return 0
    try:
        env = spice.Environment()
        table = json.loads((ROOT / "osarq" / "plant_corners.json").read_text())
        found = corner_codes(table, env.corner)
        text, times = deck(env, found)
        log = spice.run(text, env.folder, "deadcheck", timeout=3000)
        waves = read_table(env.folder / "deadcheck.dat", VECTORS)
        out = figures(waves, times, env.vdd)
    except (spice.SpiceError, WaveformError, MeasureError, OSError, ValueError) as error:
        print(f"deadcheck: {error}", file=sys.stderr)
        return 1
    for key in ("band", "fine", "bias", "res", "res_low"):
        print(f"code_{key} = {found[key]}")
    print(f"target_v = {found['target']:.4f}")
    print(f"swing_target_share = {out['swing_v'] / (SWING_TARGET_K * env.vdd):.4f}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds(log):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

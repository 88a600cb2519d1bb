#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deadcheck_bench.py    Dead-tank check in lock on transistors
# ------------------------------------------------------------------------------

import json
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osarq import codes, spice  # noqa: E402
from osarq.codes import SWING_TARGET_K  # noqa: E402
from osarq.waveform import WaveformError, crossings  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

CKR_PERIOD   = 8e-9
CKR_FIRST    = 2e-9
EDGE         = 30e-12
READ_GUARD   = 50e-12
KICK         = "pwl(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)"

CHECK_EDGE   = 2
LOW_EDGE     = 1
STOP_CYCLES  = 5
PRE_WINDOW   = 8e-9
SETTLE_AFTER = 16e-9
HIT_WINDOW   = 4e-9
LOW_BAND     = 5e-3

SMALLEST_SWING  = 0.95
STOPPED_BIAS    = 0
STOPPED_RES     = 0

REGISTERS = ROOT / "rtl" / "regs.sv"

# Copy c reads levels only, so it runs at 10 ps. The phase hit of copies a
# and b is read at 5 ps.
COPIES = ("a", "b", "c")
LOADS = {"a": "divider_core", "b": "divider_core", "c": "divider_core"}
STEPS = {"a": 5e-12, "b": 5e-12, "c": 10e-12}
WORKERS = 2


class MeasureError(RuntimeError):
    pass


def vectors(copy):
    return [f"diff_{copy}", "v(ck)", f"v(low_{copy})", f"v(vpk_{copy})", f"v(vref_{copy})", f"v(comp_{copy})"]


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def corner_codes(table, corner):
    """Band, fine, bias and the resistor codes at the target and at its smallest calibrated swing.

    The band is the start-code band for 4.0 GHz less the shift that the
    calibrated codes bring. The bias is the one that step 1 kept in the
    model bench's run, and the resistor codes come from that run's swing
    against the resistor code at this bias. Codes where the tank stopped
    (zero swing) are left out of the line.
    """
    try:
        row = table["corners"][corner]
        band = int(row["coarse_4g"] - round(row["amplitude_shift_mhz"] / row["band_step_mhz"]))
        fine = int(round(row["fine_4g"]))
        target = float(row["target_v"])
        bias = int(row["sweep_bias"])
        points = sorted((int(code), float(swing)) for code, swing in row["swing_sweep_v"].items() if float(swing) > 0)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"corner {corner}: no usable codes ({error})") from error
    if not 0 <= bias <= 7:
        raise MeasureError(f"corner {corner}: bias {bias} is not a bias code")
    return {"band": band, "fine": fine, "bias": bias, "res": code_at_swing(points, target),
            "res_low": code_at_swing(points, SMALLEST_SWING * target), "target": target}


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


def low_wait(text):
    """low_wait at its reset value in the register block's source."""
    found = re.findall(r"^\s*localparam\s+logic\s*\[[^\]]+\]\s*LOW_WAIT_RESET\s*=\s*\d+'d(\d+)\s*;",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("LOW_WAIT_RESET is not found once in the register block")
    return max(1, int(found[0]))


def timing(wait):
    """Event times of the three runs, from the CKR edges that the logic acts on.

    The check holds pd_low for low_wait + 1 cycles after the edge that raises
    it, and the logic's read is comp before edge low_wait - 2 after it (two
    synchroniser stages and the decide cycle). Copy c raises pd_low the same
    way and stops within that check, so its last read is the check's own.
    """
    if wait - 2 <= STOP_CYCLES:
        raise MeasureError(f"low_wait {wait} leaves copy c no read after its stop")
    check_on = edge_time(CHECK_EDGE) + READ_GUARD
    check_off = edge_time(CHECK_EDGE + wait + 1) + READ_GUARD
    return {"check_on": check_on,
            "check_off": check_off,
            "check_read": edge_time(CHECK_EDGE + wait - 2),
            "end_ab": check_off + SETTLE_AFTER + HIT_WINDOW,
            "low_on": edge_time(LOW_EDGE) + READ_GUARD,
            "stop_at": edge_time(LOW_EDGE + STOP_CYCLES) + READ_GUARD,
            "stopped_read": edge_time(LOW_EDGE + wait - 2),
            "end_c": edge_time(LOW_EDGE + wait - 1)}


def pwl(points, vdd):
    return " ".join(f"{t:.5e} {vdd * v:g}" for t, v in points)


def logic_line(name, changes, vdd):
    """A logic output: PWL source into a kit inverter, so the line is the source inverted.

    A change to the level it already has still puts its corners in the
    source, so two runs that differ only in that line take the same time
    points.
    """
    points = [(0.0, 1 - changes[0][1])]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + EDGE, 1 - level)]
    return [f"v{name} {name}_s 0 pwl({pwl(points, vdd)})",
            f"x{name} {name} {name}_s vdda 0 sg13g2_inv_1"]


def code_lines(copy, schedule, vdd):
    """Code lines through 1 kohm from their sources, for a list of (time, bits)."""
    lines = []
    for node in schedule[0][1]:
        points = [(0.0, schedule[0][1][node])]
        for time, bits in schedule[1:]:
            if bits[node] != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, bits[node])]
        source = f"pwl({pwl(points, vdd)})" if len(points) > 1 else f"{vdd * points[0][1]:g}"
        lines += [f"vc{copy}_{node} {node}_{copy}_s 0 {source}",
                  f"rc{copy}_{node} {node}_{copy}_s {node}_{copy} 1k"]
    return lines


def load_line(copy):
    if LOADS[copy] == "divider_load":
        return f"xload_{copy} outp_{copy} outn_{copy} vdda vddc vddd 0 divider_load"
    return f"xload_{copy} outp_{copy} outn_{copy} vdda vddc 0 divider_core"


def copy_lines(copy, schedule, vdd):
    ports = " ".join(f"{node}_{copy}" for node in codes.dco_ports())
    return [f"* copy {copy}",
            f"xdco_{copy} outp_{copy} outn_{copy} {ports} vdda 0 dco",
            f"xcoil_{copy} outp_{copy} outn_{copy} 0 coil",
            load_line(copy),
            f"xpk_{copy} outp_{copy} outn_{copy} vpk_{copy} vref_{copy} rst_{copy} low_{copy} vdda 0 peakdet",
            f"xcmp_{copy} vpk_{copy} vref_{copy} ck comp_{copy} vdda 0 comparator",
            f"xcl_{copy} compb_{copy} comp_{copy} vdda 0 sg13g2_inv_1",
            "* start-up kick of 64 fC, as in the dco bench",
            f"ikick_{copy} outn_{copy} outp_{copy} {KICK}",
            *code_lines(copy, schedule, vdd), ""]


def deck(env, found, copy, times):
    """One copy in a run of its own: a and b run to the hit window, c through its stop."""
    vdd = env.vdd
    working = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res"])
    smallest = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res_low"])
    stopped = codes.dco_bits(found["band"], found["fine"], STOPPED_BIAS, STOPPED_RES)
    on, off = times["check_on"], times["check_off"]
    if copy == "a":
        low, schedule, stop = [(0.0, 0), (on, 1), (off, 0)], [(0.0, working)], times["end_ab"]
    elif copy == "b":
        low, schedule, stop = [(0.0, 0), (on, 0), (off, 0)], [(0.0, working)], times["end_ab"]
    else:
        low = [(0.0, 0), (times["low_on"], 1)]
        schedule, stop = [(0.0, smallest), (times["stop_at"], stopped)], times["end_c"]
    load_file = "divider_load.sp" if LOADS[copy] == "divider_load" else "divider_core.sp"
    lines = [env.preamble(f"Dead-tank check in lock, copy {copy}: DCO, coil, divider, detector, comparator"),
             f".include {ROOT / 'benches' / load_file}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}", "",
             "* CKR through two kit inverters",
             f"vck ck_s 0 pulse(0 {vdd} {CKR_FIRST:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{CKR_PERIOD / 2 - EDGE:.4e} {CKR_PERIOD:.4e})",
             "xckb ckb ck_s vdda 0 sg13g2_inv_1", "xckd ck ckb vdda 0 sg13g2_inv_1", ""]
    lines += logic_line(f"rst_{copy}", [(0.0, 0)], vdd) + logic_line(f"low_{copy}", low, vdd)
    lines.append("")
    lines += copy_lines(copy, schedule, vdd)
    names = vectors(copy)
    lines += [".option method=trap trtol=40",
              f".save v(outp_{copy}) v(outn_{copy}) {' '.join(names[1:])}",
              ".control", "set num_threads=1",
              f"tran {STEPS[copy] * 1e12:g}p {stop:.5e} 0 {STEPS[copy] * 1e12:g}p",
              f"let diff_{copy} = v(outp_{copy}) - v(outn_{copy})",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata deadcheck_{copy}.dat {' '.join(names)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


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


def phase_hit(checked, reference, check_on, check_off, end, window=PRE_WINDOW, hit_window=HIT_WINDOW):
    """Edge shift of the checked copy against the reference, and the frequency step.

    `checked` and `reference` are rising zero crossings of the two
    differential outputs, paired by count from the start, where both copies
    run alike, so both must make the same number of edges until `end`. The
    shift before the check is the mean over `window` before it, and the hit is
    the mean shift over the last `hit_window` before `end` less that. The
    frequency step is the mean frequency difference over the check. A
    positive shift is a later edge.
    """
    checked = np.asarray(checked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference <= end]
    if reference.size < 20 or checked.size < reference.size:
        raise MeasureError(f"{checked.size} and {reference.size} edges: the copies did not run together")
    if end - hit_window < check_off:
        raise MeasureError("the hit window starts before the check has ended")
    checked = checked[:reference.size]
    keep = reference >= check_on - window
    checked, reference = checked[keep], reference[keep]
    period = float(np.median(np.diff(reference)))
    shift = checked - reference
    if np.max(np.abs(shift)) > period / 4:
        raise MeasureError("the copies are more than a quarter period apart")
    early = reference < check_on
    during = (reference >= check_on) & (reference <= check_off)
    late = reference >= end - hit_window
    if np.count_nonzero(early) < 4 or np.count_nonzero(during) < 4 or np.count_nonzero(late) < 4:
        raise MeasureError("too few edges before, during or after the check")
    base = np.mean(shift[early])
    slope_before = np.polyfit(reference[early], shift[early], 1)[0]
    slope_after = np.polyfit(reference[late], shift[late], 1)[0]
    hit = float(np.mean(shift[late]) - base)
    inside = np.nonzero(during)[0]
    span = reference[inside[-1]] - reference[inside[0]]
    drift = shift[inside[-1]] - shift[inside[0]]
    step = -drift / span / period
    worst = float(np.max(np.abs(shift - base)))
    return {"slope_before_ps_per_ns": slope_before * 1e12 * 1e-9,
            "slope_after_ps_per_ns": slope_after * 1e12 * 1e-9,
            "phase_hit_ps": abs(hit) * 1e12, "phase_shift_ps": hit * 1e12, "worst_shift_ps": worst * 1e12,
            "freq_step_khz": step * 1e-3, "f_ghz": 1e-9 / period}


def swing(time, diff, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("no samples for the swing")
    return float((np.max(diff[inside]) - np.min(diff[inside])) / 2)


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the run")
    return float(np.interp(at, time, value))


def cycle_mean(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 10:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not inside the run")
    return float(np.mean(value[inside]))


def cycle_drift(time, value, end, period=CKR_PERIOD):
    """Drift of `value` per second: its mean over the period before `end` less its mean over the one before.

    Whole periods of the clock leave out the ripple that each edge puts on
    the detector's hold nodes.
    """
    last = cycle_mean(time, value, end - period, end)
    first = cycle_mean(time, value, end - 2 * period, end - period)
    return (last - first) / period


def reads(time, clock, comp, half, start, stop):
    """Comparator output just before each CKR edge in (start, stop], as the logic samples it.

    The value before an edge is the decision of the edge before it.
    """
    edges = crossings(time, clock, half, "rise")
    edges = edges[(edges > start) & (edges <= stop)]
    return [(float(t), int(value_at(time, comp, t - READ_GUARD) > half)) for t in edges]


def read_at(read_list, at):
    """The read at the CKR edge nominally at `at`."""
    near = [bit for t, bit in read_list if abs(t - at) < CKR_PERIOD / 4]
    if len(near) != 1:
        raise MeasureError(f"no single read at the edge at {at * 1e9:.2f} ns")
    return near[0]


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


def check_figures(wave_a, wave_b, times, vdd):
    """Phase hit, detector level and the logic's read of the check in lock (copies a and b)."""
    time_a, time_b = wave_a["diff_a"][0], wave_b["diff_b"][0]
    a = {name: value for name, (_, value) in wave_a.items()}
    b = {name: value for name, (_, value) in wave_b.items()}
    on, off, end = times["check_on"], times["check_off"], min(time_a[-1], time_b[-1])
    out = phase_hit(crossings(time_a, a["diff_a"], 0.0, "rise"), crossings(time_b, b["diff_b"], 0.0, "rise"),
                    on, off, end)
    level = b["v(vpk_b)"] - b["v(vref_b)"]
    out["detector_at_check_mv"] = cycle_mean(time_b, level, on - CKR_PERIOD, on) * 1e3
    out["detector_at_end_mv"] = cycle_mean(time_b, level, end - CKR_PERIOD, end) * 1e3
    out["swing_v"] = swing(time_b, b["diff_b"], on - PRE_WINDOW, on)
    out["swing_end_v"] = swing(time_b, b["diff_b"], end - HIT_WINDOW, end)
    read_a = reads(time_a, a["v(ck)"], a["v(comp_a)"], vdd / 2, on, off)
    out["check_read"] = read_at(read_a, times["check_read"])
    return out


def stop_figures(wave_c, times, vdd):
    """Low reference settling, the running read and the stopped read (copy c)."""
    time = wave_c["diff_c"][0]
    c = {name: value for name, (_, value) in wave_c.items()}
    half = vdd / 2
    stop_at = times["stop_at"]
    clock = c["v(ck)"]
    low_on = crossings(time, c["v(low_c)"], half, "rise")
    if low_on.size != 1:
        raise MeasureError("low of copy c must rise once")
    out = {"low_settle_ns": reference_settle(time, clock, c["v(vref_c)"], half, low_on[0], stop_at) * 1e9}
    read_c = reads(time, clock, c["v(comp_c)"], half, low_on[0], time[-1])
    before_stop = [bit for t, bit in read_c if low_on[0] + out["low_settle_ns"] * 1e-9 <= t <= stop_at]
    if not before_stop:
        raise MeasureError("no read of copy c between the settled reference and the stop")
    level = c["v(vpk_c)"] - c["v(vref_c)"]
    out["running_drift_mv_per_ns"] = cycle_drift(time, level, stop_at) * 1e3 * 1e-9
    out["running_read"] = min(before_stop)
    out["running_swing_v"] = swing(time, c["diff_c"], stop_at - PRE_WINDOW, stop_at)
    # The table's code only places the tank, so the run itself shows that the
    # read was of a tank at or below the target less 5 %.
    out["running_swing_share"] = out["running_swing_v"] / (SMALLEST_SWING * SWING_TARGET_K * vdd)
    if out["running_swing_share"] > 1:
        raise MeasureError(f"copy c ran at {out['running_swing_v']:.4f} V, above the target less 5 %")
    out["running_margin_mv"] = value_at(time, level, stop_at - READ_GUARD) * 1e3
    out["stop_to_zero_ns"] = first_zero(read_c, stop_at) * 1e9
    out["stopped_read"] = read_at(read_c, times["stopped_read"])
    out["stopped_swing_mv"] = swing(time, c["diff_c"], time[-1] - 4e-9, time[-1]) * 1e3
    out["stopped_margin_mv"] = value_at(time, level, time[-1] - READ_GUARD) * 1e3
    return out


def figures(waves, times, vdd):
    return {**check_figures(waves["a"], waves["b"], times, vdd), **stop_figures(waves["c"], times, vdd)}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_runs(folder):
    return {copy: read_table(Path(folder) / f"deadcheck_{copy}.dat", vectors(copy)) for copy in COPIES}


def simulate(env, found, times):
    """The three runs, two at a time, longest first; their CPU seconds by copy."""
    logs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {copy: pool.submit(spice.run, deck(env, found, copy, times), env.folder, f"deadcheck_{copy}",
                                  timeout=3000) for copy in COPIES}
        try:
            for copy, job in jobs.items():
                logs[copy] = job.result()
        except BaseException:
            for job in jobs.values():
                job.cancel()
            raise
    return {copy: spice.cpu_seconds(log) for copy, log in logs.items()}


def measure_only(folder, vdd):
    """Figures of a finished run from its three data files, with the timing of this file."""
    return figures(read_runs(folder), timing(low_wait(REGISTERS.read_text())), vdd)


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
    started = clock_time.monotonic()
    try:
        env = spice.Environment()
        table = json.loads((ROOT / "osarq" / "plant_corners.json").read_text())
        found = corner_codes(table, env.corner)
        times = timing(low_wait(REGISTERS.read_text()))
        cpu = simulate(env, found, times)
        out = figures(read_runs(env.folder), times, env.vdd)
    except (spice.SpiceError, WaveformError, MeasureError, OSError, ValueError) as error:
        print(f"deadcheck: {error}", file=sys.stderr)
        return 1
    for key in ("band", "fine", "bias", "res", "res_low"):
        print(f"code_{key} = {found[key]}")
    print(f"target_v = {found['target']:.4f}")
    print(f"swing_target_share = {out['swing_v'] / (SWING_TARGET_K * env.vdd):.4f}")
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    for copy in COPIES:
        print(f"cpu_{copy}_s = {cpu[copy]:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {clock_time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

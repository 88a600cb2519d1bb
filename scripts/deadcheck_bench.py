#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# deadcheck_bench.py    Dead-tank check in lock on transistors
# ------------------------------------------------------------------------------

import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osarq import codes, plant, spice  # noqa: E402
from osarq.loopbench import trap_frequency  # noqa: E402
from osarq.modelbench import SwingError, window_frequency  # noqa: E402
from osarq.codes import START_BIAS, START_RES, STEP1_RES, SWING_TARGET_K  # noqa: E402
from osarq.waveform import WaveformError, crossings  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

CKR_PERIOD   = 8e-9
CKR_FIRST    = 2e-9
EDGE         = 30e-12
READ_GUARD   = 50e-12
KICK         = "pwl(0 0 0.5n 0 0.51n 1.6m 0.55n 1.6m 0.56n 0)"

# Every copy starts at the start codes from a kick and takes its working
# codes just after CODE_EDGE, as the logic does once its search ends. The
# swing then falls by about 30 % with a time constant of about 30 ns at
# ss_hot and moves by under 0.02 % a ns only about 120 ns later, so copy a's
# check is decided at the edge at 146 ns and copy c's threshold falls after
# the edge at 122 ns, to be decided from about 138 ns on.
CODE_EDGE    = 1
CHECK_EDGE   = 10
LOW_EDGE     = 15
STOP_CYCLES  = 5
PRE_WINDOW   = 8e-9
SETTLE_AFTER = 16e-9
HIT_WINDOW   = 4e-9
LOW_BAND     = 5e-3

# A read on a swing that still moves by more than SWING_SLOPE % a ns fails
# the bench. The bound is the dco bench's own, and at it the swing moves by
# under 0.7 % over the four cycles of copy c's reads, a seventh of the 5 %
# between the target and copy c's swing.
SWING_SLOPE  = 0.02
SLOPE_WINDOW = 16e-9

SMALLEST_SWING  = 0.95
STOPPED_BIAS    = 0
STOPPED_RES     = 0

REGISTERS = ROOT / "rtl" / "regs.sv"

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# The codes come from three runs of one copy at 20 ps without the comparator,
# ahead of the copies. The survey places 4.0 GHz at the start codes from the
# logic's reset band and two others, and one fine code more. The walk reads
# step 1's codes at that band, bias 7 down to 0 at STEP1_RES, and the sweep
# reads resistor codes at the bias that step 1 keeps. Every frequency is
# converted to what a 5 ps run reads, the step of copies a and b.
#
# A weak code's swing settles with a time constant of 25 to 30 ns, and a
# read 40 ns after its step still lies 5 to 10 % above where it goes, which
# kept bias 1 at tt where the code settles below the target. Each code is
# therefore taken at the crest that an exponential fit of its cycle crests
# approaches, and the read, the fit's time constant and the largest correction
# are printed.
SEARCH_STEP     = 20e-12
FREQUENCY_STEP  = 5e-12
F_TARGET        = 4.0e9
MID_FINE        = 512
SURVEY          = ((20e-9, 32, MID_FINE), (12e-9, 16, MID_FINE), (12e-9, 48, MID_FINE), (12e-9, 48, 0))
SURVEY_WINDOW   = 6e-9
SEARCH_START    = 25e-9
TRIAL_TIME      = 40e-9
READ_WINDOW     = 8e-9
SEARCH_SKIP     = 8e-9
SWEEP_RES       = (896, 768, 640, 512, 384, 256)
STOPPED_V       = 0.05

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

def cycle_crests(time, wave, start, stop):
    """Time and height of every cycle's top in a window, each the vertex of the parabola through three samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    inside = inside[(inside > 0) & (inside < time.size - 1)]
    top = inside[(wave[inside] > wave[inside - 1]) & (wave[inside] >= wave[inside + 1])]
    top = top[wave[top] > 0.5 * np.max(wave[inside])] if inside.size else top
    if top.size < 3:
        raise MeasureError(f"fewer than three cycle tops between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    times, heights = [], []
    for i in top:
        t = time[i - 1:i + 2] - time[i]
        a, b, c = np.polyfit(t, wave[i - 1:i + 2], 2)
        at = -b / (2 * a) if a < 0 else 0.0
        times.append(time[i] + at)
        heights.append(c - b * b / (4 * a) if a < 0 else wave[i])
    return np.array(times), np.array(heights)


def crest_and_slope(time, wave, end, window):
    """Differential crest over `window` before `end`, and its slope there in % a ns.

    The crest is the mean of the tops of both signs, and the slope is the
    line through the cycle means of the tops.
    """
    high_t, high = cycle_crests(time, wave, end - window, end)
    low_t, low = cycle_crests(time, -np.asarray(wave, dtype=float), end - window, end)
    count = min(high.size, low.size)
    level = 0.5 * (high[:count] + low[:count])
    at = 0.5 * (high_t[:count] + low_t[:count])
    crest = float(np.mean(level))
    slope = 100.0 * np.polyfit(at * 1e9, level, 1)[0] / crest
    return crest, float(slope)


def survey_fit(points):
    """1/f^2 as a + b band + c fine from (band, fine, frequency) points, by least squares.

    A band and a fine step each add a fixed capacitance, so 1/f^2 is a plane
    in the two codes.
    """
    if len(points) < 3 or len({(band, fine) for band, fine, _ in points}) != len(points):
        raise MeasureError("the survey needs three or more distinct codes")
    matrix = np.array([[1.0, band, fine] for band, fine, _ in points])
    y = np.array([1.0 / f ** 2 for _, _, f in points])
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the survey does not move both the band and the fine code")
    fit = np.linalg.lstsq(matrix, y, rcond=None)[0]
    if not fit[1] < 0:
        raise MeasureError("a higher band does not raise the frequency")
    return tuple(float(v) for v in fit)


def start_band(fit, fine=MID_FINE, target=F_TARGET):
    """The whole band whose plane holds `target` at `fine`; a band outside 0 to 63 fails."""
    a, per_band, per_fine = fit
    found = int(round((1.0 / target ** 2 - a - per_fine * fine) / per_band))
    if not 0 <= found <= 63:
        raise MeasureError(f"{target / 1e9:.3f} GHz needs band {found}, outside the range")
    return found


def working_band(fit, frequency, band, fine=MID_FINE, target=F_TARGET):
    """Band and fine code for `target` from a frequency read at (band, fine), with the survey's slopes.

    The band is the nearest to `target` at `fine`, and the fine code takes
    the rest. A band or fine code outside its range fails.
    """
    _, per_band, per_fine = fit
    if not per_fine != 0:
        raise MeasureError("the fine code does not move the frequency")
    error = 1.0 / target ** 2 - 1.0 / frequency ** 2
    found = band + int(round(error / per_band))
    code = int(round(fine + (error - per_band * (found - band)) / per_fine))
    if not 0 <= found <= 63:
        raise MeasureError(f"{target / 1e9:.3f} GHz needs band {found}, outside the range")
    if not 0 <= code <= 1023:
        raise MeasureError(f"fine code {code} for {target / 1e9:.3f} GHz is outside the range")
    return found, code


def settled_crest(times, crests, taus=np.geomspace(2e-9, 200e-9, 81)):
    """Crest that a cycle-crest record approaches, from the best fit of a + b exp(-t / tau).

    Each tau of the grid gives a and b by least squares, and the tau with the
    least residual is kept, with its a and tau.
    """
    times = np.asarray(times, dtype=float)
    crests = np.asarray(crests, dtype=float)
    if times.size < 6:
        raise MeasureError("too few cycles to fit the settling")
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones(times.size), np.exp(-(times - times[-1]) / tau)])
        fit, residual, _, _ = np.linalg.lstsq(basis, crests, rcond=None)
        error = float(np.sum((basis @ fit - crests) ** 2))
        if best is None or error < best[0]:
            best = (error, float(fit[0]), float(tau))
    return best[1], best[2]


def search_reads(time, wave, bounds, skip=SEARCH_SKIP):
    """Settled crest, read crest, slope and frequency of each (start, end) segment.

    The crest and slope are read over the last READ_WINDOW. The settled crest
    is where the fit of the cycle crests from `skip` after the step on is
    heading. A segment that leaves under STOPPED_V of swing in its window
    stopped the tank, and reads 0 and no frequency.
    """
    out = []
    if time[-1] < bounds[-1][1] - 0.5 * (time[-1] - time[-2]):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its last code")
    for start, end in bounds:
        window = (time > end - READ_WINDOW) & (time <= end)
        if np.ptp(wave[window]) < 2 * STOPPED_V:
            out.append({"swing": 0.0, "read": 0.0, "slope": 0.0, "tau": 0.0, "frequency": None})
            continue
        crest, slope = crest_and_slope(time, wave, end, READ_WINDOW)
        high_t, high = cycle_crests(time, wave, start + skip, end)
        low_t, low = cycle_crests(time, -np.asarray(wave, dtype=float), start + skip, end)
        count = min(high.size, low.size)
        settled, tau = settled_crest(0.5 * (high_t[:count] + low_t[:count]), 0.5 * (high[:count] + low[:count]))
        out.append({"swing": max(settled, 0.0), "read": crest, "slope": slope, "tau": tau,
                    "frequency": trap_frequency(window_frequency(time, wave, end - READ_WINDOW, end),
                                                SEARCH_STEP, FREQUENCY_STEP)})
    return out


def bias_kept(swings, target):
    """Bias that step 1 keeps, by the plant's copy of amp_cal's search, and the codes it tried."""
    tried = []

    class Trials(dict):
        def __getitem__(self, code):
            tried.append(code)
            return super().__getitem__(code)

    kept = plant.bias_search(Trials(swings), target)
    if kept is None:
        raise MeasureError(f"bias {START_BIAS} at res {STEP1_RES} swings {swings[START_BIAS]:.4g} V, "
                           f"not above the target {target:.4g} V")
    return kept, tried


def res_kept(points, target):
    """Resistor code that step 2 keeps, by the plant's copy of amp_cal's SAR on the swept swings.

    A trial outside the sweep fails, never reads as the sweep's end.
    """
    tried = []

    def trial(code):
        tried.append(code)
        return swing_at_code(points, code)

    return plant.resistor_sar(trial, target), tried


def swing_at_code(points, code):
    """Swing of a sweep of (code, swing) at a code inside it."""
    codes_swept = np.array(sorted(p[0] for p in points), dtype=float)
    levels = np.array([p[1] for p in sorted(points)], dtype=float)
    if codes_swept.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("swing must rise with the resistor code")
    if not codes_swept[0] <= code <= codes_swept[-1]:
        raise MeasureError(f"resistor code {code} is outside the sweep")
    return float(np.interp(code, codes_swept, levels))


def code_at_swing(points, swing):
    """Resistor code where the swing of (code, swing) points, rising with the code, reaches `swing`."""
    points = sorted(points)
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
    return {"code_at": edge_time(CODE_EDGE) + READ_GUARD,
            "check_on": check_on,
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
    if LOADS.get(copy) == "divider_load":
        return f"xload_{copy} outp_{copy} outn_{copy} vdda vddc vddd 0 divider_load"
    return f"xload_{copy} outp_{copy} outn_{copy} vdda vddc 0 divider_core"


def copy_lines(copy, schedule, vdd, comparator=True):
    ports = " ".join(f"{node}_{copy}" for node in codes.dco_ports())
    lines = [f"* copy {copy}",
             f"xdco_{copy} outp_{copy} outn_{copy} {ports} vdda 0 dco",
             f"xcoil_{copy} outp_{copy} outn_{copy} 0 coil",
             load_line(copy),
             f"xpk_{copy} outp_{copy} outn_{copy} vpk_{copy} vref_{copy} rst_{copy} low_{copy} vdda 0 peakdet"]
    if comparator:
        lines += [f"xcmp_{copy} vpk_{copy} vref_{copy} ck comp_{copy} vdda 0 comparator",
                  f"xcl_{copy} compb_{copy} comp_{copy} vdda 0 sg13g2_inv_1"]
    return lines + ["* start-up kick of 64 fC, as in the dco bench",
                    f"ikick_{copy} outn_{copy} outp_{copy} {KICK}",
                    *code_lines(copy, schedule, vdd), ""]


def segments(parts):
    """(time, bits) steps and (start, end) bounds of (duration, band, fine, bias, res) parts."""
    ends = np.cumsum([part[0] for part in parts])
    starts = np.concatenate(([0.0], ends[:-1]))
    schedule = [(float(start), codes.dco_bits(*part[1:])) for start, part in zip(starts, parts)]
    return schedule, [(float(start), float(end)) for start, end in zip(starts, ends)]


def search_deck(env, name, parts):
    """One copy without the comparator, its detector idle, through a list of code parts at SEARCH_STEP."""
    vdd = env.vdd
    schedule, bounds = segments(parts)
    stop = bounds[-1][1]
    lines = [env.preamble(f"Dead-tank check, code search {name}: DCO, coil, divider, detector"),
             f".include {ROOT / 'benches' / 'divider_core.sp'}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}", ""]
    lines += logic_line(f"rst_{name}", [(0.0, 0)], vdd) + logic_line(f"low_{name}", [(0.0, 0)], vdd)
    lines += copy_lines(name, schedule, vdd, comparator=False)
    step = f"{SEARCH_STEP * 1e12:g}p"
    lines += [".option method=trap trtol=40",
              f".save v(outp_{name}) v(outn_{name})",
              ".control", "set num_threads=1",
              f"tran {step} {stop:.5e} 0 {step}",
              f"let diff_{name} = v(outp_{name}) - v(outn_{name})",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata deadcheck_{name}.dat diff_{name}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def deck(env, found, copy, times):
    """One copy in a run of its own: a and b run to the hit window, c through its stop."""
    vdd = env.vdd
    start = codes.dco_bits(found["band"], found["fine"], START_BIAS, START_RES)
    working = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res"])
    smallest = codes.dco_bits(found["band"], found["fine"], found["bias"], found["res_low"])
    stopped = codes.dco_bits(found["band"], found["fine"], STOPPED_BIAS, STOPPED_RES)
    on, off, step = times["check_on"], times["check_off"], times["code_at"]
    if copy == "a":
        low, schedule, stop = [(0.0, 0), (on, 1), (off, 0)], [(0.0, start), (step, working)], times["end_ab"]
    elif copy == "b":
        low, schedule, stop = [(0.0, 0), (on, 0), (off, 0)], [(0.0, start), (step, working)], times["end_ab"]
    else:
        low = [(0.0, 0), (times["low_on"], 1)]
        schedule = [(0.0, start), (step, smallest), (times["stop_at"], stopped)]
        stop = times["end_c"]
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


def counted_reads(read_list, settled, stop):
    """Reads of the decisions latched from the CKR edge `settled` on, up to the edge before `stop`.

    The read at an edge is the decision of the edge before it, so the first
    read counted is the one at the edge after `settled`. `settled` must be
    one of the edges of the list, and a list with no such read fails.
    """
    times = np.array([t for t, _ in read_list])
    found = np.nonzero(np.abs(times - settled) < CKR_PERIOD / 4)[0]
    if found.size != 1:
        raise MeasureError(f"the settled edge at {settled * 1e9:.2f} ns is not one edge of the reads")
    counted = [(t, bit) for t, bit in read_list[found[0] + 1:] if t <= stop]
    if not counted:
        raise MeasureError("no decision latched after vref settled is read before the stop")
    return counted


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
    out["swing_v"], out["swing_slope_pct_ns"] = crest_and_slope(time_b, b["diff_b"], on, PRE_WINDOW)
    out["swing_end_v"] = swing(time_b, b["diff_b"], end - HIT_WINDOW, end)
    read_a = reads(time_a, a["v(ck)"], a["v(comp_a)"], vdd / 2, on, off)
    out["check_read"] = read_at(read_a, times["check_read"])
    _, out["check_swing_slope_pct_ns"] = crest_and_slope(time_a, a["diff_a"], times["check_read"] - CKR_PERIOD,
                                                         SLOPE_WINDOW)
    if abs(out["check_swing_slope_pct_ns"]) > SWING_SLOPE:
        raise MeasureError(f"copy a's check read a swing moving by {out['check_swing_slope_pct_ns']:+.4f} % a ns")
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
    settle = reference_settle(time, clock, c["v(vref_c)"], half, low_on[0], stop_at)
    settled = low_on[0] + settle
    out = {"low_settle_ns": settle * 1e9}
    read_c = reads(time, clock, c["v(comp_c)"], half, low_on[0], time[-1])
    counted = counted_reads(read_c, settled, stop_at)
    decided = [settled] + [t for t, _ in counted[:-1]]
    level = c["v(vpk_c)"] - c["v(vref_c)"]
    crest, slope = crest_and_slope(time, c["diff_c"], stop_at, stop_at - decided[0] + SLOPE_WINDOW)
    out["running_swing_slope_pct_ns"] = slope
    if abs(slope) > SWING_SLOPE:
        raise MeasureError(f"copy c was read on a swing moving by {slope:+.4f} % a ns")
    out["running_reads"] = len(counted)
    out["running_read"] = min(bit for _, bit in counted)
    out["running_margin_mv"] = min(value_at(time, level, t) for t in decided) * 1e3
    out["running_read_after_settle_ns"] = (counted[0][0] - settled) * 1e9
    out["running_settle_slack_ns"] = (counted[-1][0] - counted[0][0]) * 1e9
    out["running_drift_mv_per_ns"] = cycle_drift(time, level, stop_at) * 1e3 * 1e-9
    out["running_swing_v"] = crest_and_slope(time, c["diff_c"], stop_at, PRE_WINDOW)[0]
    # The search only places the tank, so the run itself shows that the read
    # was of a tank at or below the target less 5 %.
    out["running_swing_share"] = out["running_swing_v"] / (SMALLEST_SWING * SWING_TARGET_K * vdd)
    if out["running_swing_share"] > 1:
        raise MeasureError(f"copy c ran at {out['running_swing_v']:.4f} V, above the target less 5 %")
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


def survey_parts():
    return [(duration, band, fine, START_BIAS, START_RES) for duration, band, fine in SURVEY]


def walk_parts(band):
    return ([(SEARCH_START, band, MID_FINE, START_BIAS, START_RES)]
            + [(TRIAL_TIME, band, MID_FINE, bias, STEP1_RES) for bias in range(START_BIAS, -1, -1)])


def sweep_parts(band, bias):
    """Start codes, the first resistor code held twice, then the sweep.

    The step from the start codes takes the swing down by about a third,
    which a single trial's fit does not follow, so only the second hold of
    the first code is read.
    """
    return ([(SEARCH_START, band, MID_FINE, START_BIAS, START_RES), (TRIAL_TIME, band, MID_FINE, bias, SWEEP_RES[0])]
            + [(TRIAL_TIME, band, MID_FINE, bias, res) for res in SWEEP_RES])


def survey_points(time, wave):
    """(band, fine, frequency at 5 ps) of every survey part, read over its last SURVEY_WINDOW."""
    _, bounds = segments(survey_parts())
    return [(band, fine, trap_frequency(window_frequency(time, wave, end - SURVEY_WINDOW, end),
                                        SEARCH_STEP, FREQUENCY_STEP))
            for (_, band, fine), (_, end) in zip(SURVEY, bounds)]


def frequency_at_code(reads, code):
    """Frequency of a sweep's reads {res: read} at a code, on a line in 1/f^2 between running codes."""
    running = sorted(res for res, read in reads.items() if read["frequency"])
    if not running or not running[0] <= code <= running[-1]:
        raise MeasureError(f"resistor code {code} is outside the running codes of the sweep")
    y = np.interp(code, running, [1.0 / reads[res]["frequency"] ** 2 for res in running])
    return float(1.0 / np.sqrt(y))


def search(env, cpu):
    """Codes of the copies from the bench's own survey, walk and sweep, and their figures."""
    target = SWING_TARGET_K * env.vdd

    def run(name, parts):
        log = spice.run(search_deck(env, name, parts), env.folder, f"deadcheck_{name}", timeout=3000)
        cpu[name] = spice.cpu_seconds(log)
        time, wave = read_table(Path(env.folder) / f"deadcheck_{name}.dat", [f"diff_{name}"])[f"diff_{name}"]
        return time, wave, segments(parts)[1]

    time, wave, _ = run("survey", survey_parts())
    points = survey_points(time, wave)
    fit = survey_fit(points)
    band = start_band(fit)

    time, wave, bounds = run("walk", walk_parts(band))
    walk = dict(zip(range(START_BIAS, -1, -1), search_reads(time, wave, bounds[1:])))
    bias, bias_trials = bias_kept({code: read["swing"] for code, read in walk.items()}, target)

    time, wave, bounds = run("sweep", sweep_parts(band, bias))
    sweep = dict(zip(SWEEP_RES, search_reads(time, wave, bounds[2:])))
    points_swept = [(res, read["swing"]) for res, read in sweep.items() if read["swing"] > 0]
    res, res_trials = res_kept(points_swept, target)
    res_low = code_at_swing(points_swept, SMALLEST_SWING * target)
    f_calibrated = frequency_at_code(sweep, res)
    working, fine = working_band(fit, f_calibrated, band)

    used = [walk[code] for code in bias_trials] + [sweep[code] for code in sweep]
    figures = {"survey_f_ghz": [f / 1e9 for _, _, f in points], "start_band": band,
               "walk_swing_v": {code: read["swing"] for code, read in walk.items()},
               "walk_read_v": {code: read["read"] for code, read in walk.items()},
               "walk_tau_ns": {code: read["tau"] * 1e9 for code, read in walk.items()},
               "sweep_swing_v": {code: read["swing"] for code, read in sweep.items()},
               "sweep_read_v": {code: read["read"] for code, read in sweep.items()},
               "sweep_tau_ns": {code: read["tau"] * 1e9 for code, read in sweep.items()},
               "search_slope_pct_ns": max((read["slope"] for read in used), key=abs),
               "search_correction_pct": max((100.0 * (read["swing"] / read["read"] - 1) for read in used
                                             if read["read"] > 0), key=abs),
               "bias_trials": bias_trials, "res_trials": len(res_trials),
               "calibrated_f_start_band_ghz": f_calibrated / 1e9}
    found = {"band": working, "fine": fine, "bias": bias, "res": res, "res_low": res_low, "target": target}
    return found, figures


def simulate(env, found, times, cpu):
    """The three runs, two at a time, longest first; their CPU seconds go in `cpu` by copy."""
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
    cpu.update({copy: spice.cpu_seconds(log) for copy, log in logs.items()})


def measure_only(folder, vdd):
    """Figures of a finished run from its three data files, with the timing of this file."""
    return figures(read_runs(folder), timing(low_wait(REGISTERS.read_text())), vdd)


def say(key, value):
    if isinstance(value, dict):
        for code, item in value.items():
            say(f"{key.replace('_v', '')}_{code}_v" if key.endswith("_v") else f"{key}_{code}", item)
    elif isinstance(value, list):
        for index, item in enumerate(value):
            say(f"{key}_{index}", item)
    elif isinstance(value, int):
        print(f"{key} = {value}")
    else:
        print(f"{key} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--measure"]:
        try:
            out = measure_only(argv[1], float(argv[2]))
        except (IndexError, ValueError, OSError, WaveformError, MeasureError, SwingError, spice.SpiceError) as error:
            print(f"deadcheck: {error}", file=sys.stderr)
            return 1
        for key, value in out.items():
            say(key, value)
        return 0
    started = clock_time.monotonic()
    cpu = {}
    try:
        env = spice.Environment()
        times = timing(low_wait(REGISTERS.read_text()))
        found, searched = search(env, cpu)
        for key, value in searched.items():
            say(key, value)
        for key in ("band", "fine", "bias", "res", "res_low"):
            print(f"code_{key} = {found[key]}")
        simulate(env, found, times, cpu)
        out = figures(read_runs(env.folder), times, env.vdd)
    except (spice.SpiceError, WaveformError, MeasureError, SwingError, OSError, ValueError) as error:
        print(f"deadcheck: {error}", file=sys.stderr)
        for name, seconds in cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}", file=sys.stderr)
        return 1
    print(f"target_v = {found['target']:.4f}")
    print(f"swing_target_share = {out['swing_v'] / found['target']:.4f}")
    for key, value in out.items():
        say(key, value)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {clock_time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

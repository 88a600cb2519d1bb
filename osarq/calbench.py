# ------------------------------------------------------------------------------
# calbench.py    Amplitude calibration on transistors under the logic
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np

from . import codes, spice
from .codes import START_BIAS, START_RES, SWING_TARGET_K
from .loopbench import bridge_models, buffered, compile_logic, start_levels, tank_kick, vector

ROOT = Path(__file__).resolve().parent.parent
BAND_TABLE = ROOT / "benches" / "calibration_bands.json"
RESET_BAND = 32
CKR_PERIOD = 8e-9
CKR_FIRST = 4e-9
EDGE = 30e-12
STEP = 10e-12

# The comparator latches on a rising CKR edge, and its decision reaches the
# calibration logic through two synchroniser flops, so the logic reads at
# edge k what the comparator decided at edge k - 3.
READ_LAG_CYCLES = 3

START_CYCLES = 25
MOVE_CYCLES = 16
HOLD_AFTER = 160e-9
SLOPE_WINDOW = 40e-9
SWING_WINDOW = 10e-9
SETTLE_SWING = 0.005
SETTLE_DETECTOR = 1e-3
RIPPLE_WINDOW = 1e-9
SLOPE_LIMIT_PCT = 0.5
CALIBRATION_TRIALS = 20

RTL = sorted(f"rtl/{path.name}" for path in (ROOT / "rtl").glob("*.sv")) + ["benches/calibration_cosim.sv"]
OUTPUTS = codes.bus("coarse", 6) + codes.bus("bias", 3) + codes.bus("res", 10) + ["pd_rst", "pd_low"]
FLAGS = ["finished", "failed"]
SAVED = ["outp", "outn", "vpk", "vref", "pd_rst", "finished_s", "failed_s"]
TRIAL_FILE = "calibration_trials.txt"
WAVE_FILE = "calibration.dat"


class CalibrationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Swing from waveforms
# ------------------------------------------------------------------------------

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise CalibrationError("time and value must be equal and at least three long")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise CalibrationError("values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise CalibrationError("time does not rise")
    return time, value


def cycle_peaks(time, value, start, stop):
    """Time and height of the positive peak of each whole cycle of a wave about zero.

    A cycle runs from one rising zero crossing to the next. Each peak is the
    vertex of the parabola through the highest sample and its neighbours, so a
    sampled peak 25 points a cycle is not read low.
    """
    time, value = _checked(time, value)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise CalibrationError(f"no samples from {start:.4g} to {stop:.4g} s")
    first, last = inside[0], inside[-1]
    rising = np.nonzero((value[first:last] < 0) & (value[first + 1:last + 1] >= 0))[0] + first
    if rising.size < 2:
        raise CalibrationError(f"fewer than two rising crossings from {start:.4g} to {stop:.4g} s")
    times, peaks = [], []
    for begin, end in zip(rising[:-1], rising[1:]):
        k = begin + int(np.argmax(value[begin:end + 1]))
        if k == 0 or k == time.size - 1:
            times.append(time[k])
            peaks.append(value[k])
            continue
        t = time[k - 1:k + 2] - time[k]
        a, b, c = np.polyfit(t, value[k - 1:k + 2], 2)
        if a < 0 and abs(-b / (2 * a)) <= max(abs(t[0]), abs(t[2])):
            times.append(time[k] - b / (2 * a))
            peaks.append(c - b * b / (4 * a))
        else:
            times.append(time[k])
            peaks.append(value[k])
    return np.array(times), np.array(peaks)


def settled_swing(time, value, stop, window=SWING_WINDOW, slope_window=SLOPE_WINDOW):
    """Mean positive peak over the last `window` before `stop`, and its slope in % a 100 ns.

    The slope is the straight line through the cycle peaks of the last
    `slope_window`, as a share of the swing.
    """
    times, peaks = cycle_peaks(time, value, stop - max(window, slope_window), stop)
    recent = peaks[times >= stop - window]
    if recent.size < 2:
        raise CalibrationError("fewer than two cycles in the swing window")
    swing = float(recent.mean())
    if swing <= 0:
        raise CalibrationError("no positive swing")
    slope = np.polyfit(times - times[0], peaks, 1)[0]
    return swing, float(100.0 * slope * 100e-9 / swing)


def single_ended_swing(time, value, stop, window=SWING_WINDOW):
    """Half the mean peak-to-peak of one tank node over the last `window` before `stop`."""
    time, value = _checked(time, value)
    inside = (time >= stop - window) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise CalibrationError("no samples in the single-ended window")
    centred = value - value[inside].mean()
    _, highs = cycle_peaks(time, centred, stop - window, stop)
    _, lows = cycle_peaks(time, -centred, stop - window, stop)
    return float((highs.mean() + lows.mean()) / 2)


def error_pct(swing, target):
    if not target > 0:
        raise CalibrationError(f"target {target} is not positive")
    return 100.0 * (swing / target - 1.0)


def imbalance_pct(plus, minus):
    """Single-ended swing of outp less that of outn, over their mean, in %."""
    if not (plus > 0 and minus > 0):
        raise CalibrationError(f"single-ended swings {plus} and {minus} must be positive")
    return 100.0 * (plus - minus) / ((plus + minus) / 2)


def settle_time(time, value, start, end, tolerance):
    """Time after `start` from which `value` stays within `tolerance` of its value at `end`."""
    time, value = _checked(time, value)
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size < 2:
        raise CalibrationError(f"no samples from {start:.4g} to {end:.4g} s")
    final = np.interp(end, time, value)
    outside = np.nonzero(np.abs(value[inside] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    k = inside[outside[-1]]
    if k + 1 >= time.size:
        return float(end - start)
    return float(time[k + 1] - start)


def smoothed(time, value, window):
    """Moving mean over `window`, on a uniform grid of 1/100 of it, back on `time`.

    The hold node carries ripple at the DCO frequency, which must not count as
    settling.
    """
    time, value = _checked(time, value)
    points = 100
    step = window / points
    grid = np.arange(time[0], time[-1], step)
    if grid.size <= points:
        raise CalibrationError("the wave is shorter than the averaging window")
    mean = np.convolve(np.interp(grid, time, value), np.ones(points) / points, mode="valid")
    centres = grid[:mean.size] + (points - 1) * step / 2
    return np.interp(time, centres, mean)


def worst(values):
    """Largest of a list of settling times; an empty list is an error."""
    values = list(values)
    if not values:
        raise CalibrationError("no settling times")
    return max(values)


# ------------------------------------------------------------------------------
# Logic's trial log
# ------------------------------------------------------------------------------

TRIAL_LINE = re.compile(r"^trial (\d+) time (\d+) band (\d+) bias (\d+) res (\d+)$")
READ_LINE = re.compile(r"^read (\d+) time (\d+) comp ([01])$")
DECIDE_LINE = re.compile(r"^decide (\d+) time (\d+) above ([01]) running ([01])$")
FINISH_LINE = re.compile(r"^finished time (\d+) band (\d+) bias (\d+) res (\d+) failed ([01])$")


def read_trials(text):
    """Trials, reads and the finish of the logic's log; every line must parse and the log must finish."""
    trials, finish = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if match := TRIAL_LINE.match(line):
            index, at, band, bias, res = (int(g) for g in match.groups())
            if index != len(trials) + 1:
                raise CalibrationError(f"line {number}: trial {index} out of order")
            trials.append({"time": at * 1e-12, "band": band, "bias": bias, "res": res,
                           "reads": [], "above": None, "running": None})
        elif match := READ_LINE.match(line):
            index, at, value = (int(g) for g in match.groups())
            if index != len(trials) or not trials:
                raise CalibrationError(f"line {number}: read outside trial {len(trials)}")
            trials[-1]["reads"].append((at * 1e-12, value))
        elif match := DECIDE_LINE.match(line):
            index, at, above, running = (int(g) for g in match.groups())
            if index != len(trials) or not trials:
                raise CalibrationError(f"line {number}: decision outside trial {len(trials)}")
            trials[-1].update(above=above, running=running, decided=at * 1e-12)
        elif match := FINISH_LINE.match(line):
            at, band, bias, res, failed = (int(g) for g in match.groups())
            finish = {"time": at * 1e-12, "band": band, "bias": bias, "res": res, "failed": failed}
        else:
            raise CalibrationError(f"line {number} of the trial log is not understood: {line[:60]!r}")
    if finish is None:
        raise CalibrationError("the logic did not finish")
    if not trials or any(t["above"] is None or not t["reads"] for t in trials):
        raise CalibrationError("a trial without reads or a decision")
    return trials, finish


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def band_for(corner, path=BAND_TABLE):
    try:
        table = json.loads(Path(path).read_text())
        entry = table["corners"][corner]
        band, fine = int(entry["coarse_4g"]), int(entry["fine_4g"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CalibrationError(f"no 4.0 GHz band for {corner} in {path}: {error}") from error
    if not (0 <= band < 64 and 0 <= fine < 1024):
        raise CalibrationError(f"band {band} or fine code {fine} out of range")
    return band, fine


# ------------------------------------------------------------------------------
# Trial waits from the register block
# ------------------------------------------------------------------------------

WAITS = ("RESET_CYCLES", "AMP_WAIT", "AMP_READS", "LOW_WAIT")


def trial_cycles(text):
    """CKR cycles of one amp_cal trial at the register block's reset values."""
    values = {}
    for name in WAITS:
        found = re.findall(rf"^\s*localparam\s+logic\s*\[[^\]]+\]\s*{name}_RESET\s*=\s*\d+'d(\d+)\s*;",
                           text, re.MULTILINE)
        if len(found) != 1:
            raise CalibrationError(f"{name}_RESET is not found once in the register block")
        values[name] = max(1, int(found[0]))
    # reset, wait, reads, low wait, the low read and the decision
    return sum(values.values()) + 2, values


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DETECTOR_LINES = ("xpk", "xcmp", "xrrst", "xrlow", "xrckr", "cw_ckr")


def loads_without_detector(text):
    """tank_loads without its idle peak detector, comparator and CKR net, as cal_tank_loads."""
    lines = text.splitlines()
    kept = [line for line in lines if line.split()[:1] and line.split()[0].lower() in DETECTOR_LINES]
    if sorted(line.split()[0].lower() for line in kept) != sorted(DETECTOR_LINES):
        raise CalibrationError("the tank loads do not hold the idle detector as expected")
    body = "\n".join(line for line in lines if line not in kept)
    body, count = re.subn(r"^(\.subckt\s+)tank_loads\b", r"\1cal_tank_loads", body, flags=re.M | re.I)
    ends = re.subn(r"^(\.ends\s+)tank_loads\b", r"\1cal_tank_loads", body, flags=re.M | re.I)
    if count != 1:
        raise CalibrationError("no tank_loads subcircuit")
    return ends[0]


def detector_hookup(text):
    """The peak detector, comparator and CKR wire load lines of the top level."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("xpk", "xcmp", "cw_ckr"):
            found[words[0].lower()] = line.strip()
    if set(found) != {"xpk", "xcmp", "cw_ckr"}:
        raise CalibrationError("the top level does not hold xpk, xcmp and cw_ckr")
    return [found["xpk"], found["xcmp"], found["cw_ckr"]]


def deck(env, vvp, bands, stop):
    vdd = env.vdd
    first = bands[0][0]
    sim_args = {"band_first": first, "band_second": bands[1][0] if len(bands) > 1 else -1,
                "start_cycles": START_CYCLES, "move_cycles": MOVE_CYCLES, "trials": 1}
    args = " ".join(f'"+{k}={v}"' for k, v in sim_args.items())
    fine = bands[-1][1]
    fine_bits = codes.fine_bits(fine)
    start = {**codes.dco_bits(first, fine, START_BIAS, START_RES), "pd_rst": 0, "pd_low": 0}
    loads = loads_without_detector((ROOT / "benches" / "tank_loads.sp").read_text())
    hookup = detector_hookup((ROOT / "analog" / "osarq.sp").read_text())
    logic_in = ["ckr", "comp"]
    return "\n".join([
        env.preamble("Osarq amplitude calibration, DCO and detector on transistors, logic in d_cosim"),
        loads,
        "xdco outp outn " + " ".join(codes.dco_ports()) + " vdda 0 dco",
        "xcoil outp outn 0 coil",
        "xloads outp outn vdda vddc vddd 0 cal_tank_loads",
        *[re.sub(r"\bvss\b", "0", line) for line in hookup],
        f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}",

        # CKR at 125 MHz through two kit inverters
        f"vckrsrc ckrsrc 0 pulse(0 {vdd} {CKR_FIRST:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{CKR_PERIOD / 2 - EDGE:.4e} {CKR_PERIOD:.4e})",
        *buffered("ckrsrc", "ckr", "vddd", "ckr"),

        # fine code from the table, held by static drivers
        *codes.static_drivers(fine_bits, vdd, prefix="vf"),

        f"ain {vector(logic_in)} {vector([n + '_d' for n in logic_in])} to_logic",
        f"actl {vector([n + '_d' for n in logic_in])} {vector([n + '_q' for n in OUTPUTS + FLAGS])} ctl",
        f'.model ctl d_cosim simulation="ivlng" delay=1e-12 sim_args=["{vvp}" {args}]',
        f"aout {vector([n + '_q' for n in OUTPUTS + FLAGS])} {vector([n + '_s' for n in OUTPUTS + FLAGS])} "
        "from_logic",
        start_levels(OUTPUTS, start, vdd),
        *[f"r_{n} {n}_s {n} 1k" for n in OUTPUTS],
        bridge_models(vdd),
        tank_kick("outp", "outn", 0.02),
        ".option method=trap",
        f".save {' '.join(f'v({n})' for n in SAVED)}",
        ".control",
        "set num_threads=1",
        f"stop when v(finished_s) gt {vdd / 2:g}",
        f"tran {STEP:.3e} {stop:.5e} 0 {STEP:.3e}",
        "let cal_flag = v(finished_s)",
        f"if cal_flag[length(cal_flag) - 1] gt {vdd / 2:g}",
        f"let cal_end = time[length(time) - 1] + {HOLD_AFTER:.4e}",
        'echo "finished_at = $&cal_end"',
        "delete all",
        "stop when time = $&cal_end",
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVE_FILE} {' '.join(f'v({n})' for n in SAVED)}",
        "end",
        ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CalibrationError(f"{path}: {error}") from error
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
    if names[:1] != ["time"] or names[1:] != SAVED or table.shape[1] != len(names) or table.shape[0] < 100:
        raise CalibrationError(f"{path} does not hold time and {', '.join(SAVED)}")
    if not np.all(np.isfinite(table)):
        raise CalibrationError(f"{path} holds values that are not numbers")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(SAVED)}


def falling_edge(time, value, after, level):
    index = np.nonzero((time[:-1] >= after) & (value[:-1] > level) & (value[1:] <= level))[0]
    if index.size == 0:
        raise CalibrationError(f"no falling edge after {after:.4g} s")
    k = index[0]
    return float(time[k] + (value[k] - level) / (value[k] - value[k + 1]) * (time[k + 1] - time[k]))


def figures(time, waves, trials, finish, target, vdd, cycles):
    """Every figure of one run from its waveforms and the logic's log."""
    diff = waves["outp"] - waves["outn"]
    stop = float(time[-1])
    if stop < finish["time"] + HOLD_AFTER * 0.95:
        raise CalibrationError(f"the run stopped at {stop:.4g} s, before the hold after the finish")
    values = {"target_v": target}

    # before calibration, at the first band's start codes
    precal_end = trials[0]["time"]
    precal, precal_slope = settled_swing(time, diff, precal_end)
    values.update(precal_band=trials[0]["band"], precal_slope_pct_per_100ns=precal_slope,
                  precal_settled=int(abs(precal_slope) <= SLOPE_LIMIT_PCT),
                  precal_swing_v=precal, precal_error_pct=error_pct(precal, target))

    # codes the logic reached, at each band
    last_band = finish["band"]
    for band in sorted({t["band"] for t in trials}):
        at_band = [t for t in trials if t["band"] == band]
        suffix = "" if band == last_band else "_first_band"
        values[f"trials{suffix}"] = len(at_band)
        if band != last_band:
            ended = at_band[-1]
            kept = [t for t in trials if t["band"] == last_band]
            values["first_band"] = band
            values["first_band_end_bias"] = ended["bias"]
            values["first_band_end_res"] = ended["res"]
            values["moved_at_ns"] = kept[0]["time"] * 1e9 if kept else -1
    values.update(band=last_band, bias=finish["bias"], res=finish["res"], cal_fail=finish["failed"])

    # after calibration
    swing, slope = settled_swing(time, diff, stop)
    plus = single_ended_swing(time, waves["outp"], stop)
    minus = single_ended_swing(time, waves["outn"], stop)
    values.update(swing_slope_pct_per_100ns=slope, swing_settled=int(abs(slope) <= SLOPE_LIMIT_PCT), swing_v=swing, swing_error_pct=error_pct(swing, target),
                  imbalance_pct=imbalance_pct(plus, minus), swing_outp_v=plus, swing_outn_v=minus)

    # settling within each trial, against the trial's own last read
    swing_settle, detector_settle, read_after = [], [], []
    vpk = smoothed(time, waves["vpk"], RIPPLE_WINDOW)
    for trial in trials:
        last_read = trial["reads"][-1][0] - READ_LAG_CYCLES * CKR_PERIOD
        first_read = trial["reads"][0][0] - READ_LAG_CYCLES * CKR_PERIOD
        peak_times, peaks = cycle_peaks(time, diff, trial["time"], last_read)
        swing_settle.append(settle_time(peak_times, peaks, trial["time"], last_read,
                                        SETTLE_SWING * np.interp(last_read, peak_times, peaks)))
        released = falling_edge(time, waves["pd_rst"], trial["time"], vdd / 2)
        detector_settle.append(settle_time(time, vpk, released, last_read, SETTLE_DETECTOR))
        read_after.append((first_read - trial["time"], released - trial["time"]))
    first_read, reset = read_after[0]
    values.update(trial_cycles=cycles, trial_ns=cycles * CKR_PERIOD * 1e9, first_read_ns=first_read * 1e9,
                  reset_ns=reset * 1e9, swing_settle_ns=worst(swing_settle) * 1e9,
                  detector_settle_ns=worst(detector_settle) * 1e9)
    needed = max(worst(swing_settle), reset + worst(detector_settle))
    values.update(read_needs_ns=needed * 1e9, read_margin_ns=(first_read - needed) * 1e9,
                  trial_min_ns=(cycles * CKR_PERIOD + needed - first_read) * 1e9)
    return values


def run(env, seed, table=BAND_TABLE):
    """One calibration run; the bands are the reset band and the 4.0 GHz band for seed 1."""
    band, fine = band_for(env.corner, table)
    bands = [(RESET_BAND, fine), (band, fine)] if seed == 1 and band != RESET_BAND else [(band, fine)]
    cycles, _ = trial_cycles((ROOT / "rtl" / "regs.sv").read_text())
    stop = (START_CYCLES + len(bands) * CALIBRATION_TRIALS * cycles + MOVE_CYCLES) * CKR_PERIOD \
        + HOLD_AFTER + 40e-9
    folder = env.folder
    vvp = compile_logic(env, RTL, "calibration_cosim", folder / "calibration_cosim.vvp")
    trial_path = folder / TRIAL_FILE
    if trial_path.exists():
        trial_path.unlink()
    log = spice.run(deck(env, vvp, bands, stop), folder, "calibration", timeout=4 * 3600)
    cpu = spice.cpu_seconds(log)
    try:
        trial_text = trial_path.read_text()
    except OSError as error:
        raise CalibrationError(f"no trial log: {error}") from error
    trials, finish = read_trials(trial_text)
    time, waves = read_waves(folder / WAVE_FILE)
    target = SWING_TARGET_K * env.vdd
    values = {"fine": fine, "seed": seed}
    values.update(figures(time, waves, trials, finish, target, env.vdd, cycles))
    values["cpu_s"] = cpu
    return values

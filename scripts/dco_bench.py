#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_bench.py    DCO tuning, amplitude and loop gain at one corner
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import dco_amplitude as amplitude  # noqa: E402
import dco_post as tuning  # noqa: E402
from dco_post import MeasureError  # noqa: E402
from osarq import plant  # noqa: E402
from osarq.codes import START_BIAS, START_RES, STEP1_RES, SWING_TARGET_K  # noqa: E402
from osarq.spice import Environment, SpiceError, cpu_seconds, measures, run  # noqa: E402

MID_FINE = 512
KICK = 0.5e-9
START_TIME = 15e-9
CODE_TIME = 10e-9
COARSE_TIME = 14e-9
CODE_WINDOW = 4e-9
SURVEY_BANDS = (0, 16, 32, 48, 63)

# After start-up the frequency at the start codes falls by about 2.5 MHz with
# a time constant of about 10 ns (tt) while the gate networks settle. The
# weights interpolate a linear drift only, so the tuning run first holds the
# start codes this long.
TUNING_SETTLE = 70e-9

# The sweeps reach past the 154 to 869 window of the target-code rows at both
# ends (1023 is the start code), so a code just outside it is measured.
SWEEP_RES = (869, 768, 640, 512, 400, 300, 224, 154, 128)
END_RES = (869, 640, 400, 154, 128)
EDGE = 30e-12
WORKERS = 2

# The survey's windows move the band it picks. At ss_hot its line crosses
# 4.0 GHz close to the rounding point between bands 48 and 49, and 10 ns
# segments read over their last 4 ns moved the pick to band 49, so its timing
# is kept as it was.
SURVEY_START = 20e-9
SURVEY_TIME = 12e-9
SURVEY_WINDOW = 6e-9

# The swing runs take 20 ps steps (11 to 14 points a cycle). Every crest is
# read off the parabola through a cycle's top samples, and every frequency has
# the trapezoidal slowdown of its own steps removed.
SWING_STEP = 20e-12

# The end-band runs start at the fine code of the band's outer edge, which
# gives fmin and fmax, and move to fine 512 before the start codes' swing is read.
EDGE_FINE = {0: 0, 63: 1023}
EDGE_TIME = 12e-9
EDGE_HOLD = 8e-9

# Calibration runs at the band that holds 4.0 GHz, as amp_cal searches: step 1
# walks the bias code down at STEP1_RES, step 2 is a SAR of the resistor code
# at the kept bias. Every code holds CAL_TIME, and its swing is read over the
# last CAL_READ after the slope there is printed. A code counts as settled
# once every cycle's rms stays within 0.5 % of the code's final value. The
# step from the start codes to the calibrated codes settles with a time
# constant of about 20 ns at tt, in about 90 ns, so the run from
# the start codes to the calibrated codes lasts CAL_FINAL, and the bench fails
# unless its swing settles SETTLED_MARGIN before the end and then moves by
# under SETTLED_SLOPE % a ns. The runs never pause, because ngspice restarts
# its integration after a pause and the swing dips by about 0.3 %.
CAL_START = 25e-9
CAL_TIME = 60e-9
CAL_READ = 8e-9
CAL_FINAL = 200e-9
CAL_RES = (1023, 869, 768, 640, 512, 384, 256, 128)
CAL_TOLERANCE = 0.005
CAL_SLOPE = 0.02
STOPPED_V = 0.05
SETTLED_SLOPE = 0.005
SETTLED_MARGIN = 40e-9

INPUTS = ([f"coarse{k}" for k in range(5, -1, -1)] + [f"fine_t{k}" for k in range(30, -1, -1)]
          + [f"fine_b{k}" for k in range(4, -1, -1)] + [f"bias{k}" for k in range(2, -1, -1)]
          + [f"res{k}" for k in range(9, -1, -1)])
SAVED_CODES = ("coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_b4 fine_b3 fine_b2 "
               "fine_b1 fine_b0 fine_t0 fine_t16 fine_t17").split()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def levels(coarse, fine, bias, res):
    """Logic level of every code input."""
    bits = {f"coarse{k}": (coarse >> k) & 1 for k in range(6)}
    bits.update({f"fine_t{k}": int(k < fine >> 5) for k in range(31)})
    bits.update({f"fine_b{k}": (fine >> k) & 1 for k in range(5)})
    bits.update({f"bias{k}": (bias >> k) & 1 for k in range(3)})
    bits.update({f"res{k}": (res >> k) & 1 for k in range(10)})
    return bits


def drivers(schedule):
    """PWL sources through 1 kohm for a schedule of (duration, coarse, fine, bias, res)."""
    lines = []
    states = [levels(*step[1:]) for step in schedule]
    starts = np.concatenate(([0.0], np.cumsum([step[0] for step in schedule])))[:-1]
    for name in INPUTS:
        points = [f"0 {{vdd*{states[0][name]}}}"]
        for start, before, after in zip(starts[1:], states[:-1], states[1:]):
            if before[name] != after[name]:
                points.append(f"{start:.7g} {{vdd*{before[name]}}}")
                points.append(f"{start + EDGE:.7g} {{vdd*{after[name]}}}")
        lines.append(f"Vd{name} d{name} 0 PWL({' '.join(points)})")
        lines.append(f"Rd{name} d{name} {name} 1k")
    return "\n".join(lines)


def fixture(model="dco"):
    text = (ROOT / "benches" / "dco.sp").read_text()
    if model != "dco":
        text = re.sub(r"(vdda 0) dco\s*$", rf"\1 {model}", text.rstrip(), flags=re.M)
    return text + "\n"


def transient(env, name, schedule, extra_saves=(), time_step=5e-12):
    stop = sum(step[0] for step in schedule)
    vectors = " ".join(["v(outp)", "v(outn)", "i(Vdda)"] + [f"v({s})" for s in extra_saves])
    return "\n".join([
        env.preamble(f"DCO bench {name}"),
        f".include {ROOT / 'benches' / 'tank_loads.sp'}",
        fixture(),
        drivers(schedule),
        "* trap at a fixed step",
        ".option method=trap trtol=40",
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        f"tran {time_step:.3g} {stop:.4g} 0 {time_step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {vectors}",
        ".endc",
        ".end", ""])


def small_signal(env, name, codes, model="dco", extra="", hold=None):
    """Operating point and AC impedance between the outputs, 1 MHz apart."""
    lines = [env.preamble(f"DCO bench {name}"),
             f".include {ROOT / 'benches' / 'tank_loads.sp'}",
             extra, fixture(model), drivers([(1e-9,) + codes]),
             "Iac outn outp dc 0 ac 1"]
    if hold is not None:
        # The passive tank has no DC path to its outputs, so they are held at
        # the core's operating level through 1 Mohm.
        lines += [f"Vhold hold 0 {hold:.6g}", "Rholdp outp hold 1meg", "Rholdn outn hold 1meg"]
    lines += [".control", "set num_threads=1", "op", "print v(outp)",
              "ac lin 2501 3.0g 5.5g", "let z = v(outp) - v(outn)", "set wr_singlescale",
              f"wrdata {name}.dat real(z) imag(z)", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Passive tank
# ------------------------------------------------------------------------------

def dco_text(netlist):
    match = re.search(r"^\.subckt\s+dco\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError("no dco subcircuit in the netlist")
    return match.group(0)


def passive_variants(netlist):
    """The dco without its two core transistors, and that tank without the bank pull-ups.

    Without the core the tank keeps every other device, its coupling and gate
    networks and its DC levels. Each pull-up resistor of the bank becomes 1 Gohm.
    """
    text = dco_text(netlist)
    lines = text.split("\n")
    core = [line for line in lines if re.match(r"x(mp|mn)\s", line, re.I)]
    if len(core) != 2:
        raise MeasureError("the dco core transistors xmp and xmn are not found")
    passive = "\n".join(line for line in lines if line not in core)
    passive = re.sub(r"^(\.subckt\s+)dco\b", r"\1dco_passive", passive, flags=re.I | re.M)
    pullups = re.findall(r"^xru\w*\s+\S+\s+\S+\s.*$", passive, re.I | re.M)
    if len(pullups) != 12:
        raise MeasureError(f"{len(pullups)} bank pull-up resistors found instead of 12")
    bare = passive
    for line in pullups:
        name, plus, minus = line.split()[:3]
        bare = bare.replace(line, f"r{name[1:]} {plus} {minus} 1g")
    bare = re.sub(r"^(\.subckt\s+)dco_passive\b", r"\1dco_bare", bare, flags=re.I | re.M)
    return passive, bare


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = env.folder
        self.target = SWING_TARGET_K * env.vdd
        self.passive, self.bare = passive_variants(env.netlist.read_text())
        self.cpu = []

    def run(self, deck, name):
        log = run(deck, self.folder, name)
        self.cpu.append(cpu_seconds(log))
        return log

    def waves(self, name, schedule, saves=(), step=5e-12):
        self.run(transient(self.env, name, schedule, saves, step), name)
        return tuning.read_waves(str(self.folder / f"{name}.dat"))

    def impedance(self, name, codes, model="dco", extra="", hold=None):
        log = self.run(small_signal(self.env, name, codes, model, extra, hold), name)
        hold_level = measures(log, ["v(outp)"])["v(outp)"]
        path = self.folder / f"{name}.dat"
        if not path.is_file():
            raise MeasureError(f"no AC file {path}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 3:
            raise MeasureError(f"garbled AC file {path}")
        return amplitude.resonance(data[:, 0], data[:, 1], data[:, 2]), hold_level

    # band survey
    def survey(self):
        schedule = [(SURVEY_TIME if i else SURVEY_START, band, MID_FINE, START_BIAS, START_RES)
                    for i, band in enumerate(SURVEY_BANDS)]
        time, waves = self.waves("survey", schedule)
        wave = waves["outp"] - waves["outn"]
        ends = np.cumsum([step[0] for step in schedule])
        y = [1.0 / tuning.frequency(time, wave, end - SURVEY_WINDOW, end) ** 2 for end in ends]
        slope, offset = np.polyfit(SURVEY_BANDS, y, 1)
        if not slope < 0:
            raise MeasureError("a higher band does not raise the frequency")
        band = round((1.0 / tuning.F_TARGET ** 2 - offset) / slope)
        if not 0 <= band <= 63:
            raise MeasureError(f"the survey's line puts 4.0 GHz at band {band}, outside 0 to 63")
        return int(band)

    # tuning about a base band
    def tuning(self, base):
        schedule = [(TUNING_SETTLE, base, 512, START_BIAS, START_RES)]
        for fine in (543, 528, 520, 516, 514, 513, 544):
            schedule += [(5e-9, base, fine, START_BIAS, START_RES),
                         (5e-9, base, 512, START_BIAS, START_RES)]
        schedule += [(6e-9, base, 0, START_BIAS, START_RES), (6e-9, base, 1023, START_BIAS, START_RES)]
        coarse = [base ^ (1 << k) for k in range(6)]
        schedule += [(COARSE_TIME, c, 0, START_BIAS, START_RES) for c in coarse]
        name = f"tuning_{base}"
        time, waves = self.waves(name, schedule, SAVED_CODES)
        return tuning.measure_waves(time, waves)

    # swing against the resistor code at bias 7; an end band first runs at its
    # edge fine code
    def sweep(self, band):
        if band in EDGE_FINE:
            codes, saves = END_RES, SAVED_CODES
            schedule = [(EDGE_TIME, band, EDGE_FINE[band], START_BIAS, START_RES),
                        (EDGE_HOLD, band, MID_FINE, START_BIAS, START_RES)]
        else:
            codes, saves = SWEEP_RES, ()
            schedule = [(START_TIME, band, MID_FINE, START_BIAS, START_RES)]
        schedule += [(CODE_TIME, band, MID_FINE, START_BIAS, res) for res in codes]
        time, waves = self.waves(f"swing_{band}", schedule, saves, SWING_STEP)
        rows = sweep_rows(time, waves, schedule, (START_RES,) + codes)
        wave = waves["outp"] - waves["outn"]
        edge = tuning.measure_waves(time, waves, first_only=True)[0] if band in EDGE_FINE else None
        return rows, amplitude.startup_time(time, wave, KICK, rows[0][1]), edge

    # swing against the resistor code at another bias, stepped to from the
    # start codes
    def kept_sweep(self, band, bias):
        codes = (START_RES,) + END_RES
        schedule = [(START_TIME, band, MID_FINE, START_BIAS, START_RES)]
        schedule += [(CODE_TIME, band, MID_FINE, bias, res) for res in codes]
        time, waves = self.waves(f"swing_{band}_bias{bias}", schedule, (), SWING_STEP)
        return sweep_rows(time, waves, schedule, codes)

    # calibration step 1 at one band
    def step1(self, band):
        walk = [(CAL_START, band, MID_FINE, START_BIAS, START_RES)]
        walk += [(CAL_TIME, band, MID_FINE, bias, STEP1_RES) for bias in range(START_BIAS, -1, -1)]
        time, waves = self.waves(f"cal_walk_{band}", walk, step=SWING_STEP)
        steps = code_reads(time, waves, walk)
        walked = {code[3]: read for code, read in zip(walk[1:], steps)}
        bias, bias_trials = bias_search({b: read["swing"] for b, read in walked.items()}, self.target)
        return bias, bias_trials, walked

    # step 2 at the kept bias, then the step from the start codes to the
    # codes both steps keep
    def calibration(self, band, step1):
        bias, bias_trials, walked = step1
        sweep = [(CAL_START, band, MID_FINE, START_BIAS, START_RES)]
        sweep += [(CAL_TIME, band, MID_FINE, bias, res) for res in CAL_RES]
        time, waves = self.waves(f"cal_sweep_{band}", sweep, step=SWING_STEP)
        swept = {code[4]: read for code, read in zip(sweep[1:], code_reads(time, waves, sweep))}
        swings = {r: read["swing"] for r, read in swept.items()}
        res, res_trials = res_search(swings, self.target)
        kept_code = amplitude.code_at(list(swings), list(swings.values()), self.target)

        final = [(CAL_START, band, MID_FINE, START_BIAS, START_RES), (CAL_FINAL, band, MID_FINE, bias, res)]
        time, waves = self.waves(f"cal_final_{band}", final, step=SWING_STEP)
        end = CAL_START + CAL_FINAL
        wave = waves["outp"] - waves["outn"]
        settle, swing, slope = amplitude.swing_settling(time, wave, CAL_START, end, CAL_TOLERANCE)
        if abs(slope) > SETTLED_SLOPE or CAL_FINAL - settle < SETTLED_MARGIN:
            raise MeasureError(f"the swing settles {settle * 1e9:.0f} ns into a {CAL_FINAL * 1e9:.0f} ns run "
                               f"at the calibrated codes and ends at {slope:.4f} % a ns")
        plus, minus = (single_ended(time, waves[node], end - CAL_READ, end) for node in ("outp", "outn"))

        visited = [walked[b]["swing"] for b in bias_trials] + [interpolated(swept, r) for r in res_trials]
        live = list(walked.values()) + list(swept.values())
        return {
            "cal_slope_pct_ns": max((read["slope"] for read in live), key=abs),
            "cal_band": band, "cal_bias": bias, "cal_res": res,
            "res_target_kept": kept_code, "res_target_kept_bias": bias,
            "cal_bias_trials": len(bias_trials),
            **{f"cal_walk_bias{b}_v": walked[b]["swing"] for b in walked},
            **{f"cal_sweep_res{r}_v": swept[r]["swing"] for r in swept},
            "cal_least_trial_v": min(visited),
            "cal_least_trial_ratio": min(visited) / self.target,
            "cal_code_settle_ns": max(read["settle"] for read in live if read["settle"] is not None) * 1e9,
            "cal_unsettled_codes": sum(read["settle"] is None for read in live),
            "cal_unsettled_ratio": max([read["swing"] / self.target for read in live if read["settle"] is None],
                                       default=0.0),
            "settle_slope_pct_ns": slope, "settle_ns": settle * 1e9, "settle_swing_v": swing,
            "cal_error_pct": 100.0 * (swing / self.target - 1.0),
            "cal_imbalance_pct": 100.0 * abs(plus - minus) / (0.5 * (plus + minus)),
            "cal_idd_ma": 1e3 * amplitude.cycle_mean(time, -waves["vdda"], wave, end - CAL_READ, end),
        }

    # small-signal loop gain at the start codes, and the bank's share of the loss
    def small(self, band, bank=False):
        codes = (band, MID_FINE, START_BIAS, START_RES)
        (f_net, g_net), hold = self.impedance(f"ac_core_{band}", codes)
        (f_tank, g_tank), _ = self.impedance(f"ac_tank_{band}", codes, "dco_passive",
                                             self.passive, hold)
        found = {"loop_gain": amplitude.loop_gain(g_tank, g_net), "rp_ohm": 1.0 / g_tank,
                 "f_small_ghz": f_net / 1e9, "f_tank_ghz": f_tank / 1e9}
        if bank:
            (_, g_bare), _ = self.impedance(f"ac_bare_{band}", codes, "dco_bare", self.bare, hold)
            found["bank_loss_pct"] = 100.0 * (g_tank - g_bare) / g_tank
        return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def code_reads(time, waves, schedule):
    """Swing, current, slope and settling of every code after the first of a schedule.

    Settling is read on the rms of each whole cycle, which scatters far less
    than the cycle peaks at a swing near the tank's voltage limit. A code whose
    rms still moves by more than CAL_SLOPE % a ns over its read window is
    marked unsettled (settle None), as is one whose last cycle is still
    outside CAL_TOLERANCE. A code that leaves under STOPPED_V of
    swing in its read window stopped the tank; it reads a swing of zero and counts as settled at once.
    """
    wave = waves["outp"] - waves["outn"]
    ends = np.cumsum([part[0] for part in schedule])
    reads = []
    if time[-1] < ends[-1] - 0.5 * (time[-1] - time[-2]):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its last code at {ends[-1] * 1e9:.1f} ns")
    for begin, end in zip(ends[:-1], ends[1:]):
        if np.ptp(wave[(time > end - CAL_READ) & (time <= end)]) < 2 * STOPPED_V:
            reads.append({"swing": 0.0, "slope": 0.0, "settle": 0.0})
            continue
        swing = amplitude.crest(time, wave, end - CAL_READ, end)
        mid, rms = amplitude.cycle_rms(time, wave, begin, end)
        late = mid >= end - CAL_READ
        if np.count_nonzero(late) < 3:
            raise MeasureError(f"too few cycles in the read window ending at {end * 1e9:.1f} ns")
        final = rms[late].mean()
        slope = 100.0 * np.polyfit(mid[late] * 1e9, rms[late], 1)[0] / final
        outside = np.nonzero(np.abs(rms / final - 1.0) > CAL_TOLERANCE)[0]
        # a code whose last cycle is still outside the tolerance has not settled
        if outside.size and outside[-1] + 1 >= mid.size:
            settle = None
        else:
            settle = 0.0 if outside.size == 0 else float(mid[outside[-1] + 1] - begin)
        reads.append({"swing": swing, "slope": float(slope),
                      "settle": settle if abs(slope) <= CAL_SLOPE else None})
    return reads


def sweep_rows(time, waves, schedule, codes):
    """(res, swing, current) over the last CODE_WINDOW of each of the last segments of a schedule.

    A code that leaves under STOPPED_V of swing in its window has stopped the
    tank. It reads a swing of zero and the mean current of the window.
    """
    wave = waves["outp"] - waves["outn"]
    current = -waves["vdda"]
    ends = np.cumsum([step[0] for step in schedule])[-len(codes):]
    if time[-1] < ends[-1] - 0.5 * (time[-1] - time[-2]):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its last code at {ends[-1] * 1e9:.1f} ns")
    rows = []
    for res, end in zip(codes, ends):
        start = end - CODE_WINDOW
        inside = (time >= start) & (time <= end)
        if np.ptp(wave[inside]) < 2 * STOPPED_V:
            rows.append((res, 0.0, float(np.trapezoid(current[inside], time[inside]) / np.ptp(time[inside]))))
            continue
        rows.append((res, amplitude.crest(time, wave, start, end),
                     amplitude.cycle_mean(time, current, wave, start, end)))
    return rows


def single_ended(time, wave, start, stop):
    """Crest of one output about its own mean over a window."""
    inside = (time >= start) & (time <= stop)
    return amplitude.crest(time, wave - wave[inside].mean(), start, stop)


class _Trials(dict):
    """Swings by code that remember the codes a search reads, in order."""

    def __init__(self, swings):
        super().__init__(swings)
        self.tried = []

    def __getitem__(self, code):
        if code not in self.tried:
            self.tried.append(code)
        return super().__getitem__(code)


def bias_search(swings, target):
    """Kept bias and the codes tried, by the plant's copy of amp_cal's binary search."""
    trials = _Trials(swings)
    kept = plant.bias_search(trials, target)
    if kept is None:
        raise MeasureError(f"bias {START_BIAS} at res {STEP1_RES} swings {swings[START_BIAS]:.4g} V, "
                           f"not above the target {target:.4g} V")
    return kept, trials.tried


def interpolated(reads, res):
    """Swing at a code between the codes read; a code outside them fails."""
    codes = sorted(reads)
    if not codes[0] <= res <= codes[-1]:
        raise MeasureError(f"res {res} lies outside the codes swept, {codes[0]} to {codes[-1]}")
    return float(np.interp(res, codes, [reads[code]["swing"] for code in codes]))


def res_search(swings, target, bits=10):
    """Kept resistor code and the codes tried, by the plant's copy of amp_cal's SAR on the swept swings."""
    codes = sorted(swings)
    if any(swings[a] >= swings[b] for a, b in zip(codes[:-1], codes[1:]) if swings[a] > 0):
        raise MeasureError("the swing does not rise with the resistor code")
    tried = []

    def swing(code):
        tried.append(code)
        if not codes[0] <= code <= codes[-1]:
            raise MeasureError(f"the SAR tries res {code}, outside the codes swept, {codes[0]} to {codes[-1]}")
        return np.interp(code, codes, [swings[c] for c in codes])

    return plant.resistor_sar(swing, target, bits), tried


def swing_figures(rows, target, suffix):
    code = amplitude.code_at([r[0] for r in rows], [r[1] for r in rows], target)
    values = {f"swing_start{suffix}_v": rows[0][1], f"idd_start{suffix}_ma": rows[0][2] * 1e3,
              f"res_target{suffix}": code}
    return values, code


def main():
    began = monotonic()
    try:
        env = Environment()
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        values = measure(Bench(env))
    except (MeasureError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    values["wall_s"] = monotonic() - began
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


def measure(bench):
    values = {"target_v": bench.target}
    with ThreadPoolExecutor(WORKERS) as pool:
        # the end-band runs need no band, so they fill the second worker
        # during the survey
        survey = pool.submit(bench.survey)
        ends = {band: pool.submit(bench.sweep, band) for band in EDGE_FINE}
        # the bank's share of the loss has a row at band 63 alone
        small_ends = {band: pool.submit(bench.small, band, band == 63) for band in EDGE_FINE}
        base = survey.result()
        values["swing_band"] = base

        # step 1 comes first, because step 2 and the end bands' sweeps at the
        # kept bias wait for it
        walked = pool.submit(bench.step1, base)
        tuned = pool.submit(bench.tuning, base)
        step1 = walked.result()
        calibrated = pool.submit(bench.calibration, base, step1)
        swept = pool.submit(bench.sweep, base)
        at_base = pool.submit(bench.small, base)
        kept = {band: pool.submit(bench.kept_sweep, band, step1[0]) for band in EDGE_FINE}

        end_results = {band: ends[band].result() for band in ends}
        edges = [edge for _, _, edge in end_results.values()]
        segments = tuned.result()
        figures = tuning.figures(segments + edges, base)
        if not tuning.holds_target(figures):
            # the survey's straight line missed, so the tuning run's own
            # coarse model picks the band once more
            base = figures["coarse_4g"]
            figures = tuning.figures(pool.submit(bench.tuning, base).result() + edges, base)
            if not tuning.holds_target(figures):
                raise MeasureError(f"band {base} does not hold 4.0 GHz either")
        rows, start, _ = swept.result()
        small_base = at_base.result()
        small_ends = {band: small_ends[band].result() for band in small_ends}
        kept = {band: kept[band].result() for band in kept}
        calibration = calibrated.result()

    for name in ("fmin_ghz", "fmax_ghz", "band_overlap_pct", "fine_step_khz", "coarse_4g",
                 "fine_4g", "kdco_khz", "lsb_khz", "lsb_direct_khz", "superposition_error_mhz",
                 "base_band"):
        values[name] = figures[name]

    # swing and current against the resistor code at the 4.0 GHz band, bias 7
    for res, swing, current in rows:
        values[f"swing_res{res}_v"] = swing
        values[f"idd_res{res}_ma"] = current * 1e3
    found, code = swing_figures(rows, bench.target, "")
    values.update(found)
    values["idd_target_ma"] = 1e3 * amplitude.value_at([r[0] for r in rows], [r[2] for r in rows], code)

    # a code that stopped the tank has no place on the swing-current curve
    live = [row for row in rows if row[1] > 0]
    knee_swing, reached = amplitude.knee([r[2] for r in live], [r[1] for r in live])
    values["knee_v"] = knee_swing
    values["knee_reached"] = int(reached)
    values["knee_margin_pct"] = 100.0 * (1.0 - bench.target / knee_swing)
    values["startup_ns"] = start * 1e9

    # end bands, at bias 7 and at the bias that step 1 keeps at the 4.0 GHz band
    for band, (end_rows, end_start, _) in end_results.items():
        for res, swing, _ in end_rows[1:]:
            values[f"swing_band{band}_res{res}_v"] = swing
        found, _ = swing_figures(end_rows, bench.target, f"_band{band}")
        values.update(found)
        values[f"startup_band{band}_ns"] = end_start * 1e9
    for band, kept_rows in kept.items():
        for res, swing, _ in kept_rows:
            values[f"swing_kept_band{band}_res{res}_v"] = swing
        values[f"res_target_kept_band{band}"] = amplitude.code_at([r[0] for r in kept_rows],
                                                                  [r[1] for r in kept_rows], bench.target)
        values[f"res_target_kept_band{band}_bias"] = step1[0]

    # calibration at the band of the survey, and the settling after each code
    values.update(calibration)

    # small signal
    values["loop_gain"] = small_base["loop_gain"]
    values["rp_ohm"] = small_base["rp_ohm"]
    for band, small in small_ends.items():
        values[f"loop_gain_band{band}"] = small["loop_gain"]
        values[f"rp_band{band}_ohm"] = small["rp_ohm"]
    values["bank_loss_band63_pct"] = small_ends[63]["bank_loss_pct"]
    values["cpu_s"] = sum(bench.cpu)
    return values


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# modelbench.py    Model bench: RTL locks around the corner's plant
# ------------------------------------------------------------------------------

import json
import subprocess
import time

import numpy as np

from . import codes, spice
from .calbench import CalibrationError, cycle_peaks
from .codes import START_BIAS, START_RES, STEP1_RES, SWING_TARGET_K
from .loopbench import (EDGE, F_REF, F_TARGET, LOGIC_LAG, N_DIV, T_REF, block_figures, model_loop, note,
                        open_loop_lines, say, say_presets, swing_lines, trap_frequency)
from .model import Loop, bandwidth_and_peaking, error_spread
from .plant import bias_search, resistor_sar, swing_points, sweep_value
from .tdctiming import timing_run
from .waveform import WaveformError, crossings, read_wrdata

MODEL_TRIALS = 16
SWEEP_TRIALS = 4
KDCO_SWEEP = (0.88, 1.12)


# ------------------------------------------------------------------------------
# DCO swing against the amplitude codes
# ------------------------------------------------------------------------------

# One light-deck transient at the 4.0 GHz band and mid fine code: the start
# codes, step 1's codes from bias 7 down to 0 at STEP1_RES, then resistor
# codes at the bias that step 1 keeps on the swings just read. Each code is
# read over the last READ_WINDOW of its segment.
SWING_STEP = 20e-12
START_SEGMENT = 25e-9
CODE_SEGMENT = 42e-9
READ_WINDOW = 8e-9
SETTLE_TOLERANCE = 0.005
MID_FINE = 512

# Step 2 keeps a code below STEP1_RES, where the kept bias is above the
# target, so its trials never pass 896 (512 + 256 + 128). Below 256 the plant
# extrapolates the line.
SWEEP_RES = (896, 768, 640, 512, 384, 256)

# Bias 0 at STEP1_RES stops the tank at tt, so the start codes run for
# KICK_SEGMENT after the walk, as the logic's kick after a dead read does,
# and the sweep starts from a running tank. A swing read below STOPPED_V is
# a stopped tank and counts as zero.
KICK_SEGMENT = 10e-9
STOPPED_V = 0.1

# The plant's band and fine code of 4.0 GHz come from light-deck runs at 5 ps,
# so the swing run's frequencies are converted to what that step reads.
FREQUENCY_STEP = 5e-12
STARTUP_SHARE = 0.9
PLANT_FIGURES = "plant_figures.json"

# the light deck's start-up kick, as open_loop_lines places it
KICK_AT = 0.5e-9


class SwingError(spice.SpiceError):
    pass


def swing_segments(sweep=SWEEP_RES):
    """(name, duration, bias, res) of each segment; step 2's bias is None, since the run picks it."""
    segments = [("start", START_SEGMENT, START_BIAS, START_RES)]
    segments += [(f"bias{bias}", CODE_SEGMENT, bias, STEP1_RES) for bias in range(START_BIAS, -1, -1)]
    segments += [("kick", KICK_SEGMENT, START_BIAS, START_RES)]
    segments += [(f"res{res}", CODE_SEGMENT, None, res) for res in sweep]
    return segments


def segment_bounds(segments):
    ends = np.cumsum([duration for _, duration, _, _ in segments])
    return [(float(end - duration), float(end)) for (_, duration, _, _), end in zip(segments, ends)]


def swing_drivers(vdd, coarse, segments):
    """Code lines through 1 kohm from PWL sources; each bias line also has a DC source that the run sets."""
    states = [codes.dco_bits(coarse, MID_FINE, 0 if bias is None else bias, res) for _, _, bias, res in segments]
    starts = [begin for begin, _ in segment_bounds(segments)]
    lines = []
    for node in states[0]:
        points = [(0.0, states[0][node])]
        for start, before, after in zip(starts[1:], states, states[1:]):
            if before[node] != after[node]:
                points += [(start, before[node]), (start + EDGE, after[node])]
        body = " ".join(f"{t:.5e} {vdd * level:g}" for t, level in points)
        if node.startswith("bias"):
            lines += [f"vc_{node} {node}_s 0 pwl({body})", f"vk_{node} {node}_k {node}_s 0",
                      f"rc_{node} {node}_k {node} 1k"]
        else:
            lines += [f"vc_{node} {node}_s 0 pwl({body})", f"rc_{node} {node}_s {node} 1k"]
    return lines


def swing_control(segments, target, vdd, data):
    """Control lines: run to the start of the sweep, pick step 1's bias as amp_cal does, set it and run on.

    The one pause falls on a code step, so ngspice's restart of its
    integration there adds to that step's own settling.
    """
    bounds = segment_bounds(segments)
    walk = {bias: bound for (_, _, bias, res), bound in zip(segments, bounds) if res == STEP1_RES and bias is not None}
    pause = next(begin for (_, _, bias, _), (begin, _) in zip(segments, bounds) if bias is None)
    lines = ["save outp outn",
             f"stop when time = {pause:.5e}",
             f"tran {SWING_STEP:.3e} {bounds[-1][1]:.5e} 0 {SWING_STEP:.3e}",
             "let sw_diff = v(outp) - v(outn)"]
    for bias, (_, end) in walk.items():
        lines += swing_lines(f"sw_b{bias}", "sw_diff", f"{end - READ_WINDOW:.5e}", f"{end:.5e}")
    pick = " + ".join(f"(sw_mid eq {bias}) * sw_b{bias}" for bias in walk)
    search = ["if sw_low lt sw_high",
              "let sw_mid = floor((sw_low + sw_high) / 2)",
              f"let sw_at = {pick}",
              f"if sw_at gt {target}", "let sw_high = sw_mid", "else", "let sw_low = sw_mid + 1", "end",
              "end"]
    lines += [f"let sw_kept = {START_BIAS}", "let sw_failed = 1",
              f"if sw_b{START_BIAS} gt {target}",
              "let sw_failed = 0", "let sw_low = 0", f"let sw_high = {START_BIAS}",
              *(search * codes.WIDTHS["bias"]),
              "let sw_kept = sw_high",
              "end"]
    for k in range(codes.WIDTHS["bias"]):
        lines += [f"let sw_level = {vdd} * (floor(sw_kept / {2 ** k}) - 2 * floor(sw_kept / {2 ** (k + 1)}))",
                  f"alter vk_bias{k} dc = $&sw_level"]
    lines += ["delete all", "resume",
              'echo "sweep_bias = $&sw_kept"', 'echo "sweep_failed = $&sw_failed"',
              f"wrdata {data} v(outp) v(outn)"]
    return lines


def swing_deck(env, coarse, segments, target):
    body, _ = open_loop_lines(env, "light", segment_bounds(segments)[-1][1])
    return "\n".join([env.preamble(f"DCO swing against the amplitude codes, light deck, band {coarse}"),
                      *body,
                      *swing_drivers(env.vdd, coarse, segments),
                      ".option method=trap",
                      ".control",
                      "set num_threads=1",
                      *swing_control(segments, target, env.vdd, "swing.dat"),
                      ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Readings of the swing run
# ------------------------------------------------------------------------------

def cycle_crests(time, wave, start, stop):
    """Time and crest of each cycle inside a window: the mean of its positive peak and the trough after it."""
    try:
        high_times, highs = cycle_peaks(time, wave, start, stop)
        low_times, lows = cycle_peaks(time, -np.asarray(wave, dtype=float), start, stop)
    except CalibrationError as error:
        raise SwingError(str(error)) from None
    after = np.searchsorted(low_times, high_times)
    paired = after < low_times.size
    return (0.5 * (high_times[paired] + low_times[after[paired]]),
            0.5 * (highs[paired] + lows[after[paired]]))


def settled_crest(times, crests, end, window=READ_WINDOW):
    """Mean crest over the last window before `end`, and the slope of the crests there in % a ns."""
    recent = times >= end - window
    if np.count_nonzero(recent) < 8:
        raise SwingError(f"{np.count_nonzero(recent)} cycles in the reading window before {end * 1e9:.1f} ns")
    swing = float(crests[recent].mean())
    if not swing > 0:
        raise SwingError(f"no swing before {end * 1e9:.1f} ns")
    slope = np.polyfit(times[recent] * 1e9, crests[recent], 1)[0]
    return swing, float(100.0 * slope / swing)


def crest_settling(times, crests, begin, final, tolerance=SETTLE_TOLERANCE):
    """Time from `begin` after which every crest stays within `tolerance` of the final swing.

    None where the last crest is still outside, so the swing had not settled.
    """
    if times.size < 2 or not final > 0:
        raise SwingError("no crests to settle")
    outside = np.nonzero(np.abs(crests / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        return None
    return float(times[outside[-1] + 1] - begin)


def startup_time(times, crests, kick, final, share=STARTUP_SHARE):
    """Time from the kick until a crest first reaches `share` of the final swing."""
    reached = np.nonzero((times > kick) & (crests >= share * final))[0]
    if not final > 0 or reached.size == 0:
        raise SwingError("the swing never reaches its start-up share")
    return float(times[reached[0]] - kick)


def window_frequency(time, wave, start, stop):
    """Frequency from a straight line through the rising zero crossings of a window."""
    try:
        edges = crossings(time, wave, 0.0, "rise")
    except WaveformError as error:
        raise SwingError(str(error)) from None
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise SwingError(f"{edges.size} rising crossings from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if not period > 0:
        raise SwingError("crossings out of order")
    return float(1.0 / period)


def segment_reading(time, wave, begin, end):
    """Swing, slope, settling and frequency of one segment, or a stopped tank."""
    try:
        times, crests = cycle_crests(time, wave, begin, end)
        swing, slope = settled_crest(times, crests, end)
    except SwingError:
        times, swing = None, 0.0
    if swing < STOPPED_V:
        window = wave[(time >= end - READ_WINDOW) & (time <= end)]
        if not window.size:
            raise SwingError(f"no samples in the reading window before {end * 1e9:.1f} ns")
        peak = float(np.max(np.abs(window)))
        if not peak < STOPPED_V:
            raise SwingError(f"the swing from {begin * 1e9:.1f} to {end * 1e9:.1f} ns is neither read nor stopped")
        return {"swing_v": 0.0, "slope_pct_ns": 0.0, "stopped": True, "frequency_hz": None, "settle_s": None}
    frequency = trap_frequency(window_frequency(time, wave, end - READ_WINDOW, end), SWING_STEP, FREQUENCY_STEP)
    return {"swing_v": swing, "slope_pct_ns": slope, "stopped": False, "frequency_hz": frequency,
            "settle_s": crest_settling(times, crests, begin, swing), "times": times, "crests": crests}


def segment_readings(time, wave, segments, kick):
    """Every segment's reading but the kick's, and the start-up time at the start codes.

    A settling that ends inside the reading window is an unsettled reading.
    """
    rows = []
    for (name, _, bias, res), (begin, end) in zip(segments, segment_bounds(segments)):
        if name == "kick":
            continue
        row = {"name": name, "bias": bias, "res": res, **segment_reading(time, wave, begin, end)}
        times, crests = row.pop("times", None), row.pop("crests", None)
        if begin == 0.0:
            if row["stopped"]:
                raise SwingError("the DCO does not start at the start codes")
            row["startup_s"] = startup_time(times, crests, kick, row["swing_v"])
            row["settle_s"] = None
        row["settled"] = row["settle_s"] is not None and row["settle_s"] <= end - begin - READ_WINDOW
        rows.append(row)
    return rows


def swing_lines_of(rows, sweep_bias):
    """Walk at STEP1_RES by bias, the sweep by resistor code at the kept bias, and the sweep's frequencies."""
    walk = {row["bias"]: row["swing_v"] for row in rows if row["res"] == STEP1_RES and row["bias"] is not None}
    if sorted(walk) != list(range(START_BIAS + 1)):
        raise SwingError(f"the walk holds bias codes {sorted(walk)}")
    sweep = [row for row in rows if row["bias"] is None]
    # the walk's segment at the kept bias is the sweep's STEP1_RES point
    sweep += [row for row in rows if row["bias"] == sweep_bias and row["res"] == STEP1_RES]
    frequencies = {row["res"]: row["frequency_hz"] for row in sweep if row["frequency_hz"] is not None}
    return (walk, dict(sorted((row["res"], row["swing_v"]) for row in sweep)),
            dict(sorted(frequencies.items())))


def amplitude_shift(start_hz, frequencies, res):
    """Frequency at resistor code `res` of the sweep, read off the line through its codes, less the start's.

    Beyond the sweep's running codes the line through the two end codes on
    that side is carried on, so the end code never stands in for it.
    """
    if len(frequencies) < 2:
        raise SwingError(f"the sweep has {len(frequencies)} running codes, at least 2 are needed")
    codes_, values = zip(*sorted(frequencies.items()))
    if codes_[0] <= res <= codes_[-1]:
        return float(np.interp(res, codes_, values)) - start_hz
    pair = (0, 1) if res < codes_[0] else (-2, -1)
    (c0, c1), (f0, f1) = [codes_[i] for i in pair], [values[i] for i in pair]
    note(f"swing: res {res} lies outside the running codes {codes_[0]} to {codes_[-1]}, "
         "its frequency is carried on the end codes' line")
    return float(f0 + (res - c0) * (f1 - f0) / (c1 - c0)) - start_hz


def swing_run(env, folder, coarse, target):
    """The swing run at one band: the plant's swing lines, start-up, frequency shift and settling."""
    segments = swing_segments()
    log = spice.run(swing_deck(env, coarse, segments, target), folder, "swing")
    swing = swing_figures(log, folder / "swing.dat", segments, target)
    swing["cpu_s"] = spice.cpu_seconds(log)
    return swing


def swing_figures(log, data, segments, target, kick=KICK_AT):
    """Readings of a swing run from its log and its waves."""
    picked = spice.measures(log, ["sweep_bias", "sweep_failed"])
    try:
        waves = read_wrdata(data, ["outp", "outn"])
    except WaveformError as error:
        raise SwingError(str(error)) from None
    time, plus = waves["outp"]
    # a breakpoint can write one time twice; the later sample stands
    kept = np.append(np.diff(time) > 0, True)
    rows = segment_readings(time[kept], (plus - waves["outn"][1])[kept], segments, kick)

    sweep_bias = int(picked["sweep_bias"])
    walk, sweep, frequencies = swing_lines_of(rows, sweep_bias)
    kept = bias_search(walk, target)
    if kept is None or picked["sweep_failed"]:
        raise SwingError(f"the start trial at bias {START_BIAS}, res {STEP1_RES} swings "
                         f"{walk[START_BIAS]:.3f} V, not above the target {target:.3f} V")
    if kept != sweep_bias:
        note(f"swing: the run swept at bias {sweep_bias}, its crests keep bias {kept}")
    line = swing_points(sweep)
    calibrated = resistor_sar(lambda res: sweep_value(line, res), target)
    start = rows[0]
    steps = [row for row in rows[1:] if not row["stopped"]]
    settled = [row for row in steps if row["settle_s"] is not None]
    if not settled:
        raise SwingError("no code step settled")
    slowest = max(settled, key=lambda row: row["settle_s"])
    return {"rows": rows, "walk": walk, "sweep": sweep, "sweep_bias": sweep_bias, "kept_bias": kept,
            "calibrated_res": calibrated, "startup_ns": start["startup_s"] * 1e9,
            "amplitude_shift_hz": amplitude_shift(start["frequency_hz"], frequencies, calibrated),
            "settle_ns": slowest["settle_s"] * 1e9, "settle_segment": slowest["name"],
            "unsettled": [row["name"] for row in steps if not row["settled"]],
            "stopped": [row["name"] for row in rows if row["stopped"]]}


def say_swing(swing):
    """Each code's slope ahead of its swing, then the lines' results."""
    for row in swing["rows"]:
        say(f"swing_slope_{row['name']}_pct_ns", row["slope_pct_ns"])
        say(f"swing_{row['name']}_v", row["swing_v"])
    say("swing_settle_ns", swing["settle_ns"])
    note(f"swing: slowest settling after the step to {swing['settle_segment']}")
    say("swing_unsettled_codes", len(swing["unsettled"]))
    say("swing_stopped_codes", len(swing["stopped"]))
    if swing["unsettled"] or swing["stopped"]:
        note(f"swing: unsettled at the end of their segments {swing['unsettled']}, stopped {swing['stopped']}")
    say("startup_ns", swing["startup_ns"])
    say("sweep_bias", swing["sweep_bias"])
    say("calibrated_res", swing["calibrated_res"])
    say("amplitude_shift_mhz", swing["amplitude_shift_hz"] / 1e6)


# ------------------------------------------------------------------------------
# Loop as the logic closes it
# ------------------------------------------------------------------------------

def logic_loop(parameters, result):
    """The plant's true gains at the trial's codes against the K that the logic formed."""
    from .logicbench import true_values

    registers = result["registers"]
    true = true_values(parameters, registers["coarse"], registers["bias"], registers["res"])
    loop = Loop(f_ref=F_REF, n_div=N_DIV, kdco_hz=true["kdco_hz"], step_s=parameters.step_ps * 1e-12,
                k_codes=registers["k"] / 16.0, proportional_lag=LOGIC_LAG)
    return loop, true


def held_lock(results):
    """Locks that lost the flag after it rose, and locks whose run-on held no low-threshold check."""
    locked = [result for result in results if result["lock_us"] is not None]
    lost = sum(1 for result in locked if result["lost_after_lock"])
    unchecked = sum(1 for result in locked if result["checks_after_lock"] < 1)
    return lost, unchecked


def logic_model(env, folder, presets, tdc, swing, timing):
    """Locks from reset of the RTL around this corner's plant, and the loop that each one closed.

    The plant takes from this run the DCO gain, the band step, the band and
    fine code of 4.0 GHz at the start codes, the TDC step from the period
    readings, the swing lines, the start-up time and the frequency shift of
    the calibrated codes, the TDC's conversion timing from its own transistor
    run, and the swing target from the corner's supply. The
    detector's settling, the comparator's latency and the TDC's zero, span
    and dither come from the committed corner table. K is read from the
    logic after its own zero, period and fine-gain readings, so the loop gain
    is one only as far as those readings are right. K_DCO is then moved by
    12 % either way. Every lock runs on past its first low-threshold check
    and must hold.
    """
    from .logicbench import TRIAL_LIMIT, lock_trials
    from .plant import corner_parameters

    measured = {"band_step_hz": presets["band_hz"], "coarse_4g": presets["coarse_4g"],
                "fine_4g": presets["fine_4g"], "step_ps": 1e12 / (F_TARGET * tdc["period_steps"]),
                "target_v": SWING_TARGET_K * env.vdd, "swing_walk": swing["walk"], "swing_sweep": swing["sweep"],
                "sweep_bias": swing["sweep_bias"], "startup_ns": swing["startup_ns"],
                "amplitude_shift_hz": swing["amplitude_shift_hz"], **timing}
    base = corner_parameters(env.corner, kdco_hz=presets["kdco_hz"], **measured)
    sets = [("nominal", 1.0, MODEL_TRIALS, 1)] + [(f"kdco_{scale:.2f}", scale, SWEEP_TRIALS, 2 + k)
                                                  for k, scale in enumerate(KDCO_SWEEP)]
    figures, cpu = {"lost_locks": 0, "locks_without_check": 0}, 0.0
    for name, scale, trials, seed in sets:
        parameters = base if scale == 1.0 else corner_parameters(
            env.corner, kdco_hz=presets["kdco_hz"] * scale, **measured)
        results = lock_trials(parameters, trials, seed, folder / "logic" / name)
        cpu += sum(result["cpu_s"] for result in results)
        locked = [result for result in results if result["lock_us"] is not None]
        note(f"logic {name}: {len(locked)} of {trials} locked, "
             f"lock {[round(result['lock_us'], 2) for result in locked]} us")
        figures[f"unlocked_{name}"] = trials - len(locked)
        lost, unchecked = held_lock(results)
        figures["lost_locks"] += lost
        figures["locks_without_check"] += unchecked
        if name == "nominal":
            # a trial that never locked counts at its cycle limit
            times = [result["lock_us"] for result in locked] + [TRIAL_LIMIT * T_REF * 1e6] * (trials - len(locked))
            figures["lock_time_us"] = max(times)
            figures["lock_time_median_us"] = float(np.median(times))
            figures["band_steps_max"] = max(result["band_steps"] for result in results)
        if not locked:
            raise spice.SpiceError(f"no trial locked in the {name} set, so its loop can't be formed")
        bandwidths, peakings, errors = [], [], []
        for result in locked:
            loop, true = logic_loop(parameters, result)
            bandwidth, peaking = bandwidth_and_peaking(loop)
            bandwidths.append(bandwidth / 1e6)
            peakings.append(peaking)
            errors.append(100.0 * (loop.gain - 1.0))
        figures[f"bandwidth_{name}_mhz"] = (min(bandwidths), max(bandwidths))
        figures[f"peaking_{name}_db"] = max(peakings)
        least, greatest, rms = error_spread(errors)
        figures[f"gain_error_{name}_pct"] = (least, greatest)
        figures[f"gain_error_{name}_rms_pct"] = rms
    figures["cpu_s_logic"] = cpu
    return figures


def say_logic_model(figures):
    """Every set's bandwidth and peaking under the row figures, then the detail."""
    for key, value in figures.items():
        if key.startswith("bandwidth_"):
            for bound in value:
                say("bandwidth_mhz", bound)
        elif key.startswith("peaking_"):
            say("peaking_db", value)
    for key, value in figures.items():
        if isinstance(value, tuple):
            say(f"{key.replace('_mhz', '').replace('_pct', '')}_low{key[key.rfind('_'):]}", value[0])
            say(f"{key.replace('_mhz', '').replace('_pct', '')}_high{key[key.rfind('_'):]}", value[1])
        elif key != "cpu_s_logic":
            say(key, value)


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def source_commit(root):
    """Commit of the tree the bench runs from, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None, True
    return commit, bool(changes)


def write_plant_figures(env, folder, presets, swing, timing):
    """The plant's figures of this run, for the logic bench's corner table."""
    commit, changes = source_commit(env.root)
    figures = {"bench": "model", "corner": env.corner, "commit": commit, "changes": changes,
               "coarse_4g": int(presets["coarse_4g"]), "fine_4g": round(float(presets["fine_4g"]), 2),
               "band_step_mhz": round(presets["band_hz"] / 1e6, 5), "kdco_khz": round(presets["kdco_hz"] / 1e3, 4),
               "amplitude_shift_mhz": round(swing["amplitude_shift_hz"] / 1e6, 3),
               "target_v": SWING_TARGET_K * env.vdd, "startup_ns": round(swing["startup_ns"], 3),
               "swing_walk_v": {str(bias): round(volts, 5) for bias, volts in swing["walk"].items()},
               "swing_sweep_v": {str(res): round(volts, 5) for res, volts in swing["sweep"].items()},
               "sweep_bias": swing["sweep_bias"], "calibrated_res": swing["calibrated_res"],
               "swing_settle_ns": round(swing["settle_ns"], 2),
               **{f"tdc_{name}": round(value, 1) for name, value in timing.items()}}
    (folder / PLANT_FIGURES).write_text(json.dumps(figures, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def main(argv):
    if argv != ["model"]:
        note("usage: loop_bench.py model|loop")
        return 2
    env = spice.Environment()
    folder = env.folder
    start = time.time()

    _, presets, tdc, _, cpu_tdc = block_figures(env, folder, "model")
    timing, cpu_timing = timing_run(env, folder / "tdc_timing")
    for name, value in timing.items():
        say(f"tdc_{name}", value)
    loop = model_loop(presets, tdc)
    note(f"swing: codes at band {presets['coarse_4g']}, fine {MID_FINE}")
    swing = swing_run(env, folder / "swing", presets["coarse_4g"], SWING_TARGET_K * env.vdd)
    say_swing(swing)
    write_plant_figures(env, folder, presets, swing, timing)
    figures = logic_model(env, folder, presets, tdc, swing, timing)
    say_logic_model(figures)
    say_presets(presets, loop)
    say("coarse_4g", presets["coarse_4g"])
    say("fine_4g", presets["fine_4g"])
    held = figures["lost_locks"] == 0 and figures["locks_without_check"] == 0
    if not held:
        note(f"{figures['lost_locks']} locks lost the flag and {figures['locks_without_check']} saw no check")

    cpu = {"cpu_s_dco": presets["cpu_s"], "cpu_s_swing": swing["cpu_s"], "cpu_s_tdc": cpu_tdc + cpu_timing,
           "cpu_s_logic": figures["cpu_s_logic"]}
    for name, value in cpu.items():
        say(name, value)
    say("cpu_s", sum(cpu.values()))
    say("wall_s", time.time() - start)
    return 0 if held else 1

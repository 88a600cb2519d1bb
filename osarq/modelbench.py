# ------------------------------------------------------------------------------
# modelbench.py    Model bench: RTL locks around the corner's plant
# ------------------------------------------------------------------------------

import time

import numpy as np

from . import spice
from .codes import SWING_TARGET_K
from .loopbench import (F_REF, F_TARGET, LOGIC_LAG, N_DIV, T_REF, block_figures, model_loop, note, say,
                        say_presets)
from .model import Loop, bandwidth_and_peaking

MODEL_TRIALS = 16
SWEEP_TRIALS = 4
KDCO_SWEEP = (0.88, 1.12)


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


def logic_model(env, folder, presets, tdc):
    """Locks from reset of the RTL around this corner's plant, and the loop that each one closed.

    The plant takes the DCO gain, the band step and the band and fine code of
    4.0 GHz at the start codes, and the TDC step from the period readings,
    measured here, and the swing target from the corner's supply; the swing
    tables and the rest come from the committed corner table. K is read from the logic after
    its own zero, period and fine-gain readings, so the loop gain is one only
    as far as those readings are right. K_DCO is then moved by 12 % either way.
    Every lock runs on past its first low-threshold check and must hold.
    """
    from .logicbench import TRIAL_LIMIT, lock_trials
    from .plant import corner_parameters

    measured = {"band_step_hz": presets["band_hz"], "coarse_4g": presets["coarse_4g"],
                "fine_4g": presets["fine_4g"], "step_ps": 1e12 / (F_TARGET * tdc["period_steps"]),
                "target_v": SWING_TARGET_K * env.vdd}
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
        figures[f"gain_error_{name}_pct"] = (min(errors), max(errors))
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

def main(argv):
    if argv != ["model"]:
        note("usage: loop_bench.py model|loop")
        return 2
    env = spice.Environment()
    folder = env.folder
    start = time.time()

    _, presets, tdc, _, cpu_tdc = block_figures(env, folder, "model")
    loop = model_loop(presets, tdc)
    figures = logic_model(env, folder, presets, tdc)
    say_logic_model(figures)
    say_presets(presets, loop)
    say("coarse_4g", presets["coarse_4g"])
    say("fine_4g", presets["fine_4g"])
    held = figures["lost_locks"] == 0 and figures["locks_without_check"] == 0
    if not held:
        note(f"{figures['lost_locks']} locks lost the flag and {figures['locks_without_check']} saw no check")

    cpu = {"cpu_s_dco": presets["cpu_s"], "cpu_s_tdc": cpu_tdc, "cpu_s_logic": figures["cpu_s_logic"]}
    for name, value in cpu.items():
        say(name, value)
    say("cpu_s", sum(cpu.values()))
    say("wall_s", time.time() - start)
    return 0 if held else 1

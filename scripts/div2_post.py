# ------------------------------------------------------------------------------
# div2_post.py    Self-oscillation of the divider with a stopped clock
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from quadrature_post import MeasureError, read_waves, report, waveform_path

# rule for a divider that runs on its own
MIN_SWING_V = 0.05
MIN_CYCLES = 10
MAX_PERIOD_SPREAD = 0.05
MIN_GROWTH = 0.9


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def rising_crossings(time, wave, centre, hysteresis):
    """Rising crossings of centre, each armed by a fall below centre - hysteresis."""
    times = []
    armed = False
    for index in range(1, wave.size):
        if wave[index] < centre - hysteresis:
            armed = True
        elif armed and wave[index - 1] < centre <= wave[index]:
            fraction = (centre - wave[index - 1]) / (wave[index] - wave[index - 1])
            times.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(times)


def half_swing(wave):
    return 0.5 * float(np.max(wave) - np.min(wave))


def describe(time, wave):
    """Differential peak, amplitude growth, frequency and verdict of one phase."""
    swing = half_swing(wave)
    middle = time[0] + 0.5 * (time[-1] - time[0])
    early = half_swing(wave[time < middle])
    late = half_swing(wave[time >= middle])
    growth = late / early if early > 0 else 1.0

    centre = 0.5 * (np.max(wave) + np.min(wave))
    edges = rising_crossings(time, wave, centre, 0.25 * swing)
    frequency = 0.0
    steady = False
    if edges.size >= 2:
        periods = np.diff(edges)
        frequency = 1.0 / float(np.mean(periods))
        steady = float(np.std(periods)) <= MAX_PERIOD_SPREAD * float(np.mean(periods))
    running = (swing > MIN_SWING_V and edges.size >= MIN_CYCLES and steady
               and growth >= MIN_GROWTH)
    return {"swing": swing, "growth": growth, "frequency": frequency, "running": running}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(time, waves, window):
    for name in ("ip", "in", "qp", "qn", "ck0"):
        if name not in waves:
            raise MeasureError(f"missing signal {name}")
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"run of {1e9 * (time[-1] - time[0]):.1f} ns is shorter than the window")
    late = time >= start
    t = time[late]
    if t.size < 100:
        raise MeasureError("too few points in the window")

    phase_i = describe(t, waves["ip"][late] - waves["in"][late])
    phase_q = describe(t, waves["qp"][late] - waves["qn"][late])
    ck0 = waves["ck0"][late]
    return {
        "self_oscillates": int(phase_i["running"] and phase_q["running"]),
        "self_freq_ghz": 1e-9 * phase_i["frequency"],
        "self_swing_i_v": phase_i["swing"],
        "self_swing_q_v": phase_q["swing"],
        "self_growth_i": phase_i["growth"],
        "self_growth_q": phase_q["growth"],
        "self_ck0_swing_v": float(np.max(ck0) - np.min(ck0)),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="?")
    parser.add_argument("--window-ns", type=float, default=10.0)
    args = parser.parse_args(argv)

    def measure_file():
        time, waves = read_waves(waveform_path(args.waves, "div2_stopped.dat"))
        return measure(time, waves, args.window_ns * 1e-9)

    return report(measure_file)


if __name__ == "__main__":
    sys.exit(main())

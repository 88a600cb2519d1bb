# ------------------------------------------------------------------------------
# quadrature_post.py    Phase spacing, swing and edges at the lane loads
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

PHASES = ("0", "90", "180", "270")
LANES = 4
CONVERTERS = ("ck0", "ck90", "ck180", "ck270")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"garbled waveform file {path}: {error}")
    if len(header) < 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"garbled waveform file {path}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"non-finite values in {path}")
    names = [name[2:-1] if name.startswith("v(") else name for name in header]
    waves = {name: data[:, column] for column, name in enumerate(names)}
    time = waves.pop(names[0])
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, waves


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels(wave):
    low, high = float(np.min(wave)), float(np.max(wave))
    return low, high, 0.5 * (low + high)


def edge_time(time, wave, low, high, rising):
    """Mean 20-80 % transition time over every complete edge."""
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)
    start = crossings(time, wave, level20 if rising else level80, rising)
    end = crossings(time, wave, level80 if rising else level20, rising)
    widths = []
    for t_start in start:
        later = end[end > t_start]
        if later.size:
            widths.append(later[0] - t_start)
    if not widths:
        raise MeasureError("no complete edge")
    return float(np.mean(widths))


def duty_error(time, wave, period):
    low, high, mid = levels(wave)
    rise = crossings(time, wave, mid, True)
    fall = crossings(time, wave, mid, False)
    highs = []
    for t_rise in rise:
        later = fall[fall > t_rise]
        if later.size:
            highs.append(later[0] - t_rise)
    if len(highs) < 2:
        raise MeasureError("too few cycles for duty cycle")
    measured = float(np.mean(np.diff(rise)))
    if abs(measured / period - 1.0) > 0.01:
        raise MeasureError(f"period {measured * 1e12:.1f} ps where {period * 1e12:.1f} ps was expected")
    return abs(100.0 * np.mean(highs) / period - 50.0)


# ------------------------------------------------------------------------------
# Phase spacing at the sampler crossings
# ------------------------------------------------------------------------------

SLOTS = ("i_rise_q_rise", "q_rise_i_fall", "i_fall_q_fall", "q_fall_i_rise")


def pair_spacings(time, in_phase, quadrature):
    """Spacings of the zero crossings of I and Q, one row a cycle.

    A cycle starts at a rising crossing of I and takes, in turn, the next
    rising crossing of Q, falling crossing of I, falling crossing of Q and
    rising crossing of I. The four columns follow SLOTS.
    """
    kinds = [crossings(time, in_phase, 0.0, True),
             crossings(time, quadrature, 0.0, True),
             crossings(time, in_phase, 0.0, False),
             crossings(time, quadrature, 0.0, False)]
    rows = []
    for t_start in kinds[0][:-1]:
        cycle = [t_start]
        for edges in kinds[1:] + kinds[:1]:
            later = edges[edges > cycle[-1]]
            if not later.size:
                break
            cycle.append(later[0])
        if len(cycle) == 5:
            rows.append(np.diff(cycle))
    if len(rows) < 2:
        raise MeasureError("too few complete cycles of I and Q")
    return np.array(rows)


def pair_spacing_errors(time, in_phase, quadrature, period):
    """Mean deviation of each slot from a quarter period, and its drift.

    The drift is the change of each slot's mean from the first half of the
    cycles to the second, so an unsettled window shows.
    """
    rows = pair_spacings(time, in_phase, quadrature)
    half = len(rows) // 2
    drift = rows[half:].mean(axis=0) - rows[:half].mean(axis=0)
    return rows.mean(axis=0) - period / 4.0, drift


def single_ended_spacing_errors(rises, period):
    """Mean spacing of the four single-ended rising edges, against a quarter period.

    rises holds the rising mid-level crossings of phases 0, 90, 180 and 270.
    The lanes do not sample on these edges, so this figure only shows how
    each side of a pair is placed.
    """
    starts = rises[0]
    spacings = []
    for t_zero in starts[:-1]:
        cycle = [t_zero]
        for phase_rises in rises[1:]:
            later = phase_rises[phase_rises > cycle[-1]]
            if not later.size:
                break
            cycle.append(later[0])
        following = starts[starts > cycle[-1]]
        if len(cycle) < 4 or not following.size:
            continue
        cycle.append(following[0])
        spacings.append(np.diff(cycle))
    if len(spacings) < 2:
        raise MeasureError("too few complete cycles for phase spacing")
    return np.mean(spacings, axis=0) - period / 4.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lane_wave(waves, lane, phase, window):
    name = f"lane{lane}_{phase}"
    if name not in waves:
        raise MeasureError(f"missing signal {name}")
    return name, waves[name][window]


def measure(time, waves, period, start):
    window = time >= start
    t = time[window]
    if t.size < 10 or t[-1] - t[0] < 3 * period:
        raise MeasureError("window holds fewer than three periods")

    results = {"spacing_error_ps": 0.0, "spacing_lane": 0}
    results.update({f"spacing_{slot}_ps": 0.0 for slot in SLOTS})
    results.update({"spacing_drift_ps": 0.0, "se_spacing_error_ps": 0.0,
                    "swing_min_v": np.inf, "edge_max_ps": 0.0,
                    "duty_error_pct": 0.0, "ck_duty_error_pct": 0.0})

    for lane in range(LANES):

        # single-ended phases
        phase_waves = {}
        rises = []
        for phase in PHASES:
            name, wave = lane_wave(waves, lane, phase, window)
            phase_waves[phase] = wave
            low, high, mid = levels(wave)
            edges = crossings(t, wave, mid, True)
            if edges.size < 3:
                raise MeasureError(f"{name} does not toggle")
            measured = float(np.mean(np.diff(edges)))
            if abs(measured / period - 1.0) > 0.01:
                raise MeasureError(f"{name} runs at period {measured * 1e12:.1f} ps")
            rises.append(edges)
            results["swing_min_v"] = min(results["swing_min_v"], high - low)
            for rising in (True, False):
                results["edge_max_ps"] = max(results["edge_max_ps"],
                                             1e12 * edge_time(t, wave, low, high, rising))
            results["duty_error_pct"] = max(results["duty_error_pct"],
                                            duty_error(t, wave, period))
        single = single_ended_spacing_errors(rises, period)
        results["se_spacing_error_ps"] = max(results["se_spacing_error_ps"],
                                             1e12 * float(np.max(np.abs(single))))

        # sampler pairs
        in_phase = phase_waves["0"] - phase_waves["180"]
        quadrature = phase_waves["90"] - phase_waves["270"]
        errors, drift = pair_spacing_errors(t, in_phase, quadrature, period)
        worst = 1e12 * float(np.max(np.abs(errors)))
        if lane == 0 or worst > results["spacing_error_ps"]:
            results["spacing_error_ps"] = worst
            results["spacing_lane"] = lane
            for slot, error in zip(SLOTS, errors):
                results[f"spacing_{slot}_ps"] = 1e12 * float(error)
        results["spacing_drift_ps"] = max(results["spacing_drift_ps"],
                                          1e12 * float(np.max(np.abs(drift))))

    # converters
    for name in CONVERTERS:
        if name not in waves:
            raise MeasureError(f"missing signal {name}")
        results["ck_duty_error_pct"] = max(results["ck_duty_error_pct"],
                                           duty_error(t, waves[name][window], period))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def waveform_path(path, name):
    """The file named on the command line, or the bench's own in SIGNOFF_DIR."""
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no waveform file and no SIGNOFF_DIR")
    return os.path.join(folder, name)


def report(measure_file):
    """Print each figure as `name = value`, or the error; return the exit status."""
    try:
        results = measure_file()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="?")
    parser.add_argument("--period-ps", type=float, default=500.0)
    parser.add_argument("--start-ns", type=float, default=4.0)
    args = parser.parse_args(argv)

    def measure_file():
        time, waves = read_waves(waveform_path(args.waves, "quadrature.dat"))
        return measure(time, waves, args.period_ps * 1e-12, args.start_ns * 1e-9)

    return report(measure_file)


if __name__ == "__main__":
    sys.exit(main())

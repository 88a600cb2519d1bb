# ------------------------------------------------------------------------------
# waveform.py    Edge times and periods from ngspice text output
# ------------------------------------------------------------------------------

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: (time, value)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise WaveformError(f"{path}: {table.shape} does not hold {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: values that are not numbers")
    return {name: (table[:, 2 * i], table[:, 2 * i + 1]) for i, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise WaveformError("time and value must be equal, ordered and at least two long")
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_edges(reference, feedback, period):
    """For each reference edge, the nearest feedback edge less the reference edge.

    Pairs further apart than half a period are dropped, so a missing edge shows
    as a shorter list, never as a large number.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveformError("no edges to pair")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before = feedback[index - 1]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    difference = nearest - reference
    keep = np.abs(difference) < period / 2
    return reference[keep], difference[keep]


def settle_error(reference, difference, shift_at, last=32, hold=4):
    """Largest deviation of the last `last` differences from their mean just before the shift.

    reference and difference are per-cycle arrays from pair_edges; shift_at is
    the time at which REF was moved. The value before the shift is the mean of
    the `hold` cycles before it.
    """
    reference = np.asarray(reference, dtype=float)
    difference = np.asarray(difference, dtype=float)
    before = difference[reference < shift_at]
    after = difference[reference >= shift_at]
    if before.size < hold or after.size < last:
        raise WaveformError(f"{before.size} cycles before the shift and {after.size} after are too few")
    baseline = before[-hold:].mean()
    return float(np.max(np.abs(after[-last:] - baseline))), baseline


def duty_error_pct(time, value, level):
    """Worst departure of the high time from half the period, over whole cycles, in percent."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if rise.size < 3:
        raise WaveformError("fewer than three rising edges")
    worst = 0.0
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges in the cycle from {start:.4g} s")
        worst = max(worst, abs((inside[0] - start) / (stop - start) - 0.5))
    return 100.0 * worst


def deterministic_jitter(edges):
    """Peak-to-peak departure of edge times from the straight line through them."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise WaveformError("fewer than four edges")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    residual = edges - (slope * index + intercept)
    return float(residual.max() - residual.min())


def frequency_slope(time, value, start, stop, windows=4):
    """Frequency in each of `windows` equal windows of [start, stop], and its slope in Hz/s.

    Each window's frequency is its whole cycles over the span of its rising
    zero crossings; the slope is the straight line through the window centres.
    """
    if windows < 2:
        raise WaveformError("a slope needs at least two windows")
    edges = crossings(time, value, 0.0, "rise")
    bounds = np.linspace(start, stop, windows + 1)
    centres, frequencies = [], []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < 4:
            raise WaveformError(f"{inside.size} rising crossings from {low:.4g} to {high:.4g} s")
        centres.append(0.5 * (inside[0] + inside[-1]))
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    slope = np.polyfit(np.array(centres) - centres[0], frequencies, 1)[0]
    return np.array(frequencies), float(slope)


def swing_slope(time, value, start, stop, window):
    """Change of the peak from the first `window` of [start, stop] to the last, in % of the last a second."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop - start < 2 * window:
        raise WaveformError("the span must hold two windows")
    first = value[(time >= start) & (time < start + window)]
    last = value[(time >= stop - window) & (time < stop)]
    if first.size < 2 or last.size < 2 or last.max() <= 0:
        raise WaveformError(f"no swing to read from {start:.4g} to {stop:.4g} s")
    return float(100.0 * (last.max() - first.max()) / last.max() / (stop - start - window))

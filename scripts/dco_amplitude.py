# ------------------------------------------------------------------------------
# dco_amplitude.py    DCO swing, knee, start-up and loop gain figures
# ------------------------------------------------------------------------------

import numpy as np

from dco_post import MeasureError, rising_zeros
from osarq.calbench import CalibrationError, cycle_peaks

KNEE_SLOPE = 0.5
FINAL_WINDOW = 5e-9
SLOPE_WINDOW = 20e-9


# ------------------------------------------------------------------------------
# Swing and current
# ------------------------------------------------------------------------------

def crest(time, wave, start, stop):
    """Half the peak-to-peak of a wave about zero over a window, from its cycle peaks.

    Each cycle peak is the vertex of the parabola through its top samples, so a
    run at 11 to 25 points a cycle reads the crest as a fine step would.
    """
    highs = _peaks(time, wave, start, stop)[1]
    lows = _peaks(time, -np.asarray(wave, dtype=float), start, stop)[1]
    return 0.5 * float(highs.max() + lows.max())


def cycle_mean(time, wave, reference, start, stop):
    """Mean of a wave over the whole cycles of a reference wave inside a window."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    zeros = rising_zeros(time, reference)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 3:
        raise MeasureError(f"fewer than two whole cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    first, last = zeros[0], zeros[-1]
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (last - first))


def startup_time(time, wave, kick, final, share=0.9):
    """Time from the kick until a cycle's crest first reaches a share of the final swing.

    The crest of a cycle is the mean of its positive peak and the negative
    peak that follows it.
    """
    if not final > 0:
        raise MeasureError("no final swing")
    high_times, highs = _peaks(time, wave, kick, time[-1])
    low_times, lows = _peaks(time, -np.asarray(wave, dtype=float), kick, time[-1])
    for at, high in zip(high_times, highs):
        later = np.nonzero(low_times > at)[0]
        if later.size and 0.5 * (high + lows[later[0]]) >= share * final:
            return float(low_times[later[0]] - kick)
    raise MeasureError("the swing never reaches its final value")


def _peaks(time, wave, start, stop):
    try:
        return cycle_peaks(time, wave, start, stop)
    except CalibrationError as error:
        raise MeasureError(str(error)) from None


def cycle_rms(time, wave, start, stop):
    """Mid time and rms of every whole cycle of a wave about zero inside a window.

    The running integral of the squared wave is read at the interpolated
    rising zero crossings, so the rms holds at 11 to 14 points a cycle, where
    the parabola through a cycle's top samples scatters by 0.2 %.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    zeros = rising_zeros(time, wave)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 3:
        raise MeasureError(f"fewer than two whole cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    square = wave ** 2
    energy = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (square[1:] + square[:-1]))))
    at = np.interp(zeros, time, energy)
    return 0.5 * (zeros[1:] + zeros[:-1]), np.sqrt(np.diff(at) / np.diff(zeros))


def swing_settling(time, wave, step_at, stop, tolerance=0.005):
    """Settling of the swing after a code step at `step_at`.

    Returns the time from the step after which every cycle peak stays within
    `tolerance` of the final swing (the mean peak over the last FINAL_WINDOW),
    that swing, and the slope of the cycles' rms over the last SLOPE_WINDOW in
    % a ns, which tells whether the run ended settled.
    """
    times, peaks = _peaks(time, wave, step_at, stop)
    recent = times >= stop - FINAL_WINDOW
    if np.count_nonzero(recent) < 2 or not np.all(peaks > 0):
        raise MeasureError("no settled swing at the end of the step run")
    final = float(peaks[recent].mean())
    outside = np.nonzero(np.abs(peaks / final - 1.0) > tolerance)[0]
    if outside.size and outside[-1] + 1 >= peaks.size:
        raise MeasureError("the swing has not settled by the end of the step run")
    settle = 0.0 if outside.size == 0 else float(times[outside[-1] + 1] - step_at)
    late, rms = cycle_rms(time, wave, stop - SLOPE_WINDOW, stop)
    slope = np.polyfit(late * 1e9, rms, 1)[0]
    return settle, final, float(100.0 * slope / rms.mean())


# ------------------------------------------------------------------------------
# Knee and target
# ------------------------------------------------------------------------------

def sorted_points(x, y, least, what):
    """x and y as arrays sorted by x, at least `least` points of each."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < least or x.size != y.size:
        raise MeasureError(what)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a code, swing or current is not a number")
    order = np.argsort(x)
    return x[order], y[order]


def knee(current, swing):
    """Swing where the slope against current first falls to half the current-limited slope.

    The current-limited slope is the largest ratio of swing to current among the
    points, the line from the origin that touches the curve. Near its start
    limit a class-C core swings less than that line, so the lowest point alone
    would understate it. Returns
    (knee swing, True) where the slope falls, or (largest swing, False) when it
    never does within the points given, so the knee lies above them.
    """
    current, swing = sorted_points(current, swing, 3, "a knee needs three or more points")
    if np.any(np.diff(current) <= 0) or not current[0] > 0:
        raise MeasureError("the currents are not distinct and positive")
    ratio = swing / current
    limit = KNEE_SLOPE * float(np.max(ratio))
    slopes = np.diff(swing) / np.diff(current)
    for index, slope in enumerate(slopes):
        if index >= int(np.argmax(ratio)) and slope < limit:
            return float(swing[index]), True
    return float(swing[-1]), False


def code_at(codes, swing, target):
    """Code where the swing reaches the target, linear between the codes given.

    A target beyond either end of the sweep is read on the line through the
    two end codes on that side, so the figure lands beyond the sweep and never
    on its end. When that end segment does not rise there is no such line, and
    the search fails.
    """
    codes, swing = sorted_points(codes, swing, 2, "a code search needs two or more codes")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("a code search needs distinct codes")
    if swing[0] >= target:
        return _beyond(codes[:2], swing[:2], target)
    if swing[-1] < target:
        return _beyond(codes[-2:], swing[-2:], target)
    for index in range(codes.size - 1, 0, -1):
        if swing[index - 1] < target <= swing[index]:
            fraction = (target - swing[index - 1]) / (swing[index] - swing[index - 1])
            return float(codes[index - 1] + fraction * (codes[index] - codes[index - 1]))
    raise MeasureError("no crossing of the target")


def _beyond(codes, swing, target):
    if not swing[1] > swing[0]:
        raise MeasureError(f"the target {target:.4g} V lies beyond the codes {codes[0]:.0f} to {codes[1]:.0f} "
                           "and the swing does not rise there")
    return float(codes[0] + (target - swing[0]) * (codes[1] - codes[0]) / (swing[1] - swing[0]))


def value_at(codes, values, code):
    """A value at a code, linear between the codes given and on the end segment's line beyond them."""
    codes, values = sorted_points(codes, values, 2, "a value at a code needs two or more codes")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("a value at a code needs distinct codes")
    # the index picks the segment, the end one beyond the codes; the value is not held
    index = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
    low, high = index - 1, index
    return float(values[low] + (code - codes[low]) * (values[high] - values[low]) / (codes[high] - codes[low]))


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def resonance(frequency, real, imaginary):
    """Frequency where the admittance between the outputs turns capacitive, and its conductance there."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if frequency.size < 10 or np.any(z == 0):
        raise MeasureError("garbled AC sweep")
    y = 1.0 / z
    index = np.nonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))[0]
    if not index.size:
        raise MeasureError("no resonance in the AC sweep")
    i = index[0]
    fraction = -y.imag[i] / (y.imag[i + 1] - y.imag[i])
    f = frequency[i] + fraction * (frequency[i + 1] - frequency[i])
    return float(f), float(np.interp(f, frequency, y.real))


def loop_gain(g_tank, g_net):
    """Core negative conductance over the tank's loss conductance."""
    if not g_tank > 0:
        raise MeasureError("the passive tank shows no loss")
    return (g_tank - g_net) / g_tank

# ------------------------------------------------------------------------------
# dco_post.py    DCO tuning figures from the dco bench waveforms
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

F_TARGET = 4.0e9
RANGE_LOW = 3.9e9
RANGE_HIGH = 4.1e9
FINE_FULL = 1023
SETTLE = 1e-9
SETTLE_COARSE = 8e-9
START_WINDOW = 5e-9

# the bench drives thermometer units 0 to 15, 16, and 17 to 30 as three groups
THERMO_GROUPS = (("fine_t0", 16), ("fine_t16", 1), ("fine_t17", 14))
COARSE_INPUTS = tuple(f"coarse{k}" for k in range(6))
BINARY_INPUTS = tuple(f"fine_b{k}" for k in range(5))
WEIGHT_BITS = ("b0", "b1", "b2", "b3", "b4")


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
        raise MeasureError(f"values that are not numbers in {path}")
    names = [name[2:-1].lower() if name[:2] in ("v(", "i(") else name.lower()
             for name in header]
    waves = {name: data[:, column] for column, name in enumerate(names)}
    time = waves.pop(names[0])
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    # A run whose stop time falls on its step grid may end with a point of
    # zero length, so a repeated time point is dropped.
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: wave[keep] for name, wave in waves.items()}


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def rising_zeros(time, wave):
    """Rising zero crossings, each from a cubic through the four nearest points."""
    index = np.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
    index = index[(index >= 1) & (index + 2 < wave.size)]
    zeros = []
    for i in index:
        t = time[i - 1:i + 3] - time[i]
        coefficients = np.polyfit(t, wave[i - 1:i + 3], 3)
        roots = np.roots(coefficients)
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= 0) & (roots <= t[2])]
        if roots.size:
            zeros.append(time[i] + roots[0])
        else:
            fraction = -wave[i] / (wave[i + 1] - wave[i])
            zeros.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(zeros)


def frequency(time, wave, start, stop):
    """Mean frequency over a window, from a straight-line fit of every rising crossing."""
    zeros = rising_zeros(time, wave)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 4:
        raise MeasureError(f"fewer than four cycles between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns")
    count = np.arange(zeros.size)
    period = np.polyfit(count, zeros, 1)[0]
    if not period > 0:
        raise MeasureError("no period")
    return 1.0 / period


def trap_corrected(measured, steps):
    """Tank frequency with the slowdown of trapezoidal integration removed.

    On a lossless LC, a trapezoidal step h advances the phase by 2 atan(w h / 2)
    instead of w h. The simulator shortens its step wherever a MOS capacitor
    changes state, so the slowdown differs from window to window by tens of ppm.
    The true w is the one whose phase over the window's own steps equals the
    measured phase.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.size < 10 or np.any(steps <= 0):
        raise MeasureError("too few time steps in the window")
    target = 2 * np.pi * measured * np.sum(steps)
    low, high = 2 * np.pi * measured, 2 * np.pi * measured * 1.5
    if np.sum(2 * np.arctan(high * steps / 2)) < target:
        raise MeasureError("time steps too long for a trapezoidal correction")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if np.sum(2 * np.arctan(middle * steps / 2)) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / (2 * np.pi)


def amplitude(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("amplitude window is empty")
    return 0.5 * (np.max(wave[window]) - np.min(wave[window]))


# ------------------------------------------------------------------------------
# Code schedule
# ------------------------------------------------------------------------------

def decode_codes(waves):
    """Coarse and fine code at every time point, read from the driven inputs."""
    needed = COARSE_INPUTS + BINARY_INPUTS + tuple(name for name, _ in THERMO_GROUPS)
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"missing signals {', '.join(missing)}")
    high = max(float(np.max(waves[name])) for name in needed)
    if high < 0.5:
        raise MeasureError("code inputs never go high")
    threshold = 0.5 * high
    coarse = sum((waves[f"coarse{k}"] > threshold).astype(int) << k for k in range(6))
    binary = sum((waves[f"fine_b{k}"] > threshold).astype(int) << k for k in range(5))
    thermo = sum((waves[name] > threshold).astype(int) * units for name, units in THERMO_GROUPS)
    return coarse, 32 * thermo + binary


def segments(time, coarse, fine):
    """(coarse, fine, start, stop) for every stretch of constant code, in order."""
    change = np.nonzero((np.diff(coarse) != 0) | (np.diff(fine) != 0))[0] + 1
    bounds = np.concatenate(([0], change, [time.size]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        found.append((int(coarse[first]), int(fine[first]), float(time[first]),
                      float(time[last - 1])))
    # a code edge can hold one point of a mixed code between two segments
    return [s for s in found if s[3] - s[2] > 0.5e-9]


def measure_segments(time, wave, schedule):
    """Frequency and mid time of every segment, settled for 1 ns after a fine
    code edge and 8 ns after a coarse one, with and without the trapezoidal
    slowdown."""
    results = []
    previous = None
    for index, (coarse, fine, start, stop) in enumerate(schedule):
        # a coarse bit that opens leaves its switch nodes to charge towards vdda
        # through the pull-up resistor, a few ns
        settle = SETTLE if previous is None or previous == coarse else SETTLE_COARSE
        begin = max(start + settle, stop - START_WINDOW) if index == 0 else start + settle
        previous = coarse
        results.append(segment(time, wave, coarse, fine, begin, stop))
    return results


def segment(time, wave, coarse, fine, begin, stop):
    """Frequency of one window at one code, with and without the trapezoidal slowdown."""
    inside = (time >= begin) & (time <= stop)
    measured = frequency(time, wave, begin, stop)
    return {"coarse": coarse, "fine": fine, "time": 0.5 * (begin + stop),
            "f": trap_corrected(measured, np.diff(time[inside])),
            "f_simulated": measured, "begin": begin, "stop": stop}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def y_of(f):
    return 1.0 / f ** 2


def f_of(y):
    return 1.0 / np.sqrt(y)


def find(results, coarse, fine):
    hits = [r for r in results if r["coarse"] == coarse and r["fine"] == fine]
    if not hits:
        raise MeasureError(f"no segment at coarse {coarse} fine {fine}")
    return hits


def weights(results, coarse, base_fine):
    """Fine bit weights as changes of 1/f^2, each against the base code interpolated
    from the base windows on either side, which removes a slow drift.

    1/f^2 is proportional to the tank capacitance, so the weights add.
    """
    bases = find(results, coarse, base_fine)
    if len(bases) < 2:
        raise MeasureError("the base code is not measured twice")
    base_times = np.array([b["time"] for b in bases])
    base_values = np.array([y_of(b["f"]) for b in bases])

    codes = {"b0": base_fine + 1, "b1": base_fine + 2, "b2": base_fine + 4,
             "b3": base_fine + 8, "b4": base_fine + 16, "binary": base_fine + 31,
             "unit": base_fine + 32}
    found = {}
    for name, fine in codes.items():
        segment = find(results, coarse, fine)[0]
        if not base_times[0] < segment["time"] < base_times[-1]:
            raise MeasureError(f"weight {name} is not measured between two base windows")
        found[name] = y_of(segment["f"]) - np.interp(segment["time"], base_times, base_values)
    return found, float(np.mean(base_values))


BINARY_COUNTS = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "binary": 31}
SMALL_BITS = ("b0", "b1", "b2")


def fitted_lsb(weight):
    """One device, as the least-squares slope through zero of every binary weight
    against its device count."""
    counts = np.array(list(BINARY_COUNTS.values()), dtype=float)
    values = np.array([weight[name] for name in BINARY_COUNTS])
    return float(np.sum(counts * values) / np.sum(counts ** 2))


def carry_steps(weight):
    """Frequency-domain steps in 1/f^2 at every kind of carry of the fine code.

    With superposition, the step from code n to n + 1 depends only on the lowest
    clear bit of n, so six kinds of carry cover all 1023 steps.
    """
    # A 1 to 4 LSB weight is 6 to 24 ppm, at the resolution of a 4 ns window.
    # Every bit is a number of identical devices, so the three small bits are
    # replaced by their count times the fitted LSB, which the 8, 16 and 31 LSB
    # windows resolve to a few percent. The larger bits and the thermometer
    # unit keep their own measured weights.
    lsb = fitted_lsb(weight)
    weight = dict(weight, **{name: BINARY_COUNTS[name] * lsb for name in SMALL_BITS})
    steps = {"b0": weight["b0"]}
    for k in range(1, 5):
        steps[f"b{k}"] = weight[f"b{k}"] - sum(weight[f"b{j}"] for j in range(k))
    steps["unit"] = weight["unit"] - weight["binary"]
    return steps


def coarse_model(results, fine_span, base):
    """Predicted 1/f^2 of every coarse code at fine 0, from single-bit changes about the base band."""
    y_base = y_of(find(results, base, 0)[0]["f"])
    bit = []
    for k in range(6):
        flipped = base ^ (1 << k)
        change = y_of(find(results, flipped, 0)[0]["f"]) - y_base
        bit.append(change if flipped > base else -change)

    def predict(coarse, fine):
        y = y_base + sum(bit[k] * (((coarse >> k) & 1) - ((base >> k) & 1)) for k in range(6))
        return y + fine_span * fine / FINE_FULL

    return predict


def band_edges(results, predict):
    """Lowest and highest frequency of every band, measured where a segment exists."""
    edges = {}
    for coarse in range(64):
        pair = []
        for fine in (0, FINE_FULL):
            hits = [r for r in results if r["coarse"] == coarse and r["fine"] == fine]
            pair.append(hits[0]["f"] if hits else float(f_of(predict(coarse, fine))))
        edges[coarse] = tuple(pair)
    return edges


def overlap_pct(edges):
    """Least overlap of adjacent bands that reach into 3.9 to 4.1 GHz, over the smaller span."""
    needed = [c for c, (low, high) in edges.items() if low <= RANGE_HIGH and high >= RANGE_LOW]
    if not needed:
        raise MeasureError("no band reaches 3.9 to 4.1 GHz")
    least = None
    for coarse in range(min(needed), max(needed)):
        low, high = edges[coarse]
        next_low, next_high = edges[coarse + 1]
        span = min(high - low, next_high - next_low)
        if span <= 0:
            raise MeasureError(f"band {coarse} has no fine span")
        share = 100.0 * (high - next_low) / span
        least = share if least is None else min(least, share)
    if least is None:
        raise MeasureError("3.9 to 4.1 GHz lies inside one band, so no pair is needed")
    return least


def figures(results, base):
    """Tuning figures from the segments of a tuning run about the base band."""
    fine_span = y_of(find(results, base, FINE_FULL)[0]["f"]) - y_of(find(results, base, 0)[0]["f"])
    if not fine_span < 0:
        raise MeasureError("a higher fine code does not raise the frequency")
    predict = coarse_model(results, fine_span, base)
    edges = band_edges(results, predict)

    # direct measurements against the superposition
    error = max(abs(r["f"] - f_of(predict(r["coarse"], r["fine"])))
                for r in results if r["fine"] in (0, FINE_FULL))

    # band for 4.0 GHz, nearest mid fine code
    candidates = []
    for coarse in range(64):
        y_low, y_high = predict(coarse, 0), predict(coarse, FINE_FULL)
        fine = FINE_FULL * (y_of(F_TARGET) - y_low) / (y_high - y_low)
        if 0 <= fine <= FINE_FULL:
            candidates.append((abs(fine - 511.5), coarse, fine))
    if not candidates:
        raise MeasureError("no band holds 4.0 GHz")
    _, coarse_4g, fine_4g = min(candidates)

    # fine step at 4.0 GHz, df = -f^3 / 2 * d(1/f^2)
    weight, _ = weights(results, base, 512)
    scale = -0.5 * F_TARGET ** 3
    steps = carry_steps(weight)
    fine_step = max(abs(scale * step) for step in steps.values())
    kdco = scale * fine_span / FINE_FULL

    low = find(results, 0, 0)[0]["f"]
    high = find(results, 63, FINE_FULL)[0]["f"]
    return {
        "fmin_ghz": low / 1e9,
        "fmax_ghz": high / 1e9,
        "band_overlap_pct": overlap_pct(edges),
        "fine_step_khz": fine_step / 1e3,
        "coarse_4g": coarse_4g,
        "fine_4g": int(round(fine_4g)),
        "kdco_khz": kdco / 1e3,
        "base_band": base,
        "base_f_low_ghz": find(results, base, 0)[0]["f"] / 1e9,
        "base_f_high_ghz": find(results, base, FINE_FULL)[0]["f"] / 1e9,
        "superposition_error_mhz": error / 1e6,
        "lsb_khz": scale * fitted_lsb(weight) / 1e3,
        "lsb_direct_khz": scale * weight["b0"] / 1e3,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure_waves(time, waves, first_only=False):
    """Segments of a run with its code inputs saved; the first one alone if asked."""
    for name in ("outp", "outn"):
        if name not in waves:
            raise MeasureError(f"missing signal {name}")
    schedule = segments(time, *decode_codes(waves))
    return measure_segments(time, waves["outp"] - waves["outn"], schedule[:1] if first_only else schedule)


def measure_file(path, base, edge_paths=()):
    """Figures of a tuning run, with the band-edge segments that open each edge run."""
    results = measure_waves(*read_waves(path))
    for edge in edge_paths:
        results += measure_waves(*read_waves(edge), first_only=True)
    return figures(results, base), results


def holds_target(values):
    """True when the base band reaches 4.0 GHz within its fine range."""
    return values["base_f_low_ghz"] <= F_TARGET / 1e9 <= values["base_f_high_ghz"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    parser.add_argument("--base", type=int, required=True, help="band of the fine weights")
    parser.add_argument("--edge", action="append", default=[], help="end-band run that opens at fmin or fmax")
    parser.add_argument("--segments", action="store_true", help="print every segment")
    args = parser.parse_args(argv)

    try:
        values, results = measure_file(args.waves, args.base, args.edge)
        if not holds_target(values):
            raise MeasureError(f"band {args.base} does not hold {F_TARGET / 1e9:.1f} GHz")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.segments:
        for r in results:
            print(f"# coarse {r['coarse']:2d} fine {r['fine']:4d} "
                  f"{r['begin'] * 1e9:7.2f} to {r['stop'] * 1e9:7.2f} ns  "
                  f"{r['f'] / 1e9:.6f} GHz ({r['f_simulated'] / 1e9:.6f} simulated)")
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

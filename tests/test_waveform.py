# ------------------------------------------------------------------------------
# test_waveform.py    Edge measurement on signals with known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from osarq.waveform import (WaveformError, crossings, frequency_slope, pair_edges, read_wrdata, settle_error,
                            swing_slope)


def sine(frequency, phase=0.0, stop=10e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, 0.6 + 0.5 * np.sin(2 * np.pi * frequency * time + phase)


def test_rising_and_falling_crossings_of_a_sine():
    time, value = sine(1e9)
    rise = crossings(time, value, 0.6, "rise")
    fall = crossings(time, value, 0.6, "fall")
    assert np.allclose(np.diff(rise), 1e-9, atol=1e-15)
    assert np.allclose(rise[:2], [1e-9, 2e-9], atol=1e-14)
    assert np.allclose(fall[:2], [0.5e-9, 1.5e-9], atol=1e-14)


def test_crossings_rejects_unknown_edge_and_unordered_time():
    time, value = sine(1e9)
    with pytest.raises(WaveformError):
        crossings(time, value, 0.6, "both")
    with pytest.raises(WaveformError):
        crossings(time[::-1], value, 0.6)


def test_pair_edges_signs_and_missing_edge():
    reference = np.arange(10) * 8e-9
    feedback = reference + 30e-12
    feedback = np.delete(feedback, 4)
    times, difference = pair_edges(reference, feedback, 8e-9)
    assert np.allclose(difference, 30e-12)
    assert times.size == 9 and 4 * 8e-9 not in times
    _, late = pair_edges(reference, reference - 50e-12, 8e-9)
    assert np.allclose(late, -50e-12)


def test_settle_error_takes_the_worst_of_either_sign():
    reference = np.arange(80) * 8e-9
    difference = np.full(80, 20e-12)
    difference[60] = 20e-12 + 7e-12
    difference[70] = 20e-12 - 11e-12
    worst, baseline = settle_error(reference, difference, 8 * 8e-9)
    assert worst * 1e12 == pytest.approx(11.0, abs=1e-6)
    assert baseline * 1e12 == pytest.approx(20.0, abs=1e-6)
    difference[60], difference[70] = 20e-12 - 11e-12, 20e-12 + 7e-12
    assert settle_error(reference, difference, 8 * 8e-9)[0] * 1e12 == pytest.approx(11.0, abs=1e-6)


def test_settle_error_ignores_cycles_before_the_last_32():
    reference = np.arange(80) * 8e-9
    difference = np.zeros(80)
    difference[10] = -100e-12
    assert settle_error(reference, difference, 8 * 8e-9)[0] == 0.0


def test_settle_error_needs_enough_cycles():
    reference = np.arange(30) * 8e-9
    with pytest.raises(WaveformError):
        settle_error(reference, np.zeros(30), 8 * 8e-9)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 not-a-number\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(short, ["a", "b", "c"])


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    data = read_wrdata(path, ["a", "b"])
    assert np.allclose(data["b"][1], [5, 6, 7])
    assert np.allclose(data["a"][0], [0, 1e-9, 2e-9])


def square(period, high, stop, step=1e-12, edge=10e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    value = np.where(phase < high, 1.0, 0.0)
    return time, np.convolve(value, np.ones(int(edge / step)) / int(edge / step), mode="same")


def test_duty_error_of_a_known_square():
    from osarq.waveform import duty_error_pct
    time, value = square(500e-12, 275e-12, 5e-9)
    assert duty_error_pct(time, value, 0.5) == pytest.approx(5.0, abs=0.3)
    time, value = square(500e-12, 225e-12, 5e-9)
    assert duty_error_pct(time, value, 0.5) == pytest.approx(5.0, abs=0.3)
    time, value = square(500e-12, 250e-12, 5e-9)
    assert duty_error_pct(time, value, 0.5) < 0.3


def test_duty_error_needs_edges():
    from osarq.waveform import duty_error_pct
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(WaveformError):
        duty_error_pct(time, np.zeros_like(time), 0.5)


def test_deterministic_jitter_peak_to_peak():
    from osarq.waveform import deterministic_jitter
    edges = np.arange(20) * 500e-12 + 1e-9
    assert deterministic_jitter(edges) * 1e12 == pytest.approx(0.0, abs=1e-6)
    edges[5] += 3e-12
    edges[12] -= 2e-12
    assert deterministic_jitter(edges) * 1e12 == pytest.approx(5.0, rel=0.05)
    with pytest.raises(WaveformError):
        deterministic_jitter(edges[:3])


def chirp(start_hz, slope_hz_per_s, stop=40e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (start_hz * time + 0.5 * slope_hz_per_s * time ** 2)
    return time, 0.3 * np.sin(phase)


@pytest.mark.parametrize("slope", [2.5e13, -2.5e13])
def test_frequency_slope_of_a_chirp(slope):
    # 0.25 MHz each 10 ns, rising and falling
    time, value = chirp(4.0e9, slope)
    frequencies, measured = frequency_slope(time, value, 8e-9, 40e-9, windows=4)
    assert measured == pytest.approx(slope, rel=0.05)
    assert frequencies[0] == pytest.approx(4.0e9 + slope * 12e-9, abs=20e3)


def test_frequency_slope_of_a_steady_tone_is_near_zero():
    time, value = sine(4.0e9, stop=40e-9)
    value = value - 0.6
    frequencies, measured = frequency_slope(time, value, 8e-9, 40e-9)
    assert abs(measured) < 1e12
    assert np.allclose(frequencies, 4.0e9, atol=20e3)


def test_frequency_slope_needs_cycles_in_every_window():
    time, value = chirp(4.0e9, 0.0, stop=20e-9)
    with pytest.raises(WaveformError):
        frequency_slope(time, value, 8e-9, 40e-9)
    with pytest.raises(WaveformError):
        frequency_slope(time, np.full_like(value, 0.3), 0.0, 20e-9)
    with pytest.raises(WaveformError):
        frequency_slope(time, value, 0.0, 20e-9, windows=1)


@pytest.mark.parametrize("rate", [-0.2e7, 0.1e7])
def test_swing_slope_of_a_changing_amplitude(rate):
    # peak 0.8 V at 10 ns, changing by rate V/s; windows centred at 12 and 28 ns
    time = np.arange(0.0, 40e-9, 1e-12)
    amplitude = 0.8 + rate * (time - 10e-9)
    value = amplitude * np.sin(2 * np.pi * 4.0e9 * time)
    measured = swing_slope(time, value, 10e-9, 30e-9, 4e-9)
    first, last = 0.8 + rate * 2e-9, 0.8 + rate * 18e-9
    assert measured == pytest.approx(100.0 * (last - first) / last / 16e-9, rel=0.05)
    assert np.sign(measured) == np.sign(rate)


def test_swing_slope_needs_samples_and_a_swing():
    time = np.arange(0.0, 40e-9, 1e-12)
    with pytest.raises(WaveformError):
        swing_slope(time, np.sin(2 * np.pi * 4e9 * time), 50e-9, 70e-9, 4e-9)
    with pytest.raises(WaveformError):
        swing_slope(time, np.zeros_like(time), 10e-9, 30e-9, 4e-9)
    with pytest.raises(WaveformError):
        swing_slope(time, np.sin(2 * np.pi * 4e9 * time), 10e-9, 15e-9, 4e-9)

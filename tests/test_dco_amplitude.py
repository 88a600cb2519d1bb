# ------------------------------------------------------------------------------
# test_dco_amplitude.py    DCO swing, knee and loop gain on known signals
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dco_amplitude  # noqa: E402
from dco_post import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Swing and start-up
# ------------------------------------------------------------------------------

def growing(final=0.7, rise=4e-9, kick=0.5e-9, stop=30e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.where(time < kick, 0.0, final * (1 - np.exp(-(time - kick) / rise)))
    return time, envelope * np.sin(2 * np.pi * 4e9 * time)


def test_crest_of_a_sparse_sine():
    # 12.5 and 25 points a cycle, with a second harmonic that lifts the
    # negative peaks (0.615 V) above the positive ones (0.585 V)
    for step in (10e-12, 20e-12):
        time = np.arange(0.0, 10e-9, step)
        phase = 2 * np.pi * 4.01e9 * time
        wave = 0.6 * np.sin(phase) - 0.015 * np.cos(2 * phase)
        assert dco_amplitude.crest(time, wave, 2e-9, 8e-9) == pytest.approx(0.6, rel=2e-3)


def test_crest_takes_the_largest_cycle_in_the_window():
    # the swing steps from 0.8 to 0.6 V at 6 ns
    time = np.arange(0.0, 10e-9, 10e-12)
    wave = np.where(time < 6e-9, 0.8, 0.6) * np.sin(2 * np.pi * 4e9 * time)
    assert dco_amplitude.crest(time, wave, 4e-9, 8e-9) == pytest.approx(0.8, rel=2e-3)
    assert dco_amplitude.crest(time, wave, 6.5e-9, 10e-9) == pytest.approx(0.6, rel=2e-3)


def test_startup_time_of_an_exponential_envelope():
    # 90 % of the final swing after 2.3 time constants, within a cycle
    for rise in (2e-9, 5e-9):
        time, wave = growing(rise=rise, step=20e-12)
        final = dco_amplitude.crest(time, wave, 27e-9, 30e-9)
        found = dco_amplitude.startup_time(time, wave, 0.5e-9, final)
        assert found == pytest.approx(rise * np.log(10), abs=0.3e-9)


def test_startup_of_a_dead_tank_fails():
    time, wave = growing()
    with pytest.raises(MeasureError):
        dco_amplitude.startup_time(time, wave, 0.5e-9, 2.0)
    with pytest.raises(MeasureError):
        dco_amplitude.startup_time(time, 0 * wave, 0.5e-9, 0.0)


def test_empty_window_fails():
    time, wave = growing()
    with pytest.raises(MeasureError):
        dco_amplitude.crest(time, wave, 40e-9, 50e-9)
    with pytest.raises(MeasureError):
        dco_amplitude.cycle_mean(time, wave, wave, 40e-9, 50e-9)
    with pytest.raises(MeasureError):
        dco_amplitude.crest(time, np.zeros_like(wave), 5e-9, 10e-9)


def test_cycle_mean_is_time_weighted_over_whole_cycles():
    # a supply current of 3 mA with a 2 mA pulse in each cycle's first quarter
    # averages 3.5 mA, which a window of 4.3 cycles would miss by 3 %
    for step in (5e-12, 20e-12):
        time = np.arange(0.0, 6e-9, step)
        phase = (4e9 * time) % 1.0
        reference = np.sin(2 * np.pi * 4e9 * time)
        current = np.where(phase < 0.25, 5e-3, 3e-3)
        found = dco_amplitude.cycle_mean(time, current, reference, 1.0e-9, 2.07e-9 + 1.0e-9)
        assert found == pytest.approx(3.5e-3, rel=1e-2)
        shifted = dco_amplitude.cycle_mean(time, np.where(phase < 0.25, 3e-3, 5e-3), reference, 1.0e-9, 4e-9)
        assert shifted == pytest.approx(4.5e-3, rel=1e-2)


# ------------------------------------------------------------------------------
# Knee and target
# ------------------------------------------------------------------------------

def test_knee_of_a_clipped_line():
    # swing rises 0.15 V/mA up to 0.8 V, then 0.03 V/mA
    current = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    swing = np.minimum(0.15 * current, 0.75 + 0.03 * (current - 5.0))
    found, reached = dco_amplitude.knee(current, swing)
    assert reached
    assert found == pytest.approx(0.75)
    # in either order
    assert dco_amplitude.knee(current[::-1], swing[::-1]) == (found, reached)


def test_knee_ignores_the_start_limit():
    # the lowest point sits below the current-limited line, as near start-up
    current = np.array([2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    swing = np.minimum(0.15 * current, 0.75 + 0.03 * (current - 5.0))
    swing[0] = 0.1
    found, reached = dco_amplitude.knee(current, swing)
    assert reached
    assert found == pytest.approx(0.75)


def test_knee_above_the_points():
    current = np.array([2.0, 4.0, 6.0])
    found, reached = dco_amplitude.knee(current, 0.15 * current)
    assert not reached
    assert found == pytest.approx(0.9)


def test_knee_needs_distinct_points():
    with pytest.raises(MeasureError):
        dco_amplitude.knee([2.0, 2.0, 3.0], [0.3, 0.3, 0.4])
    with pytest.raises(MeasureError):
        dco_amplitude.knee([2.0, 3.0], [0.3, 0.4])


def test_code_at_target_interpolates_in_either_order():
    codes = [1023, 869, 512, 154]
    swing = [0.90, 0.80, 0.60, 0.40]
    assert dco_amplitude.code_at(codes, swing, 0.70) == pytest.approx(690.5)
    assert dco_amplitude.code_at(codes[::-1], swing[::-1], 0.70) == pytest.approx(690.5)


def test_code_at_beyond_the_sweep_reads_past_its_end():
    # a sweep that ends at res 154 still 0.775 V against a 0.756 V target:
    # the code reads on the line through 224 and 154, at 124.4
    codes = [1023, 640, 400, 224, 154]
    swing = [1.175, 1.02, 0.92, 0.82, 0.775]
    for order in (slice(None), slice(None, None, -1)):
        below = dco_amplitude.code_at(np.array(codes)[order], np.array(swing)[order], 0.756)
        assert below == pytest.approx(154 - 70 * 0.019 / 0.045)
        assert below < 154
    # above the sweep, on the line through 640 and 1023
    above = dco_amplitude.code_at(codes, swing, 1.2)
    assert above == pytest.approx(1023 + 383 * 0.025 / 0.155)
    assert above > 1023


def test_code_at_beyond_a_flat_end_fails():
    with pytest.raises(MeasureError):
        dco_amplitude.code_at([154, 400, 869, 1023], [0.80, 0.80, 0.90, 0.95], 0.70)
    with pytest.raises(MeasureError):
        dco_amplitude.code_at([154, 400, 869, 1023], [0.30, 0.50, 0.60, 0.60], 0.70)


def test_code_at_a_stopped_end_reads_between_codes():
    assert dco_amplitude.code_at([128, 154, 400], [0.0, 0.5, 0.8], 0.6) == pytest.approx(154 + 246 / 3)
    assert dco_amplitude.code_at([128, 154, 400], [0.0, 0.5, 0.8], 0.25) == pytest.approx(141)


def test_code_at_garbled_input_fails():
    for codes, swing in (([154], [0.5]), ([154, 400], [0.5]), ([154, 400], [0.5, np.nan]),
                         ([154, 154], [0.5, 0.6])):
        with pytest.raises(MeasureError):
            dco_amplitude.code_at(codes, swing, 0.55)


def test_value_at_follows_the_end_segments():
    codes, values = [154, 400, 1023], [3.0, 5.0, 8.0]
    assert dco_amplitude.value_at(codes, values, 277) == pytest.approx(4.0)
    assert dco_amplitude.value_at(codes[::-1], values[::-1], 277) == pytest.approx(4.0)
    assert dco_amplitude.value_at(codes, values, 136) == pytest.approx(3.0 - 18 * 2 / 246)
    assert dco_amplitude.value_at(codes, values, 1100) == pytest.approx(8.0 + 77 * 3 / 623)
    with pytest.raises(MeasureError):
        dco_amplitude.value_at([154], [3.0], 200)


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def tank(f, r, g_core=0.0, l_tank=0.5e-9, c_tank=3.17e-12):
    w = 2 * np.pi * f
    y = 1 / r - g_core + 1j * (w * c_tank - 1 / (w * l_tank))
    z = 1 / y
    return z.real, z.imag


def test_resonance_and_loop_gain_of_a_known_tank():
    f = np.linspace(3e9, 5.5e9, 2501)
    f0 = 1 / (2 * np.pi * np.sqrt(0.5e-9 * 3.17e-12))
    f_tank, g_tank = dco_amplitude.resonance(f, *tank(f, 120.0))
    assert f_tank == pytest.approx(f0, rel=1e-5)
    assert g_tank == pytest.approx(1 / 120.0, rel=1e-4)
    _, g_net = dco_amplitude.resonance(f, *tank(f, 120.0, g_core=2.5 / 120.0))
    assert g_net == pytest.approx(-1.5 / 120.0, rel=1e-4)
    assert dco_amplitude.loop_gain(g_tank, g_net) == pytest.approx(2.5, rel=1e-3)


def test_no_resonance_fails():
    f = np.linspace(3e9, 3.5e9, 501)
    with pytest.raises(MeasureError):
        dco_amplitude.resonance(f, *tank(f, 120.0))
    with pytest.raises(MeasureError):
        dco_amplitude.loop_gain(0.0, -1e-3)


# ------------------------------------------------------------------------------
# Swing settling after a code step
# ------------------------------------------------------------------------------

def stepped(before=0.9, after=0.72, tau=6e-9, step_at=25e-9, stop=105e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.where(time < step_at, before, after + (before - after) * np.exp(-(time - step_at) / tau))
    return time, envelope * np.sin(2 * np.pi * 4e9 * time)


def test_settling_of_a_known_step():
    # 0.18 V falling with 6 ns to within 0.5 % of 0.72 V: 6 ns * ln(0.18 / 0.0036) = 23.5 ns
    time, wave = stepped()
    settle, final, slope = dco_amplitude.swing_settling(time, wave, 25e-9, 105e-9)
    assert settle == pytest.approx(23.5e-9, abs=0.3e-9)
    assert final == pytest.approx(0.72, rel=1e-3)
    assert abs(slope) < 0.001


def test_slower_settling_reads_longer_and_rising_steps_count():
    time, wave = stepped(tau=12e-9)
    slow, _, _ = dco_amplitude.swing_settling(time, wave, 25e-9, 105e-9)
    # the final read 80 ns on is still 0.3 mV high, so 12 ns * ln(0.18 / 0.0039)
    assert slow == pytest.approx(46.0e-9, abs=0.5e-9)
    time, wave = stepped(before=0.5, after=0.72)
    rising, _, _ = dco_amplitude.swing_settling(time, wave, 25e-9, 105e-9)
    assert rising == pytest.approx(6e-9 * np.log(0.22 / 0.0036), abs=0.3e-9)


def test_unsettled_end_shows_in_the_slope():
    # a 250 ns settling read over 80 ns: the slope, not the time, tells
    time, wave = stepped(tau=60e-9)
    _, final, slope = dco_amplitude.swing_settling(time, wave, 25e-9, 105e-9)
    assert slope < -0.05
    assert final > 0.75


def test_settling_without_cycles_fails():
    time = np.arange(0.0, 105e-9, 5e-12)
    with pytest.raises(MeasureError):
        dco_amplitude.swing_settling(time, np.zeros_like(time), 25e-9, 105e-9)
    with pytest.raises(MeasureError):
        dco_amplitude.swing_settling(time[:100], np.zeros(100), 25e-9, 105e-9)


def test_settling_at_twenty_picoseconds():
    # 12.5 points a cycle read the same settling as 50
    time, wave = stepped(step=20e-12)
    settle, final, slope = dco_amplitude.swing_settling(time, wave, 25e-9, 105e-9)
    assert settle == pytest.approx(23.5e-9, abs=0.5e-9)
    assert final == pytest.approx(0.72, rel=3e-3)
    assert abs(slope) < 0.001


def test_slope_sign_follows_the_swing():
    falling = dco_amplitude.swing_settling(*stepped(tau=60e-9, step=20e-12), 25e-9, 105e-9)[2]
    rising = dco_amplitude.swing_settling(*stepped(before=0.5, after=0.72, tau=60e-9, step=20e-12),
                                          25e-9, 105e-9)[2]
    assert falling < -0.05 and rising > 0.05


def test_cycle_rms_of_a_sparse_sine():
    # 0.6 V peak reads 0.424 V rms at 12.5 points a cycle, not 0.6 or 0.3
    time = np.arange(0.0, 10e-9, 20e-12)
    wave = 0.6 * np.sin(2 * np.pi * 4.01e9 * time + 0.3)
    times, rms = dco_amplitude.cycle_rms(time, wave, 1e-9, 9e-9)
    assert rms.size >= 30
    assert np.allclose(rms, 0.6 / np.sqrt(2), rtol=2e-3)
    assert np.all(np.diff(times) > 0)
    with pytest.raises(MeasureError):
        dco_amplitude.cycle_rms(time, np.zeros_like(time), 1e-9, 9e-9)


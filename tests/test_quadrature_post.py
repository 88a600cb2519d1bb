# ------------------------------------------------------------------------------
# test_quadrature_post.py    Tests of the quadrature measurement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import quadrature_post as post

PERIOD = 500e-12
STEP = 0.5e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def trapezoid(time, delay, edge, duty=0.5, low=0.7, high=1.2):
    """Clock with linear 0-100 % edges of the given length, rising at delay."""
    phase = np.mod(time - delay, PERIOD)
    high_time = duty * PERIOD
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high_time) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def waves_for(delays, edge=40e-12, duties=None, swing=0.5, ck_duty=0.5):
    time = np.arange(0.0, 6e-9, STEP)
    waves = {}
    for lane in range(post.LANES):
        for index, phase in enumerate(post.PHASES):
            duty = 0.5 if duties is None else duties.get((lane, phase), 0.5)
            waves[f"lane{lane}_{phase}"] = trapezoid(
                time, delays[lane][index], edge, duty, 1.2 - swing, 1.2)
    for index, name in enumerate(post.CONVERTERS):
        waves[name] = trapezoid(time, index * PERIOD / 4, 20e-12, ck_duty, 0.0, 1.2)
    return time, waves


def ideal_delays(shift=None):
    delays = [[100e-12 + k * PERIOD / 4 for k in range(4)] for _ in range(post.LANES)]
    if shift:
        for (lane, index), value in shift.items():
            delays[lane][index] += value
    return delays


def write(path, time, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        data = np.column_stack([time] + [waves[name] for name in names])
        np.savetxt(handle, data, fmt="%.6e")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_quadrature():
    time, waves = waves_for(ideal_delays())
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["spacing_error_ps"] < 0.05
    assert result["swing_min_v"] == pytest.approx(0.5, abs=1e-3)
    # 20-80 % of a 40 ps linear edge
    assert result["edge_max_ps"] == pytest.approx(24.0, abs=0.5)
    assert result["duty_error_pct"] < 0.05
    assert result["ck_duty_error_pct"] < 0.05


def test_pair_skew_reads_in_its_slots_with_its_sign():
    # Q of lane 2 late by 2 ps on both sides: Q crossings 2 ps late
    time, waves = waves_for(ideal_delays({(2, 1): 2e-12, (2, 3): 2e-12}))
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["spacing_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["spacing_lane"] == 2
    expected = {"i_rise_q_rise": 2.0, "q_rise_i_fall": -2.0,
                "i_fall_q_fall": 2.0, "q_fall_i_rise": -2.0}
    for slot, value in expected.items():
        assert result[f"spacing_{slot}_ps"] == pytest.approx(value, abs=0.05)


def test_one_side_moves_the_crossing_by_half_its_skew():
    # ph0 of lane 1 late by 3 ps: the I crossings sit 1.5 ps late on
    # symmetric linear edges, and the single-ended figure reads the 3 ps
    time, waves = waves_for(ideal_delays({(1, 0): 3e-12}))
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["spacing_error_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["spacing_lane"] == 1
    assert result["spacing_i_rise_q_rise_ps"] == pytest.approx(-1.5, abs=0.05)
    assert result["spacing_q_fall_i_rise_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["se_spacing_error_ps"] == pytest.approx(3.0, abs=0.05)


def test_pair_spacing_of_steady_offset_sines():
    # I leads Q by 90 degrees less 4 ps; I falls 4 ps early relative to Q
    time = np.arange(0.0, 6e-9, STEP)
    skew = 4e-12
    in_phase = np.sin(2 * np.pi * time / PERIOD)
    quadrature = np.sin(2 * np.pi * (time - PERIOD / 4 + skew) / PERIOD)
    errors, drift = post.pair_spacing_errors(time, in_phase, quadrature, PERIOD)
    assert errors == pytest.approx([-4e-12, 4e-12, -4e-12, 4e-12], abs=0.05e-12)
    assert np.max(np.abs(drift)) < 0.05e-12


def test_drift_shows_an_unsettled_window():
    time = np.arange(0.0, 6e-9, STEP)
    skew = 2e-12 * time / time[-1]
    in_phase = np.sin(2 * np.pi * time / PERIOD)
    quadrature = np.sin(2 * np.pi * (time - PERIOD / 4 - skew) / PERIOD)
    errors, drift = post.pair_spacing_errors(time, in_phase, quadrature, PERIOD)
    # the I-to-Q spacing grows by about 1 ps from the first half to the second
    assert drift[0] == pytest.approx(1e-12, abs=0.15e-12)


def test_single_ended_late_phase_gives_its_shift():
    # 90 degrees late by 2 ps on one side only
    time, waves = waves_for(ideal_delays({(1, 1): 2e-12}))
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["se_spacing_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["spacing_error_ps"] == pytest.approx(1.0, abs=0.05)


def test_worst_lane_in_either_order():
    small, large = 1e-12, 3e-12
    for first, second, lane in ((small, large, 3), (large, small, 0)):
        shift = {(0, 1): first, (0, 3): first, (3, 1): second, (3, 3): second}
        time, waves = waves_for(ideal_delays(shift))
        result = post.measure(time, waves, PERIOD, 2e-9)
        assert result["spacing_error_ps"] == pytest.approx(3.0, abs=0.05)
        assert result["spacing_lane"] == lane


def test_swapped_pair_sides_fail_the_limit():
    # ph0 and ph180 exchanged at lane 3: its I crossings move by half a
    # period, so every slot of that lane is 250 ps off
    time, waves = waves_for(ideal_delays())
    waves["lane3_0"], waves["lane3_180"] = waves["lane3_180"], waves["lane3_0"]
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["spacing_error_ps"] == pytest.approx(250.0, abs=1.0)
    assert result["spacing_lane"] == 3


def test_swapped_quadrature_fails_the_limit():
    # Q leading I by 90 degrees instead of lagging
    delays = ideal_delays()
    for lane in range(post.LANES):
        delays[lane][1], delays[lane][3] = delays[lane][3], delays[lane][1]
    time, waves = waves_for(delays)
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["spacing_error_ps"] == pytest.approx(250.0, abs=1.0)
    assert result["se_spacing_error_ps"] == pytest.approx(250.0, abs=1.0)


def test_smallest_swing_and_slowest_edge():
    time, waves = waves_for(ideal_delays())
    slow = trapezoid(time, 100e-12, 80e-12, 0.5, 0.85, 1.2)
    for first, second in ((slow, waves["lane2_90"]), (waves["lane2_90"], slow)):
        trial = dict(waves)
        trial["lane1_90"], trial["lane2_90"] = first, second
        result = post.measure(time, trial, PERIOD, 2e-9)
        assert result["swing_min_v"] == pytest.approx(0.35, abs=1e-3)
        assert result["edge_max_ps"] == pytest.approx(48.0, abs=0.5)


def test_duty_error_both_signs():
    for duty, expected in ((0.53, 3.0), (0.46, 4.0)):
        time, waves = waves_for(ideal_delays(), duties={(2, "180"): duty})
        result = post.measure(time, waves, PERIOD, 2e-9)
        assert result["duty_error_pct"] == pytest.approx(expected, abs=0.1)


def test_converter_duty():
    time, waves = waves_for(ideal_delays(), ck_duty=0.45)
    result = post.measure(time, waves, PERIOD, 2e-9)
    assert result["ck_duty_error_pct"] == pytest.approx(5.0, abs=0.1)


# ------------------------------------------------------------------------------
# Bad input must fail
# ------------------------------------------------------------------------------

def test_wrong_period_fails():
    time, waves = waves_for(ideal_delays())
    with pytest.raises(post.MeasureError):
        post.measure(time, waves, 2 * PERIOD, 2e-9)


def test_converter_at_wrong_rate_fails():
    time, waves = waves_for(ideal_delays())
    waves["ck180"] = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * time / (0.8 * PERIOD)))
    with pytest.raises(post.MeasureError):
        post.measure(time, waves, PERIOD, 2e-9)


def test_flat_phase_fails():
    time, waves = waves_for(ideal_delays())
    waves["lane3_270"] = np.full_like(time, 0.95)
    with pytest.raises(post.MeasureError):
        post.measure(time, waves, PERIOD, 2e-9)


def test_missing_signal_fails():
    for name in ("ck90", "lane2_180"):
        time, waves = waves_for(ideal_delays())
        del waves[name]
        with pytest.raises(post.MeasureError):
            post.measure(time, waves, PERIOD, 2e-9)


def test_too_few_pair_cycles_fail():
    time = np.arange(0.0, 0.8e-9, STEP)
    in_phase = np.sin(2 * np.pi * time / PERIOD)
    quadrature = np.sin(2 * np.pi * (time - PERIOD / 4) / PERIOD)
    with pytest.raises(post.MeasureError):
        post.pair_spacing_errors(time, in_phase, quadrature, PERIOD)


def test_command_line(tmp_path, capsys):
    time, waves = waves_for(ideal_delays({(0, 1): -1.5e-12, (0, 3): -1.5e-12}))
    path = tmp_path / "quadrature.dat"
    write(path, time, waves)
    assert post.main([str(path), "--start-ns", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_error_ps"]) == pytest.approx(1.5, abs=0.05)
    assert float(printed["spacing_i_rise_q_rise_ps"]) == pytest.approx(-1.5, abs=0.05)
    assert set(printed) == {"spacing_error_ps", "spacing_lane",
                            "spacing_i_rise_q_rise_ps", "spacing_q_rise_i_fall_ps",
                            "spacing_i_fall_q_fall_ps", "spacing_q_fall_i_rise_ps",
                            "spacing_drift_ps", "se_spacing_error_ps",
                            "swing_min_v", "edge_max_ps",
                            "duty_error_pct", "ck_duty_error_pct"}


def test_missing_file_fails(tmp_path):
    assert post.main([str(tmp_path / "none.dat")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "quadrature.dat"
    path.write_text("time v(lane0_0)\n1.0 2.0 3.0\nnot numbers\n")
    assert post.main([str(path)]) != 0


def test_truncated_file_fails(tmp_path):
    time, waves = waves_for(ideal_delays())
    path = tmp_path / "quadrature.dat"
    write(path, time, waves)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert post.main([str(path), "--start-ns", "2"]) != 0


def test_nan_in_file_fails(tmp_path):
    time, waves = waves_for(ideal_delays())
    waves["lane1_0"][100] = np.nan
    path = tmp_path / "quadrature.dat"
    write(path, time, waves)
    assert post.main([str(path), "--start-ns", "2"]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) != 0

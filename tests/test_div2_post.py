# ------------------------------------------------------------------------------
# test_div2_post.py    Tests of the stopped-clock divider measurement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import div2_post as post
from quadrature_post import MeasureError

STEP = 2e-12
WINDOW = 10e-9


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def ring(frequency, swing_i, swing_q=None, tau=None, length=30e-9, ck0_swing=0.5):
    """Differential I and Q of a ring at the given frequency, Q a quarter late.

    With tau the envelope goes as exp(t / tau), so a negative tau decays.
    """
    time = np.arange(0.0, length, STEP)
    envelope = np.ones_like(time) if tau is None else np.exp((time - length) / tau)
    swing_q = swing_i if swing_q is None else swing_q
    phase = 2 * np.pi * frequency * time
    wave_i = swing_i * envelope * np.sin(phase)
    wave_q = swing_q * envelope * np.sin(phase - np.pi / 2)
    return time, {
        "ip": 0.9 + 0.5 * wave_i, "in": 0.9 - 0.5 * wave_i,
        "qp": 0.9 + 0.5 * wave_q, "qn": 0.9 - 0.5 * wave_q,
        "ck0": 0.6 + 0.5 * ck0_swing * np.sign(np.sin(phase)),
    }


def write(path, time, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[name] for name in names]), fmt="%.6e")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_steady_ring_gives_frequency_and_swing():
    time, waves = ring(4.1e9, 0.18)
    result = post.measure(time, waves, WINDOW)
    assert result["self_oscillates"] == 1
    assert result["self_freq_ghz"] == pytest.approx(4.1, abs=0.01)
    assert result["self_swing_i_v"] == pytest.approx(0.18, abs=1e-3)
    assert result["self_swing_q_v"] == pytest.approx(0.18, abs=1e-3)
    assert result["self_growth_i"] == pytest.approx(1.0, abs=0.01)
    assert result["self_ck0_swing_v"] == pytest.approx(0.5, abs=1e-3)


def test_swings_of_i_and_q_kept_apart():
    for first, second in ((0.12, 0.3), (0.3, 0.12)):
        time, waves = ring(5.3e9, first, second)
        result = post.measure(time, waves, WINDOW)
        assert result["self_swing_i_v"] == pytest.approx(first, abs=1e-3)
        assert result["self_swing_q_v"] == pytest.approx(second, abs=1e-3)


def test_decaying_ring_is_not_oscillating():
    # 0.3 V at the end of the run, but falling by e every 10 ns
    time, waves = ring(5.0e9, 0.3, tau=-10e-9)
    result = post.measure(time, waves, WINDOW)
    assert result["self_oscillates"] == 0
    assert result["self_growth_i"] == pytest.approx(np.exp(-0.5), abs=0.02)
    assert result["self_swing_i_v"] > post.MIN_SWING_V


def test_growing_ring_oscillates():
    time, waves = ring(5.0e9, 0.2, tau=20e-9)
    result = post.measure(time, waves, WINDOW)
    assert result["self_oscillates"] == 1
    assert result["self_growth_i"] == pytest.approx(np.exp(0.25), abs=0.02)


def test_small_ring_is_not_oscillating():
    time, waves = ring(5.0e9, 0.021)
    result = post.measure(time, waves, WINDOW)
    assert result["self_oscillates"] == 0
    assert result["self_swing_i_v"] == pytest.approx(0.021, abs=1e-3)


def test_one_dead_phase_is_not_oscillating():
    for first, second in ((0.2, 0.01), (0.01, 0.2)):
        time, waves = ring(5.0e9, first, second)
        assert post.measure(time, waves, WINDOW)["self_oscillates"] == 0


def test_flat_divider_is_not_oscillating():
    time, waves = ring(5.0e9, 0.0)
    result = post.measure(time, waves, WINDOW)
    assert result["self_oscillates"] == 0
    assert result["self_freq_ghz"] == 0.0


def test_irregular_period_is_not_oscillating():
    time, waves = ring(5.0e9, 0.2)
    # frequency swept from 2 to 6 GHz over the run
    phase = 2 * np.pi * (2e9 * time + 0.5 * (4e9 / time[-1]) * time ** 2)
    wave = 0.2 * np.sin(phase)
    waves["ip"], waves["in"] = 0.9 + 0.5 * wave, 0.9 - 0.5 * wave
    assert post.measure(time, waves, WINDOW)["self_oscillates"] == 0


def test_slow_wobble_is_not_oscillating():
    # fewer than ten cycles in the window
    time, waves = ring(0.5e9, 0.2)
    assert post.measure(time, waves, WINDOW)["self_oscillates"] == 0


# ------------------------------------------------------------------------------
# Bad input must fail
# ------------------------------------------------------------------------------

def test_short_run_fails():
    time, waves = ring(5.0e9, 0.2, length=8e-9)
    with pytest.raises(MeasureError):
        post.measure(time, waves, WINDOW)


def test_missing_signal_fails():
    time, waves = ring(5.0e9, 0.2)
    del waves["qn"]
    with pytest.raises(MeasureError):
        post.measure(time, waves, WINDOW)


def test_command_line(tmp_path, capsys):
    time, waves = ring(5.3e9, 0.25)
    path = tmp_path / "div2_stopped.dat"
    write(path, time, waves)
    assert post.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["self_oscillates"]) == 1
    assert float(printed["self_freq_ghz"]) == pytest.approx(5.3, abs=0.01)
    assert float(printed["self_swing_i_v"]) == pytest.approx(0.25, abs=1e-3)


def test_missing_file_fails(tmp_path):
    assert post.main([str(tmp_path / "none.dat")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "div2_stopped.dat"
    path.write_text("time v(ip) v(in)\n1.0 2.0\nnot numbers\n")
    assert post.main([str(path)]) != 0


def test_nan_in_file_fails(tmp_path):
    time, waves = ring(5.0e9, 0.2)
    waves["ip"][500] = np.nan
    path = tmp_path / "div2_stopped.dat"
    write(path, time, waves)
    assert post.main([str(path)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) != 0

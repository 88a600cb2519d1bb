# ------------------------------------------------------------------------------
# test_deadcheck.py    Tests of the dead-tank check measurements
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import deadcheck_bench as bench
from deadcheck_bench import MeasureError

STEP = 2e-12
F0 = 4e9
ON = 50e-9
OFF = 82e-9
END = 140e-9


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def tank(delta_f=0.0, on=ON, off=OFF, end=END, f0=F0):
    """Differential tank wave whose frequency moves by delta_f between on and off."""
    time = np.arange(0.0, end, STEP)
    inside = np.clip(time - on, 0.0, off - on)
    phase = f0 * time + delta_f * inside
    return time, 0.7 * np.sin(2 * np.pi * phase)


def clock(time, first=2e-9, period=8e-9, vdd=1.2):
    return np.where(((time - first) % period) < period / 2, vdd, 0.0) * (time >= first)


# ------------------------------------------------------------------------------
# Phase hit
# ------------------------------------------------------------------------------

def test_slow_check_gives_later_edges():
    time, reference = tank()
    _, checked = tank(delta_f=-1e6)
    hit = bench.phase_hit(time, checked, reference, ON, OFF, END - 1e-9)
    # 1 MHz for 32 ns is 0.032 cycles of 250 ps
    assert hit["phase_shift_ps"] == pytest.approx(8.0, abs=0.1)
    assert hit["phase_hit_ps"] == pytest.approx(8.0, abs=0.1)
    assert hit["freq_step_khz"] == pytest.approx(-1000, rel=0.05)
    assert abs(hit["slope_before_ps_per_ns"]) < 1e-3


def test_fast_check_gives_earlier_edges():
    time, reference = tank()
    _, checked = tank(delta_f=2e6)
    hit = bench.phase_hit(time, checked, reference, ON, OFF, END - 1e-9)
    assert hit["phase_shift_ps"] == pytest.approx(-16.0, abs=0.2)
    assert hit["phase_hit_ps"] == pytest.approx(16.0, abs=0.2)
    assert hit["freq_step_khz"] == pytest.approx(2000, rel=0.05)


def test_no_check_gives_no_hit():
    time, reference = tank()
    hit = bench.phase_hit(time, reference, reference, ON, OFF, END - 1e-9)
    assert hit["phase_hit_ps"] < 1e-3
    assert hit["f_ghz"] == pytest.approx(4.0, rel=1e-4)


def test_stopped_copy_fails():
    time, reference = tank()
    checked = reference.copy()
    checked[time > 60e-9] = 0.0
    with pytest.raises(MeasureError):
        bench.phase_hit(time, checked, reference, ON, OFF, END - 1e-9)


def test_copies_apart_fail():
    time, reference = tank()
    _, checked = tank(delta_f=-40e6)
    with pytest.raises(MeasureError):
        bench.phase_hit(time, checked, reference, ON, OFF, END - 1e-9)


# ------------------------------------------------------------------------------
# Reads and settling
# ------------------------------------------------------------------------------

def test_reference_settle_counts_to_the_edge():
    time = np.arange(0.0, 120e-9, 10e-12)
    ck = clock(time)
    # settles from 100 mV away with 5 ns, inside 1 mV after 23 ns
    vref = 0.45 + 0.1 * np.exp(-np.clip(time - 40e-9, 0.0, None) / 5e-9) * (time >= 40e-9)
    vref = np.where(time < 40e-9, 0.55, vref)
    settle = bench.reference_settle(time, ck, vref, 0.6, 40e-9, 110e-9, band=1e-3)
    # the first edge after 63 ns is the one at 66 ns
    assert settle == pytest.approx(26e-9, abs=0.1e-9)
    # inside the default 5 mV after 55 ns, so the edge at 58 ns
    assert bench.reference_settle(time, ck, vref, 0.6, 40e-9, 110e-9) == pytest.approx(18e-9, abs=0.1e-9)


def test_launching_edge_is_not_a_read():
    time = np.arange(0.0, 120e-9, 10e-12)
    ck = clock(time)
    # settled at once, so the first read is the edge after the launching one
    vref = np.where(time < 42e-9, 0.55, 0.45)
    assert bench.reference_settle(time, ck, vref, 0.6, 41.99e-9, 110e-9) == pytest.approx(8e-9, abs=0.1e-9)


def test_reference_that_never_settles_fails():
    time = np.arange(0.0, 120e-9, 10e-12)
    vref = 0.45 + 0.01 * np.sin(2 * np.pi * time / 23e-9)
    with pytest.raises(MeasureError):
        bench.reference_settle(time, clock(time), vref, 0.6, 40e-9, 110e-9)


def test_first_zero_takes_the_last_run_of_zeros():
    reads = [(90e-9, 1), (98e-9, 0), (106e-9, 1), (114e-9, 0), (122e-9, 0)]
    assert bench.first_zero(reads, 90e-9) == pytest.approx(24e-9)


def test_first_zero_fails_on_a_last_one():
    with pytest.raises(MeasureError):
        bench.first_zero([(98e-9, 0), (106e-9, 1)], 90e-9)
    with pytest.raises(MeasureError):
        bench.first_zero([], 90e-9)


def test_reads_sample_before_each_edge():
    time = np.arange(0.0, 40e-9, 10e-12)
    ck = clock(time)
    comp = np.where(time > 20e-9, 1.2, 0.0)
    found = bench.reads(time, ck, comp, 0.6, 0.0, 40e-9)
    assert [bit for _, bit in found] == [0, 0, 0, 1, 1]


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

TABLE = {"corners": {"tt": {"coarse_4g": 34, "fine_4g": 448, "band_step_mhz": 8.9,
                            "amplitude_shift_mhz": 24.5, "target_v": 0.72,
                            "res_target_bias": {"7": 296.48},
                            "swing_res_v": {"224": 0.6, "300": 0.7, "400": 0.8}}}}


def test_codes_of_a_corner():
    found = bench.corner_codes(TABLE, "tt")
    assert found["band"] == 31
    assert found["res"] == 296
    # 0.95 x 0.72 = 0.684 V lies 84 % of the way from 224 to 300
    assert found["res_low"] == 288


def test_unknown_corner_or_garbled_table_fails():
    with pytest.raises(MeasureError):
        bench.corner_codes(TABLE, "nokit")
    broken = {"corners": {"tt": dict(TABLE["corners"]["tt"], res_target_bias={})}}
    with pytest.raises(MeasureError):
        bench.corner_codes(broken, "tt")


def test_swing_outside_the_sweep_or_falling_fails():
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.6), (300, 0.7)], 0.9)
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.7), (300, 0.6)], 0.65)


# ------------------------------------------------------------------------------
# Finished runs
# ------------------------------------------------------------------------------

def test_missing_or_garbled_run_fails(tmp_path):
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 1
    (tmp_path / "deadcheck.dat").write_text("time diff_a\n0 1\n1 2\n")
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 1
    assert bench.main(["--measure"]) == 1

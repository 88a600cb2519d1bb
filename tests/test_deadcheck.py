# ------------------------------------------------------------------------------
# test_deadcheck.py    Tests of the dead-tank check measurements
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import deadcheck_bench as bench
from deadcheck_bench import MeasureError
from osarq.waveform import crossings

ROOT = Path(__file__).resolve().parent.parent

STEP = 2e-12
F0 = 4e9
ON = 50e-9
OFF = 82e-9
END = 140e-9


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def tank(delta_f=0.0, on=ON, off=OFF, end=END, f0=F0, step=STEP):
    """Differential tank wave whose frequency moves by delta_f between on and off."""
    time = np.arange(0.0, end, step)
    inside = np.clip(time - on, 0.0, off - on)
    phase = f0 * time + delta_f * inside
    return time, 0.7 * np.sin(2 * np.pi * phase)


def edges(delta_f=0.0, **kwargs):
    time, wave = tank(delta_f, **kwargs)
    return crossings(time, wave, 0.0, "rise")


def clock(time, first=2e-9, period=8e-9, vdd=1.2):
    return np.where(((time - first) % period) < period / 2, vdd, 0.0) * (time >= first)


# ------------------------------------------------------------------------------
# Phase hit
# ------------------------------------------------------------------------------

def test_slow_check_gives_later_edges():
    hit = bench.phase_hit(edges(-1e6), edges(), ON, OFF, END - 1e-9)
    # 1 MHz for 32 ns is 0.032 cycles of 250 ps
    assert hit["phase_shift_ps"] == pytest.approx(8.0, abs=0.1)
    assert hit["phase_hit_ps"] == pytest.approx(8.0, abs=0.1)
    assert hit["freq_step_khz"] == pytest.approx(-1000, rel=0.05)
    assert abs(hit["slope_before_ps_per_ns"]) < 1e-3
    assert abs(hit["slope_after_ps_per_ns"]) < 1e-3


def test_fast_check_gives_earlier_edges():
    hit = bench.phase_hit(edges(2e6), edges(), ON, OFF, END - 1e-9)
    assert hit["phase_shift_ps"] == pytest.approx(-16.0, abs=0.2)
    assert hit["phase_hit_ps"] == pytest.approx(16.0, abs=0.2)
    assert hit["freq_step_khz"] == pytest.approx(2000, rel=0.05)


def test_no_check_gives_no_hit():
    reference = edges()
    hit = bench.phase_hit(reference, reference, ON, OFF, END - 1e-9)
    assert hit["phase_hit_ps"] < 1e-3
    assert hit["f_ghz"] == pytest.approx(4.0, rel=1e-4)


def test_runs_on_different_time_points_pair_alike():
    # the reference sampled at 3 ps, the checked copy at 2 ps
    hit = bench.phase_hit(edges(-1e6), edges(step=3e-12), ON, OFF, END - 1e-9)
    assert hit["phase_shift_ps"] == pytest.approx(8.0, abs=0.1)


def test_unsettled_shift_shows_in_the_slope_after():
    # the checked copy is still 1 MHz slow when the hit window opens
    hit = bench.phase_hit(edges(-1e6, off=END), edges(), ON, OFF, END - 1e-9)
    # 1 MHz slow at 250 ps a cycle is 0.25 ps/ns later
    assert hit["slope_after_ps_per_ns"] == pytest.approx(0.25, rel=0.02)
    assert hit["slope_before_ps_per_ns"] == pytest.approx(0.0, abs=1e-3)


def test_hit_window_inside_the_check_fails():
    with pytest.raises(MeasureError):
        bench.phase_hit(edges(-1e6), edges(), ON, OFF, OFF + 2e-9)


def test_stopped_copy_fails():
    time, reference = tank()
    checked = reference.copy()
    checked[time > 60e-9] = 0.0
    with pytest.raises(MeasureError):
        bench.phase_hit(crossings(time, checked, 0.0, "rise"), edges(), ON, OFF, END - 1e-9)


def test_copies_apart_fail():
    with pytest.raises(MeasureError):
        bench.phase_hit(edges(-40e6), edges(), ON, OFF, END - 1e-9)


# ------------------------------------------------------------------------------
# Detector level
# ------------------------------------------------------------------------------

def test_cycle_drift_leaves_out_the_clock_ripple():
    time = np.arange(0.0, 40e-9, 10e-12)
    ripple = 5e-3 * ((time - 2e-9) % 8e-9 < 1e-9)
    rising = 0.5 + 2e6 * time + ripple
    falling = 0.5 - 2e6 * time + ripple
    # 2 mV/ns either way, whatever the ripple does within a cycle
    assert bench.cycle_drift(time, rising, 34e-9) == pytest.approx(2e6, rel=5e-3)
    assert bench.cycle_drift(time, falling, 34e-9) == pytest.approx(-2e6, rel=5e-3)
    with pytest.raises(MeasureError):
        bench.cycle_drift(time, rising, 10e-9)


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


def test_read_at_takes_the_named_edge():
    reads = [(82.08e-9, 1), (90.08e-9, 0), (98.08e-9, 1)]
    assert bench.read_at(reads, 90e-9) == 0
    assert bench.read_at(reads, 98e-9) == 1
    with pytest.raises(MeasureError):
        bench.read_at(reads, 106e-9)


# ------------------------------------------------------------------------------
# Timing of the check, as the logic drives it
# ------------------------------------------------------------------------------

def test_low_wait_from_the_register_block():
    assert bench.low_wait((ROOT / "rtl" / "regs.sv").read_text()) == 11
    assert bench.low_wait("  localparam logic [7:0]  LOW_WAIT_RESET       = 8'd6;\n") == 6
    with pytest.raises(MeasureError):
        bench.low_wait("  localparam logic [7:0]  AMP_WAIT_RESET       = 8'd9;\n")


def test_check_lasts_low_wait_and_one_cycles():
    times = bench.timing(11)
    # pd_low is high for 12 cycles, and the logic reads comp before the 9th edge after it rose
    assert times["check_off"] - times["check_on"] == pytest.approx(96e-9)
    assert times["check_read"] - (times["check_on"] - bench.READ_GUARD) == pytest.approx(72e-9)
    assert times["end_ab"] - times["check_off"] == pytest.approx(bench.SETTLE_AFTER + bench.HIT_WINDOW)
    # copy c stops 40 ns after low rises, and its read is the check's own, 32 ns after the stop
    assert times["stop_at"] - times["low_on"] == pytest.approx(40e-9)
    assert times["stopped_read"] - times["stop_at"] == pytest.approx(32e-9 - bench.READ_GUARD)
    assert times["end_c"] - times["stopped_read"] == pytest.approx(8e-9)
    assert bench.timing(13)["check_off"] - bench.timing(11)["check_off"] == pytest.approx(16e-9)
    with pytest.raises(MeasureError):
        bench.timing(7)


class Environment:
    vdd = 1.2

    def preamble(self, title):
        return f"{title}\n.include header\n.include netlist\n"


FOUND = {"band": 31, "fine": 448, "bias": 7, "res": 296, "res_low": 270, "target": 0.72}


def line_levels(text, name, vdd=1.2):
    """(time, level) corners of a logic line, from the inverted PWL source that drives it."""
    source = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    values = [float(v) for v in source.split("pwl(")[1].rstrip(")").split()]
    return [(t, 1 - round(v / vdd)) for t, v in zip(values[::2], values[1::2])]


def test_decks_drive_the_lines_as_the_logic_does():
    times = bench.timing(11)
    decks = {copy: bench.deck(Environment(), FOUND, copy, times) for copy in bench.COPIES}
    low_a = line_levels(decks["a"], "low_a")
    high = [t for t, level in low_a if level == 1]
    assert min(high) == pytest.approx(times["check_on"] + bench.EDGE, abs=1e-13)
    assert max(high) == pytest.approx(times["check_off"], abs=1e-13)
    # copy b never checks, on the same corners, so both runs take the same time points
    low_b = line_levels(decks["b"], "low_b")
    assert [t for t, _ in low_b] == [t for t, _ in low_a]
    assert all(level == 0 for _, level in low_b)
    # pd_rst stays at its reset value in every copy
    for copy in bench.COPIES:
        assert all(level == 0 for _, level in line_levels(decks[copy], f"rst_{copy}"))
    low_c = line_levels(decks["c"], "low_c")
    assert [t for t, level in low_c if level == 1][0] == pytest.approx(times["low_on"] + bench.EDGE, abs=1e-13)
    assert f"tran 5p {times['end_ab']:.5e} 0 5p" in decks["a"]
    assert f"tran 5p {times['end_ab']:.5e} 0 5p" in decks["b"]
    assert f"tran 10p {times['end_c']:.5e} 0 10p" in decks["c"]


def test_decks_differ_only_in_the_check():
    times = bench.timing(11)
    a, b = (re.sub(rf"(_{copy}(?![a-z0-9])|\b([vr]c){copy}_|copy {copy}\b)", r"\2#",
                   bench.deck(Environment(), FOUND, copy, times)).splitlines() for copy in "ab")
    different = [x.split()[0] for x, y in zip(a, b) if x != y]
    assert len(a) == len(b)
    assert different == ["vlow#"]


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

TABLE = {"corners": {"tt": {"coarse_4g": 34, "fine_4g": 447.7, "band_step_mhz": 8.9,
                            "amplitude_shift_mhz": 24.5, "target_v": 0.72, "sweep_bias": 3,
                            "swing_sweep_v": {"128": 0.0, "224": 0.6, "300": 0.7, "400": 0.8, "840": 0.9}}}}


def test_codes_of_a_corner():
    found = bench.corner_codes(TABLE, "tt")
    assert found["band"] == 31
    assert found["fine"] == 448
    assert found["bias"] == 3
    # 0.72 V lies a fifth of the way from 300 to 400
    assert found["res"] == 320
    # 0.95 x 0.72 = 0.684 V lies 84 % of the way from 224 to 300
    assert found["res_low"] == 288


def test_unknown_corner_or_garbled_table_fails():
    with pytest.raises(MeasureError):
        bench.corner_codes(TABLE, "nokit")
    for broken in ({"swing_sweep_v": {}}, {"sweep_bias": 9}, {"sweep_bias": None}, {"swing_sweep_v": [0.6, 0.7]}):
        with pytest.raises(MeasureError):
            bench.corner_codes({"corners": {"tt": dict(TABLE["corners"]["tt"], **broken)}}, "tt")


def test_swing_outside_the_sweep_or_falling_fails():
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.6), (300, 0.7)], 0.9)
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.7), (300, 0.6)], 0.65)


# ------------------------------------------------------------------------------
# Finished runs
# ------------------------------------------------------------------------------

def write_run(folder, copy, columns):
    header = "time " + " ".join(bench.vectors(copy))
    np.savetxt(folder / f"deadcheck_{copy}.dat", np.column_stack(columns), header=header, comments="")


def synthetic_run(folder, vdd=1.2):
    """Three runs with known answers: a 1 MHz slow check, and a tank that stops 40 ns after low."""
    times = bench.timing(bench.low_wait((ROOT / "rtl" / "regs.sv").read_text()))
    on, off = times["check_on"], times["check_off"]
    time, reference = tank(end=times["end_ab"], on=on, off=off, step=5e-12)
    _, checked = tank(-1e6, end=times["end_ab"], on=on, off=off, step=5e-12)
    ck = clock(time, vdd=vdd)
    low = np.where((time > on) & (time < off), vdd, 0.0)
    ones = np.ones(time.size)
    write_run(folder, "a", [time, checked, ck, low, ones * 0.53, ones * 0.41, ones * vdd])
    write_run(folder, "b", [time, reference, ck, 0 * ones, ones * 0.53, ones * 0.54, ones * vdd])

    time = np.arange(0.0, times["end_c"], 5e-12)
    stop, low_on = times["stop_at"], times["low_on"]
    running = time < stop
    diff = np.where(running, 0.66 * np.sin(2 * np.pi * F0 * time), 0.0)
    vref = np.where(time < low_on, 0.54, 0.41 + 0.13 * np.exp(-(time - low_on) / 3e-9))
    vpk = np.where(running, 0.52, 0.52 * np.exp(-(time - stop) / 33e-9))
    # comp follows vpk - vref at each edge, one edge late
    comp = np.zeros(time.size)
    for edge in crossings(time, clock(time, vdd=vdd), vdd / 2, "rise"):
        decided = np.interp(edge, time, vpk - vref) > 0
        comp[time > edge + 1e-9] = vdd * decided
    write_run(folder, "c", [time, diff, clock(time, vdd=vdd), np.where(time > low_on, vdd, 0.0), vpk, vref, comp])


def test_finished_run_gives_the_known_figures(tmp_path):
    synthetic_run(tmp_path)
    out = bench.measure_only(tmp_path, 1.2)
    # 1 MHz for 96 ns is 0.096 cycles of 250 ps
    assert out["phase_shift_ps"] == pytest.approx(24.0, abs=0.2)
    assert out["freq_step_khz"] == pytest.approx(-1000, rel=0.05)
    assert out["detector_at_check_mv"] == pytest.approx(-10.0, abs=0.01)
    assert out["check_read"] == 1
    assert out["running_read"] == 1
    assert out["running_margin_mv"] == pytest.approx(110.0, abs=0.1)
    assert out["stopped_read"] == 0
    # vpk falls below 0.41 V about 7.9 ns after the stop: decided at the next edge, read one later
    assert out["stop_to_zero_ns"] == pytest.approx(16.0 - 0.05, abs=0.1)
    assert out["stopped_margin_mv"] < 0


def test_running_read_above_the_target_less_5_pct_fails(tmp_path):
    synthetic_run(tmp_path)
    # 0.66 V against 0.95 x 0.6 x 1.2 V
    assert bench.measure_only(tmp_path, 1.2)["running_swing_share"] == pytest.approx(0.66 / 0.684, rel=5e-3)
    # at 1.1 V the target less 5 % is 0.627 V, under the tank's 0.66 V
    with pytest.raises(MeasureError):
        bench.measure_only(tmp_path, 1.1)


def test_missing_or_garbled_run_fails(tmp_path):
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 1
    synthetic_run(tmp_path)
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 0
    (tmp_path / "deadcheck_c.dat").write_text("time diff_c\n0 1\n1 2\n")
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 1
    (tmp_path / "deadcheck_b.dat").unlink()
    assert bench.main(["--measure", str(tmp_path), "1.2"]) == 1
    assert bench.main(["--measure"]) == 1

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

def plane(band, fine, a=7.3e-20, per_band=-2.9e-22, per_fine=-1.8e-24):
    return 1.0 / np.sqrt(a + per_band * band + per_fine * fine)


SURVEYED = [(band, fine, plane(band, fine)) for band, fine in ((32, 512), (16, 512), (48, 512), (48, 0))]


def test_window_frequency_of_a_sine():
    time = np.arange(0.0, 20e-9, 20e-12)
    assert bench.window_frequency(time, np.sin(2 * np.pi * 4.1e9 * time), 5e-9, 19e-9) == pytest.approx(4.1e9, rel=1e-4)
    with pytest.raises(bench.SwingError):
        bench.window_frequency(time, np.sin(2 * np.pi * 4.1e9 * time), 5e-9, 5.5e-9)


def test_survey_places_the_band_and_fine_code():
    fit = bench.survey_fit(SURVEYED)
    assert fit[1] == pytest.approx(-2.9e-22, rel=1e-6)
    assert fit[2] == pytest.approx(-1.8e-24, rel=1e-6)
    # 1/(4 GHz)^2 = 6.25e-20, (6.25e-20 - 7.3e-20 + 1.8e-24 x 512) / -2.9e-22 = 33.03
    assert bench.start_band(fit) == 33
    # a tank that runs faster by three bands' worth at band 33, fine 512
    faster = plane(36, 512)
    band, fine = bench.working_band(fit, faster, 33)
    assert band == 30
    # the tank at (band, fine) runs as the plane at band + 3
    assert plane(band + 3, fine) == pytest.approx(4.0e9, rel=2e-5)
    # and slower by three: the band goes up
    assert bench.working_band(fit, plane(30, 512), 33)[0] == 36


def test_survey_out_of_range_or_garbled_fails():
    with pytest.raises(MeasureError):
        bench.survey_fit(SURVEYED[:2])
    with pytest.raises(MeasureError):
        bench.survey_fit([(32, 512, 4e9), (32, 512, 4e9), (16, 512, 3.9e9)])
    with pytest.raises(MeasureError):
        # a band up that lowers the frequency
        bench.survey_fit([(band, fine, plane(band, fine, per_band=2.9e-22)) for band, fine, _ in SURVEYED])
    fit = bench.survey_fit(SURVEYED)
    with pytest.raises(MeasureError):
        bench.start_band(fit, target=3.0e9)
    with pytest.raises(MeasureError):
        bench.working_band(fit, 4.5e9, 33)
    with pytest.raises(MeasureError):
        # inside the bands, but the rest needs a fine code past 1023
        bench.working_band((fit[0], fit[1], fit[2] / 100), plane(33.4, 512), 33)


WALK = {7: 1.0, 6: 0.95, 5: 0.9, 4: 0.85, 3: 0.8, 2: 0.74, 1: 0.6, 0: 0.0}


def test_bias_search_keeps_the_lowest_code_above():
    assert bench.bias_kept(WALK, 0.72) == (2, [7, 3, 1, 2])
    # 3 below the target sends the search up
    assert bench.bias_kept(WALK, 0.82) == (4, [7, 3, 5, 4])
    with pytest.raises(MeasureError):
        bench.bias_kept(WALK, 1.0)


SWEPT = [(896, 0.80), (768, 0.76), (640, 0.72), (512, 0.68), (384, 0.62), (256, 0.50)]


def test_resistor_sar_on_the_sweep():
    # 0.70 V lies halfway from 512 to 640: the SAR keeps the last code not above
    code, tried = bench.res_kept(SWEPT, 0.70)
    assert code == 576
    assert tried[:3] == [512, 768, 640]
    # the same points in the other order
    assert bench.res_kept(SWEPT[::-1], 0.70)[0] == 576
    with pytest.raises(MeasureError):
        bench.res_kept(SWEPT, 0.45)


def test_code_at_swing_in_either_order():
    # 0.95 x 0.72 = 0.684 V lies a tenth of the way from 512 to 640
    assert bench.code_at_swing(SWEPT, 0.684) == 525
    assert bench.code_at_swing(SWEPT[::-1], 0.684) == 525
    assert bench.code_at_swing(SWEPT, 0.62) == 384


def test_swing_outside_the_sweep_or_falling_fails():
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.6), (300, 0.7)], 0.9)
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.6), (300, 0.7)], 0.55)
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.7), (300, 0.6)], 0.65)
    with pytest.raises(MeasureError):
        bench.code_at_swing([(224, 0.6)], 0.6)


def test_frequency_at_a_calibrated_code():
    reads = {768: {"frequency": plane(30, 512)}, 512: {"frequency": plane(32, 512)}, 256: {"frequency": None}}
    assert bench.frequency_at_code(reads, 640) == pytest.approx(plane(31, 512), rel=1e-6)
    with pytest.raises(MeasureError):
        bench.frequency_at_code(reads, 300)


def growing(time, start_v, pct_per_ns, f0=F0):
    return start_v * (1 + pct_per_ns / 100 * time * 1e9) * np.sin(2 * np.pi * f0 * time)


def test_crest_and_slope_of_a_growing_and_a_falling_tank():
    time = np.arange(0.0, 40e-9, 20e-12)
    crest, slope = bench.crest_and_slope(time, growing(time, 0.7, 0.1), 40e-9, 8e-9)
    # the crest at 36 ns, the middle of the window, is 0.7 x 1.036
    assert crest == pytest.approx(0.7252, rel=2e-3)
    assert slope == pytest.approx(0.1 / 1.036, rel=0.02)
    assert bench.crest_and_slope(time, growing(time, 0.7, -0.1), 40e-9, 8e-9)[1] == pytest.approx(-0.1 / 0.964, rel=0.02)
    with pytest.raises(MeasureError):
        bench.crest_and_slope(time, 0.0 * time, 40e-9, 8e-9)


def test_search_reads_each_part_and_a_stopped_tank():
    time = np.arange(0.0, 80e-9, 20e-12)
    wave = np.where(time < 40e-9, 0.8, np.where(time < 60e-9, 0.6, 0.0)) * np.sin(2 * np.pi * 3.9e9 * time)
    found = bench.search_reads(time, wave, [(0.0, 40e-9), (40e-9, 60e-9), (60e-9, 80e-9 - 20e-12)])
    assert [read["swing"] for read in found] == [pytest.approx(0.8, rel=2e-3), pytest.approx(0.6, rel=2e-3), 0.0]
    assert found[0]["frequency"] == pytest.approx(bench.trap_frequency(3.9e9, 20e-12, 5e-12), rel=1e-4)
    assert found[2]["frequency"] is None
    with pytest.raises(MeasureError):
        bench.search_reads(time, wave, [(0.0, 40e-9), (40e-9, 100e-9)])


def test_counted_reads_start_after_the_settled_edge():
    reads = [(130e-9, 0), (138e-9, 0), (146e-9, 1), (154e-9, 1), (162e-9, 1)]
    # the read at 146 ns is the decision of 138 ns, the settled edge
    assert bench.counted_reads(reads, 138e-9, 162.05e-9) == reads[2:]
    # a zero after the settled edge counts, in either place
    assert min(bit for _, bit in bench.counted_reads([(138e-9, 1), (146e-9, 0), (154e-9, 1)], 138e-9, 160e-9)) == 0
    assert min(bit for _, bit in bench.counted_reads([(138e-9, 1), (146e-9, 1), (154e-9, 0)], 138e-9, 160e-9)) == 0
    with pytest.raises(MeasureError):
        bench.counted_reads(reads, 142e-9, 162e-9)
    with pytest.raises(MeasureError):
        bench.counted_reads(reads, 162e-9, 162.05e-9)


# ------------------------------------------------------------------------------
# Finished runs
# ------------------------------------------------------------------------------

def write_run(folder, copy, columns):
    header = "time " + " ".join(bench.vectors(copy))
    np.savetxt(folder / f"deadcheck_{copy}.dat", np.column_stack(columns), header=header, comments="")


def synthetic_run(folder, vdd=1.2, growth_a=0.0, growth_c=0.0, forced=None, settle=3e-9):
    """Three runs with known answers: a 1 MHz slow check, and a tank that stops 40 ns after low.

    growth_a and growth_c make the swings of copies a and c move by that % a
    ns, forced sets the decision of copy c's comparator at chosen edges, and
    settle is vref's time constant after low rises.
    """
    times = bench.timing(bench.low_wait((ROOT / "rtl" / "regs.sv").read_text()))
    on, off = times["check_on"], times["check_off"]
    time, reference = tank(end=times["end_ab"], on=on, off=off, step=5e-12)
    _, checked = tank(-1e6, end=times["end_ab"], on=on, off=off, step=5e-12)
    checked = checked * (1 + growth_a / 100 * (time - on) * 1e9)
    ck = clock(time, vdd=vdd)
    low = np.where((time > on) & (time < off), vdd, 0.0)
    ones = np.ones(time.size)
    write_run(folder, "a", [time, checked, ck, low, ones * 0.53, ones * 0.41, ones * vdd])
    write_run(folder, "b", [time, reference, ck, 0 * ones, ones * 0.53, ones * 0.54, ones * vdd])

    time = np.arange(0.0, times["end_c"], 5e-12)
    stop, low_on = times["stop_at"], times["low_on"]
    running = time < stop
    diff = np.where(running, 0.66 * (1 + growth_c / 100 * (time - stop) * 1e9) * np.sin(2 * np.pi * F0 * time), 0.0)
    vref = np.where(time < low_on, 0.54, 0.41 + 0.13 * np.exp(-(time - low_on) / settle))
    vpk = np.where(running, 0.52, 0.52 * np.exp(-(time - stop) / 33e-9))
    # comp follows vpk - vref at each edge, one edge late
    comp = np.zeros(time.size)
    for edge in crossings(time, clock(time, vdd=vdd), vdd / 2, "rise"):
        decided = np.interp(edge, time, vpk - vref) > 0
        for at, bit in (forced or {}).items():
            if abs(edge - at) < 1e-9:
                decided = bit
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
    # vref settles inside 5 mV at the edge at 138 ns, 15.95 ns after low
    # rose, where it still stands 130 mV x exp(-15.95 / 3) above 0.41 V
    assert out["low_settle_ns"] == pytest.approx(15.95, abs=0.01)
    assert out["running_margin_mv"] == pytest.approx(110.0 - 130.0 * np.exp(-15.95 / 3), abs=0.05)
    assert out["running_reads"] == 3
    assert out["running_read_after_settle_ns"] == pytest.approx(8.0, abs=0.05)
    assert abs(out["running_swing_slope_pct_ns"]) < 1e-3
    assert out["stopped_read"] == 0
    # vpk falls below 0.41 V about 7.9 ns after the stop: decided at the next edge, read one later
    assert out["stop_to_zero_ns"] == pytest.approx(16.0 - 0.05, abs=0.1)
    assert out["stopped_margin_mv"] < 0


def test_decision_before_vref_settles_is_not_counted(tmp_path):
    # a 0 latched at 130 ns, before the settled edge at 138 ns, is read at 138 ns
    synthetic_run(tmp_path, forced={130e-9: 0})
    assert bench.measure_only(tmp_path, 1.2)["running_read"] == 1
    # the same 0 at the settled edge, or at the last edge before the stop, counts
    for at in (138e-9, 154e-9):
        synthetic_run(tmp_path, forced={at: 0})
        assert bench.measure_only(tmp_path, 1.2)["running_read"] == 0


def test_vref_that_settles_too_late_fails(tmp_path):
    # with 9 ns, vref comes inside 5 mV of its value before the stop at the
    # edge at 154 ns, and that decision is read at 162 ns, just before the stop
    synthetic_run(tmp_path, settle=9e-9)
    out = bench.measure_only(tmp_path, 1.2)
    assert out["low_settle_ns"] == pytest.approx(31.95, abs=0.01)
    assert out["running_reads"] == 1
    # with 20 ns it is 8.7 mV away at 154 ns, so no decision after it is read
    synthetic_run(tmp_path, settle=20e-9)
    with pytest.raises(MeasureError):
        bench.measure_only(tmp_path, 1.2)


def test_read_on_a_moving_swing_fails(tmp_path):
    # 0.01 % a ns passes and 0.03 % a ns fails, rising or falling
    synthetic_run(tmp_path, growth_c=-0.01)
    assert bench.measure_only(tmp_path, 1.2)["running_swing_slope_pct_ns"] == pytest.approx(-0.01, rel=0.05)
    for growth in (0.03, -0.03):
        synthetic_run(tmp_path, growth_c=growth)
        with pytest.raises(MeasureError):
            bench.measure_only(tmp_path, 1.2)
        synthetic_run(tmp_path, growth_a=growth)
        with pytest.raises(MeasureError):
            bench.measure_only(tmp_path, 1.2)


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


def test_settled_crest_of_a_falling_and_a_rising_swing():
    times = np.arange(8e-9, 40e-9, 0.25e-9)
    for sign in (1, -1):
        crest, tau = bench.settled_crest(times, 0.7 + sign * 0.1 * np.exp(-times / 25e-9))
        assert crest == pytest.approx(0.7, abs=1e-3)
        assert tau == pytest.approx(25e-9, rel=0.05)
    # a settled swing stays where it is
    assert bench.settled_crest(times, 0.7 + 0 * times)[0] == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(MeasureError):
        bench.settled_crest(times[:4], 0.7 + 0 * times[:4])

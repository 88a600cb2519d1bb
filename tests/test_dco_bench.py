# ------------------------------------------------------------------------------
# test_dco_bench.py    DCO bench code drivers and passive tank
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dco_bench  # noqa: E402
from dco_post import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------

def test_levels_of_known_codes():
    bits = dco_bench.levels(41, 543, 6, 154)
    assert [bits[f"coarse{k}"] for k in range(6)] == [1, 0, 0, 1, 0, 1]
    assert sum(bits[f"fine_t{k}"] for k in range(31)) == 16
    assert bits["fine_t15"] == 1 and bits["fine_t16"] == 0
    assert [bits[f"fine_b{k}"] for k in range(5)] == [1, 1, 1, 1, 1]
    assert [bits[f"bias{k}"] for k in range(3)] == [0, 1, 1]
    assert sum(bits[f"res{k}"] << k for k in range(10)) == 154


def test_drivers_switch_only_the_changed_bits():
    text = dco_bench.drivers([(30e-9, 32, 512, 7, 1023), (10e-9, 32, 512, 7, 869)])
    # 1023 to 869 clears res7, res4, res3 and res1 and nothing else
    changed = re.findall(r"^Vd(\w+) .*PWL\(0 \S+ 3e-08", text, re.M)
    assert sorted(changed) == ["res1", "res3", "res4", "res7"]
    assert re.search(r"^Vdres7 dres7 0 PWL\(0 \{vdd\*1\} 3e-08 \{vdd\*1\} 3\.003e-08 \{vdd\*0\}\)",
                     text, re.M)
    assert text.count("\nRd") + text.startswith("Rd") == len(dco_bench.INPUTS)


# ------------------------------------------------------------------------------
# Passive tank
# ------------------------------------------------------------------------------

def netlist(pullups=12, core=True):
    lines = [".subckt dco outp outn vdda vss"]
    if core:
        lines += ["xmp outp gp vdda vdda sg13_lv_pmos w=1u l=0.13u",
                  "xmn outn gn src vss sg13_lv_nmos w=1u l=0.13u"]
    lines += ["xccp outn gp cap_cmim w=1u l=1u"]
    for index in range(pullups):
        side, bit = "pn"[index % 2], index // 2
        lines += [f"xmu{side}{bit} u{side}{bit} cc{bit} vdda vdda sg13_lv_pmos w=1u l=0.13u",
                  f"xru{side}{bit} k{side}{bit} u{side}{bit} vss rhigh w=0.5u l=10u"]
    lines += [".ends dco", ".subckt other a b", ".ends other"]
    return "\n".join(lines)


def test_passive_tank_drops_the_core_and_the_pullups():
    passive, bare = dco_bench.passive_variants(netlist())
    assert passive.startswith(".subckt dco_passive")
    assert "xmp " not in passive and "xmn " not in passive
    assert "xccp" in passive and passive.count("xru") == 12
    assert bare.startswith(".subckt dco_bare")
    assert "rhigh" not in bare
    assert "rrup5 kp5 up5 1g" in bare
    assert "other" not in passive


def test_passive_tank_fails_on_a_changed_netlist():
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(netlist(pullups=10))
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(netlist(core=False))
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(".subckt div2 a b\n.ends div2")


def test_fixture_swaps_the_dco_for_the_passive_tank():
    plain = dco_bench.fixture()
    swapped = dco_bench.fixture("dco_passive")
    assert re.search(r"vdda 0 dco\s*$", plain)
    assert swapped.rstrip().endswith("vdda 0 dco_passive")
    assert swapped.count("dco_passive") == 1


# ------------------------------------------------------------------------------
# Runs on synthetic waves
# ------------------------------------------------------------------------------

SWING = {1023: 0.9, 869: 0.8, 768: 0.78, 640: 0.7, 512: 0.66, 400: 0.6, 300: 0.55, 224: 0.5, 154: 0.4,
         128: 0.3}
CURRENT = {1023: 8e-3, 869: 7e-3, 768: 6.7e-3, 640: 6e-3, 512: 5.5e-3, 400: 5e-3, 300: 4.2e-3,
           224: 3.5e-3, 154: 3e-3, 128: 2.6e-3}


def schedule_waves(schedule, step, envelope=None):
    """A trapezoidal tank through a code schedule: 3.7 GHz at fine 0, 3.71 GHz
    otherwise, the swing and current of each resistor code, the codes saved."""
    durations = [part[0] for part in schedule]
    ends = np.cumsum(durations)
    time = np.arange(0.0, ends[-1] + step / 2, step)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(schedule) - 1)
    coarse = np.array([schedule[k][1] for k in index])
    fine = np.array([schedule[k][2] for k in index])
    res = np.array([schedule[k][4] for k in index])
    frequency = np.where(fine == 0, 3.7e9, 3.71e9)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * frequency[:-1] * step))))
    swing = np.array([SWING[r] for r in res]) if envelope is None else envelope(time)
    waves = {"outp": 0.6 + 0.5 * swing * np.sin(phase), "outn": 0.6 - 0.5 * swing * np.sin(phase),
             "vdda": -np.array([CURRENT.get(r, 4e-3) for r in res])}
    for k in range(6):
        waves[f"coarse{k}"] = 1.2 * ((coarse >> k) & 1)
    for k in range(5):
        waves[f"fine_b{k}"] = 1.2 * ((fine >> k) & 1)
    units = fine >> 5
    waves["fine_t0"], waves["fine_t16"], waves["fine_t17"] = (1.2 * (units > 0), 1.2 * (units > 16),
                                                              1.2 * (units > 17))
    return time, waves


class Corner:
    corner = "tt"
    vdd = 1.2


def bench_on(envelope=None):
    bench = object.__new__(dco_bench.Bench)
    bench.env = Corner()
    bench.target = 0.72
    bench.cpu = []
    bench.schedules = []

    def waves(name, schedule, saves=(), step=5e-12):
        bench.schedules.append((name, schedule, step))
        return schedule_waves(schedule, step, envelope)

    bench.waves = waves
    return bench


def test_end_band_run_reads_fmin_and_the_swing_of_every_code():
    bench = bench_on()
    rows, start, edge = bench.sweep(0)
    name, schedule, step = bench.schedules[0]
    assert step == dco_bench.SWING_STEP
    assert [part[2] for part in schedule[:2]] == [0, dco_bench.MID_FINE]
    assert [part[0] for part in schedule[:2]] == [dco_bench.EDGE_TIME, dco_bench.EDGE_HOLD]
    assert [row[0] for row in rows] == [1023, 869, 640, 400, 154, 128]
    for res, swing, current in rows:
        assert swing == pytest.approx(SWING[res], rel=3e-3)
        assert current == pytest.approx(CURRENT[res], rel=1e-6)
    assert (edge["coarse"], edge["fine"]) == (0, 0)
    assert edge["f"] == pytest.approx(3.7e9, rel=1e-6)
    assert 0 < start < 1e-9


def test_base_band_run_has_no_edge_segment():
    bench = bench_on()
    rows, _, edge = bench.sweep(35)
    assert edge is None
    assert [row[0] for row in rows] == [1023] + list(dco_bench.SWEEP_RES)
    assert bench.schedules[0][1][0][:3] == (dco_bench.START_TIME, 35, dco_bench.MID_FINE)


def survey_at(monkeypatch, band_4g):
    """The survey on a tank whose 1/f^2 falls linearly to 4.0 GHz at band_4g."""
    bench = bench_on()
    low = 1.0 / 3.7e9 ** 2
    per_band = (low - 1.0 / 4.0e9 ** 2) / band_4g

    def frequency(time, wave, start, stop):
        schedule = bench.schedules[-1][1]
        ends = np.cumsum([part[0] for part in schedule])
        band = schedule[int(np.argmin(np.abs(ends - stop)))][1]
        return 1.0 / np.sqrt(low - per_band * band)

    monkeypatch.setattr(dco_bench.tuning, "frequency", frequency)
    return bench.survey()


def test_survey_picks_the_band_on_its_line(monkeypatch):
    assert survey_at(monkeypatch, 30) == 30
    assert survey_at(monkeypatch, 52.4) == 52


def test_survey_beyond_the_bands_fails(monkeypatch):
    with pytest.raises(MeasureError):
        survey_at(monkeypatch, 70)
    with pytest.raises(MeasureError):
        survey_at(monkeypatch, -5)


def test_sweeps_reach_past_the_window_at_both_ends():
    for codes in (dco_bench.SWEEP_RES, dco_bench.END_RES):
        assert max(codes + (dco_bench.START_RES,)) > 869 and min(codes) < 154
    assert max(dco_bench.CAL_RES) > 869 and min(dco_bench.CAL_RES) < 154


def test_kept_sweep_steps_from_the_start_codes_to_the_kept_bias():
    bench = bench_on()
    rows = bench.kept_sweep(63, 2)
    _, schedule, step = bench.schedules[0]
    assert step == dco_bench.SWING_STEP
    assert schedule[0][3:] == (dco_bench.START_BIAS, dco_bench.START_RES)
    assert [part[3] for part in schedule[1:]] == [2] * 6
    assert [row[0] for row in rows] == [1023, 869, 640, 400, 154, 128]
    for res, swing, current in rows:
        assert swing == pytest.approx(SWING[res], rel=3e-3)
        assert current == pytest.approx(CURRENT[res], rel=1e-3)


def test_sweep_rows_read_a_stopped_code_as_zero_swing():
    schedule = [(25e-9,), (10e-9,), (10e-9,)]
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (10e-9, 0.6, 1e-9), (10e-9, 0.0, 0.5e-9)])
    rows = dco_bench.sweep_rows(time, waves, schedule, (400, 128))
    assert rows[0][0] == 400 and rows[0][1] == pytest.approx(0.6, rel=3e-3)
    assert rows[1] == (128, 0.0, pytest.approx(5e-3))
    with pytest.raises(MeasureError):
        dco_bench.sweep_rows(time[:-300], {k: v[:-300] for k, v in waves.items()}, schedule, (400, 128))


# ------------------------------------------------------------------------------
# Calibration searches
# ------------------------------------------------------------------------------

def test_bias_search_is_binary_from_bias_7():
    swings = {7: 0.95, 6: 0.9, 5: 0.85, 4: 0.8, 3: 0.76, 2: 0.7, 1: 0.6, 0: 0.5}
    assert dco_bench.bias_search(swings, 0.72) == (3, [7, 3, 1, 2])
    # a lower target ends lower, through another path
    assert dco_bench.bias_search(swings, 0.45) == (0, [7, 3, 1, 0])
    assert dco_bench.bias_search(swings, 0.55) == (1, [7, 3, 1, 0])
    assert dco_bench.bias_search(swings, 0.88) == (6, [7, 3, 5, 6])


def test_bias_search_fails_when_the_start_trial_is_below():
    with pytest.raises(MeasureError):
        dco_bench.bias_search({b: 0.5 for b in range(8)}, 0.72)


def test_res_search_keeps_the_highest_code_not_above():
    swings = {256: 0.256, 512: 0.512, 768: 0.768, 1023: 1.023}
    kept, tried = dco_bench.res_search(swings, 0.6005)
    assert kept == 600 and tried[:2] == [512, 768] and len(tried) == 10
    assert dco_bench.res_search(swings, 0.3)[0] == 300


def test_res_search_fails_on_a_trial_outside_the_sweep():
    swings = {256: 0.256, 512: 0.512, 768: 0.768, 1023: 1.023}
    with pytest.raises(MeasureError):
        dco_bench.res_search(swings, 0.2)
    with pytest.raises(MeasureError):
        dco_bench.interpolated({r: {"swing": v} for r, v in swings.items()}, 128)
    assert dco_bench.interpolated({r: {"swing": v} for r, v in swings.items()}, 300) == pytest.approx(0.3)


def test_res_search_fails_on_a_falling_sweep():
    with pytest.raises(MeasureError):
        dco_bench.res_search({256: 0.8, 512: 0.7, 768: 0.6}, 0.65)


def tone_waves(segments, step=20e-12, frequency=4.0e9):
    """A tank wave whose swing moves exponentially (tau) to each segment's level."""
    ends = np.cumsum([part[0] for part in segments])
    time = np.arange(0.0, ends[-1] + step / 2, step)
    swing = np.zeros_like(time)
    level = segments[0][1]
    for begin, (duration, target, tau) in zip(np.concatenate(([0.0], ends[:-1])), segments):
        inside = (time >= begin) & (time < begin + duration + step / 2)
        swing[inside] = target + (level - target) * np.exp(-(time[inside] - begin) / tau)
        level = target
    phase = 2 * np.pi * frequency * time
    return time, {"outp": 0.6 + 0.5 * swing * np.sin(phase), "outn": 0.6 - 0.5 * swing * np.sin(phase),
                  "vdda": -5e-3 * np.ones_like(time)}


def test_code_reads_give_swing_and_settling_of_each_code():
    # 5 ns to within 0.5 % of a 0.2 V step from 0.9 to 0.7: 5 ns * ln(0.2 / 0.0035) = 20.2 ns
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (60e-9, 0.7, 5e-9), (60e-9, 0.8, 2e-9)])
    schedule = [(25e-9,), (60e-9,), (60e-9,)]
    reads = dco_bench.code_reads(time, waves, schedule)
    assert [round(read["swing"], 3) for read in reads] == [0.7, 0.8]
    assert reads[0]["settle"] == pytest.approx(20.2e-9, abs=1e-9)
    assert reads[1]["settle"] < reads[0]["settle"]
    assert abs(reads[0]["slope"]) < 1e-3


def test_code_reads_count_a_stopped_tank_as_zero():
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (60e-9, 0.0, 2e-9)])
    assert dco_bench.code_reads(time, waves, [(25e-9,), (60e-9,)])[0]["swing"] == 0.0


def test_code_reads_mark_a_swing_still_moving():
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (60e-9, 0.5, 40e-9)])
    read = dco_bench.code_reads(time, waves, [(25e-9,), (60e-9,)])[0]
    assert read["settle"] is None and read["slope"] < -dco_bench.CAL_SLOPE


def test_code_reads_mark_a_last_cycle_outside_the_tolerance():
    # 2 % bumps at both ends of the read window keep the slope small, and the
    # last cycle stays outside the tolerance
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (52.2e-9, 0.7, 1e-9), (0.4e-9, 0.714, 1e-12),
                              (6.8e-9, 0.7, 1e-12), (0.6e-9, 0.714, 1e-12)])
    read = dco_bench.code_reads(time, waves, [(25e-9,), (60e-9,)])[0]
    assert abs(read["slope"]) < dco_bench.CAL_SLOPE
    assert read["settle"] is None


def test_code_reads_fail_on_a_short_run():
    time, waves = tone_waves([(25e-9, 0.9, 1e-9), (40e-9, 0.5, 1e-9)])
    with pytest.raises(MeasureError):
        dco_bench.code_reads(time, waves, [(25e-9,), (60e-9,)])

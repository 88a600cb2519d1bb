# ------------------------------------------------------------------------------
# test_dco_post.py    DCO bench measurements on known signals
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dco_post  # noqa: E402
from dco_post import MeasureError  # noqa: E402

L_TANK = 0.5e-9


# ------------------------------------------------------------------------------
# Synthetic tank
# ------------------------------------------------------------------------------

def capacitance(coarse, fine, lsb=40e-18, unit=None, band=17e-15):
    """Binary coarse bank, and a fine array whose thermometer unit may be off by a few LSB."""
    unit = 32 * lsb if unit is None else unit
    return 3.8e-12 - coarse * band - (fine >> 5) * unit - (fine & 31) * lsb


def tank_f(c):
    return 1.0 / (2 * np.pi * np.sqrt(L_TANK * c))


def results_for(drift=0.0, base=32, **options):
    """Segments as the bench runs them, with a linear drift of 1/f^2 in time."""
    codes = [(base, 512)]
    for fine in (543, 528, 520, 516, 514, 513, 544):
        codes += [(base, fine), (base, 512)]
    codes += [(base, 0), (base, 1023)]
    codes += [(base ^ (1 << k), 0) for k in range(6)] + [(0, 0), (63, 1023)]
    results = []
    for index, (coarse, fine) in enumerate(codes):
        time = 10e-9 + 5e-9 * index
        y = 1.0 / tank_f(capacitance(coarse, fine, **options)) ** 2 * (1 + drift * time)
        results.append({"coarse": coarse, "fine": fine, "time": time, "f": 1 / np.sqrt(y)})
    return results


def sine(frequency, stop=20e-9, step=5e-12, phase=0.0, jitter=True):
    time = np.arange(0.0, stop, step)
    if jitter:
        rng = np.random.default_rng(1)
        time[1:-1] += rng.uniform(-1e-12, 1e-12, time.size - 2)
    return time, 0.5 * np.sin(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_sine_to_a_ppm():
    for f in (3.6e9, 4.0e9, 4.4e9):
        time, wave = sine(f)
        measured = dco_post.frequency(time, wave, 1e-9, 19e-9)
        assert abs(measured / f - 1) < 1e-6


def test_rising_zeros_are_rising_not_falling():
    time, wave = sine(1e9, stop=5e-9, step=10e-12, jitter=False)
    zeros = dco_post.rising_zeros(time, wave)
    assert np.allclose(zeros[:2], [1e-9, 2e-9], atol=1e-15)
    zeros = dco_post.rising_zeros(time, -wave)
    assert np.allclose(zeros[:2], [0.5e-9, 1.5e-9], atol=1e-15)


def test_dead_oscillator_fails():
    time = np.arange(0.0, 10e-9, 5e-12)
    with pytest.raises(MeasureError):
        dco_post.frequency(time, 1e-3 * np.ones_like(time), 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_known_tank():
    results = results_for()
    values = dco_post.figures(results, 32)
    assert values["fmin_ghz"] == pytest.approx(tank_f(capacitance(0, 0)) / 1e9, rel=1e-9)
    assert values["fmax_ghz"] == pytest.approx(tank_f(capacitance(63, 1023)) / 1e9, rel=1e-9)

    # one LSB of 40 aF at 4.0 GHz, and the whole span for the mean gain
    c4 = 1 / ((2 * np.pi * 4e9) ** 2 * L_TANK)
    lsb = 4e9 * 40e-18 / (2 * c4)
    assert values["fine_step_khz"] == pytest.approx(lsb / 1e3, rel=1e-3)
    assert values["kdco_khz"] == pytest.approx(lsb / 1e3, rel=1e-3)
    assert values["superposition_error_mhz"] < 1e-6

    # bands of 17 fF against a span of 1023 x 40 aF: overlap 1 - 17 / 40.92
    assert values["band_overlap_pct"] == pytest.approx(100 * (1 - 17 / 40.92), abs=0.5)

    coarse = values["coarse_4g"]
    f_low = tank_f(capacitance(coarse, 0))
    f_high = tank_f(capacitance(coarse, 1023))
    assert f_low <= 4e9 <= f_high
    assert abs(tank_f(capacitance(coarse, values["fine_4g"])) - 4e9) < lsb
    assert dco_post.holds_target(values) == (values["coarse_4g"] == 32)


def test_weights_follow_the_base_band():
    # a band far from 32 gives the same tank with its own coarse bits flipped
    for base in (9, 50):
        values = dco_post.figures(results_for(base=base), base)
        assert values["base_band"] == base
        assert values["superposition_error_mhz"] < 1e-6
        c = capacitance(base, 512)
        lsb = tank_f(c) * 40e-18 / (2 * c) * (4e9 / tank_f(c)) ** 3
        assert values["lsb_khz"] == pytest.approx(lsb / 1e3, rel=1e-3)


def test_fine_step_sees_a_short_thermometer_unit():
    # the thermometer unit is 3 LSB short, so its carry steps back by 2 LSB
    results = results_for(unit=29 * 40e-18)
    values = dco_post.figures(results, 32)
    c4 = 1 / ((2 * np.pi * 4e9) ** 2 * L_TANK)
    lsb = 4e9 * 40e-18 / (2 * c4)
    assert values["fine_step_khz"] == pytest.approx(2 * lsb / 1e3, rel=1e-3)


def test_drift_of_the_base_is_removed():
    # a drift of 2e-6 of 1/f^2 a ns is 1.6 MHz over the weight windows
    plain, _ = dco_post.weights(results_for(), 32, 512)
    drifting, _ = dco_post.weights(results_for(drift=2e3), 32, 512)
    for name in plain:
        assert drifting[name] == pytest.approx(plain[name], rel=2e-3)


def test_weight_outside_the_base_windows_fails():
    results = [r for r in results_for() if r["time"] < 80e-9 or r["fine"] != 512]
    with pytest.raises(MeasureError):
        dco_post.weights(results, 32, 512)


def test_carry_picks_the_worst_in_either_order():
    weight = {"b0": -1.0, "b1": -2.0, "b2": -4.0, "b3": -8.0, "b4": -16.0,
              "binary": -31.0, "unit": -32.0}
    steps = dco_post.carry_steps(weight)
    assert steps["unit"] == pytest.approx(-1.0)
    weight_low = dict(weight, b4=-19.0)
    weight_high = dict(weight, unit=-36.0)
    lsb_low = 1350.0 / 1302.0
    assert max(abs(v) for v in dco_post.carry_steps(weight_low).values()) == \
        pytest.approx(19.0 - 8.0 - 7.0 * lsb_low)
    assert max(abs(v) for v in dco_post.carry_steps(weight_high).values()) == pytest.approx(5.0)


def test_small_bits_come_from_the_fitted_lsb():
    # b0 and b1 read 3 and 0.5 LSB, as a short window can, and b4 is exact
    weight = {"b0": -3.0, "b1": -0.5, "b2": -4.0, "b3": -8.0, "b4": -16.0,
              "binary": -31.0, "unit": -32.0}
    lsb = dco_post.fitted_lsb(weight)
    assert lsb == pytest.approx(-(3 + 1 + 16 + 64 + 256 + 961) / 1302.0)
    assert abs(lsb + 1.0) < 0.002
    steps = dco_post.carry_steps(weight)
    assert steps["b0"] == pytest.approx(lsb)
    assert steps["b1"] == pytest.approx(lsb)
    assert max(abs(v) for v in steps.values()) < 1.01


def test_overlap_picks_the_least_pair_in_either_order():
    edges = {c: (3.8e9 + 10e6 * c, 3.8e9 + 10e6 * c + 20e6) for c in range(64)}
    assert dco_post.overlap_pct(edges) == pytest.approx(50.0)
    for narrow in (15, 25):
        shifted = dict(edges)
        low, high = shifted[narrow]
        shifted[narrow] = (low + 6e6, high + 6e6)
        assert dco_post.overlap_pct(shifted) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    edges = {c: (3.8e9 + 25e6 * c, 3.8e9 + 25e6 * c + 20e6) for c in range(64)}
    assert dco_post.overlap_pct(edges) == pytest.approx(-25.0)


def test_wrong_tuning_sign_fails():
    results = results_for()
    for r in results:
        if r["coarse"] == 32 and r["fine"] == 1023:
            r["f"] = 3.9e9
    with pytest.raises(MeasureError):
        dco_post.figures(results, 32)


def test_missing_segment_fails():
    results = [r for r in results_for() if r["coarse"] != 48 and r["coarse"] != 16]
    with pytest.raises(MeasureError):
        dco_post.figures(results, 32)


# ------------------------------------------------------------------------------
# Code schedule and files
# ------------------------------------------------------------------------------

def driven_inputs(coarse, fine, vdd=1.2):
    waves = {f"coarse{k}": np.array([vdd * ((c >> k) & 1) for c in coarse]) for k in range(6)}
    waves.update({f"fine_b{k}": np.array([vdd * ((f >> k) & 1) for f in fine])
                  for k in range(5)})
    units = [f >> 5 for f in fine]
    waves["fine_t0"] = np.array([vdd * (u > 0) for u in units])
    waves["fine_t16"] = np.array([vdd * (u > 16) for u in units])
    waves["fine_t17"] = np.array([vdd * (u > 17) for u in units])
    return waves


def test_decode_reads_back_the_codes():
    coarse = [32, 32, 31, 0, 63]
    fine = [512, 544, 1023, 0, 1023]
    got_coarse, got_fine = dco_post.decode_codes(driven_inputs(coarse, fine))
    assert list(got_coarse) == coarse
    assert list(got_fine) == fine


def test_decode_fails_on_a_missing_input():
    waves = driven_inputs([32], [512])
    del waves["coarse3"]
    with pytest.raises(MeasureError):
        dco_post.decode_codes(waves)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        dco_post.read_waves(str(tmp_path / "none.dat"))
    garbled = tmp_path / "dco.dat"
    garbled.write_text("time v(outp) v(outn)\n0 0.6\n1e-12 nan 0.5\n")
    with pytest.raises(MeasureError):
        dco_post.read_waves(str(garbled))
    assert dco_post.main([str(garbled), "--base", "32"]) != 0
    assert dco_post.main([str(tmp_path / "none.dat"), "--base", "32"]) != 0


def trap_run(parts, step=20e-12):
    """Waves of a trapezoidal LC run through (duration, coarse, fine, frequency) parts, codes saved."""
    times, phases, coarse, fine = [], [], [], []
    now, phase = 0.0, 0.0
    for duration, c, f, frequency in parts:
        count = int(round(duration / step))
        advance = 2 * np.arctan(2 * np.pi * frequency * step / 2)
        for _ in range(count):
            times.append(now)
            phases.append(phase)
            coarse.append(c)
            fine.append(f)
            now += step
            phase += advance
    waves = driven_inputs(coarse, fine)
    waves["outp"] = 0.6 + 0.3 * np.sin(np.array(phases))
    waves["outn"] = 0.6 - 0.3 * np.sin(np.array(phases))
    return np.array(times), waves


def write_waves(path, time, waves):
    names = list(waves)
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([time] + [waves[name] for name in names]), header=header, comments="")


def test_edge_run_gives_its_first_segment_alone():
    time, waves = trap_run([(14e-9, 0, 0, 3.7e9), (11e-9, 0, 512, 3.71e9), (10e-9, 0, 512, 3.71e9)])
    found = dco_post.measure_waves(time, waves, first_only=True)
    assert len(found) == 1
    assert (found[0]["coarse"], found[0]["fine"]) == (0, 0)
    assert found[0]["f"] == pytest.approx(3.7e9, rel=1e-6)
    assert found[0]["begin"] == pytest.approx(9e-9, abs=0.05e-9) and found[0]["stop"] <= 14e-9
    both = dco_post.measure_waves(time, waves)
    assert [(r["coarse"], r["fine"]) for r in both] == [(0, 0), (0, 512)]
    assert both[1]["f"] == pytest.approx(3.71e9, rel=1e-6)


def test_figures_take_the_band_edges_from_the_edge_runs(tmp_path):
    results = results_for()
    plain = [r for r in results if (r["coarse"], r["fine"]) not in ((0, 0), (63, 1023))]
    with pytest.raises(MeasureError):
        dco_post.figures(plain, 32)
    low = tank_f(capacitance(0, 0))
    high = tank_f(capacitance(63, 1023))
    for band, fine, frequency in ((0, 0, low), (63, 1023, high)):
        time, waves = trap_run([(14e-9, band, fine, frequency), (11e-9, band, 512, 4e9)])
        write_waves(tmp_path / f"swing_{band}.dat", time, waves)
        plain += dco_post.measure_waves(*dco_post.read_waves(str(tmp_path / f"swing_{band}.dat")),
                                        first_only=True)
    values = dco_post.figures(plain, 32)
    assert values["fmin_ghz"] == pytest.approx(low / 1e9, rel=1e-6)
    assert values["fmax_ghz"] == pytest.approx(high / 1e9, rel=1e-6)


def test_repeated_time_point_is_dropped_and_a_reversal_fails(tmp_path):
    path = tmp_path / "end.dat"
    rows = [f"{k * 1e-11:.10e} {0.5 + 0.1 * np.sin(k):.6f} {0.5:.6f}" for k in range(20)]
    path.write_text("time v(outp) v(outn)\n" + "\n".join(rows + [rows[-1]]) + "\n")
    time, waves = dco_post.read_waves(str(path))
    assert time.size == 20 and waves["outp"].size == 20
    path.write_text("time v(outp) v(outn)\n" + "\n".join(rows[:10] + [rows[3]] + rows[10:]) + "\n")
    with pytest.raises(MeasureError):
        dco_post.read_waves(str(path))


# ------------------------------------------------------------------------------
# Trapezoidal slowdown
# ------------------------------------------------------------------------------

def test_trap_correction_recovers_the_tank_frequency():
    # phase of a trapezoidal LC at 4 GHz over uneven steps, read back as a frequency
    true = 4.0e9
    for steps in (np.full(1000, 5e-12), np.tile([5e-12, 2e-12, 4.5e-12], 400)):
        omega = 2 * np.pi * true
        measured = np.sum(2 * np.arctan(omega * steps / 2)) / (2 * np.pi * np.sum(steps))
        assert measured < true * (1 - 5e-4)
        assert dco_post.trap_corrected(measured, steps) == pytest.approx(true, rel=1e-9)


def test_trap_correction_needs_steps():
    with pytest.raises(MeasureError):
        dco_post.trap_corrected(4e9, [5e-12] * 3)
    with pytest.raises(MeasureError):
        dco_post.trap_corrected(4e9, [5e-12] * 20 + [0.0])

# ------------------------------------------------------------------------------
# test_model_swing.py    Model bench's swing run on known waves
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from osarq import codes
from osarq.codes import START_BIAS, START_RES, STEP1_RES
from osarq.loopbench import trap_frequency
from osarq.modelbench import (CODE_SEGMENT, FREQUENCY_STEP, KICK_SEGMENT, READ_WINDOW, START_SEGMENT, SWING_STEP, SwingError,
                              amplitude_shift, crest_settling, cycle_crests, segment_bounds, segment_reading,
                              settled_crest, startup_time, swing_control, swing_drivers, swing_figures,
                              swing_lines_of, swing_segments, window_frequency)
from osarq.spice import run

VDD = 1.2
TARGET = 0.63
F = 4.01e9

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def sampled(stop, amplitude, frequency=F, offset=0.0, step=SWING_STEP):
    """A sine sampled at the swing run's step, with an amplitude that is a function of time."""
    time = np.arange(0.0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time + 0.3) + offset


# ------------------------------------------------------------------------------
# Crests, slope and settling
# ------------------------------------------------------------------------------

def test_crest_is_the_mean_of_peak_and_trough():
    # an offset moves the peaks apart but not their mean
    time, wave = sampled(20e-9, lambda t: 0.8 + 0 * t, offset=0.1)
    _, crests = cycle_crests(time, wave, 2e-9, 20e-9)
    assert crests.size > 60
    assert np.allclose(crests, 0.8, rtol=0.003)


def test_slope_in_percent_a_ns_keeps_its_sign():
    for slope in (0.2, -0.2):
        time, wave = sampled(30e-9, lambda t: 0.8 * (1 + slope / 100 * (t * 1e9 - 26)))
        times, crests = cycle_crests(time, wave, 0.0, 30e-9)
        swing, found = settled_crest(times, crests, 30e-9)
        assert swing == pytest.approx(0.8, rel=0.004)
        assert found == pytest.approx(slope, rel=0.05)


def test_settling_to_half_a_percent_from_either_side():
    # 10 % off with a 5 ns time constant settles to 0.5 % in 5 ln 20 = 15.0 ns
    for sign in (1, -1):
        time, wave = sampled(40e-9, lambda t: 0.8 * (1 + sign * 0.1 * np.exp(-t / 5e-9)))
        times, crests = cycle_crests(time, wave, 0.0, 40e-9)
        swing, _ = settled_crest(times, crests, 40e-9)
        assert crest_settling(times, crests, 0.0, swing) == pytest.approx(15.0e-9, abs=0.4e-9)


def test_unsettled_or_missing_swing_fails():
    time, wave = sampled(40e-9, lambda t: 0.8 * (1 + 0.01 * t * 1e9))
    times, crests = cycle_crests(time, wave, 0.0, 40e-9)
    assert crest_settling(times, crests, 0.0, 0.8) is None
    with pytest.raises(SwingError):
        crest_settling(times[:1], crests[:1], 0.0, 0.8)
    with pytest.raises(SwingError):
        settled_crest(times, crests, 80e-9)
    flat = np.zeros(2000)
    with pytest.raises(SwingError):
        cycle_crests(np.arange(2000) * SWING_STEP, flat, 0.0, 40e-9)


def test_startup_reaches_nine_tenths_at_its_time():
    # 1 - exp(-t / 2 ns) from the kick reaches 0.9 at 2 ln 10 = 4.61 ns
    kick = 0.5e-9
    time, wave = sampled(25e-9, lambda t: 0.8 * (1 - np.exp(-np.clip(t - kick, 0, None) / 2e-9)))
    times, crests = cycle_crests(time, wave, 0.0, 25e-9)
    assert startup_time(times, crests, kick, 0.8) == pytest.approx(4.61e-9, abs=0.3e-9)
    with pytest.raises(SwingError):
        startup_time(times, crests, kick, 2.0)


def test_window_frequency_at_the_run_step():
    time, wave = sampled(20e-9, lambda t: 0.8 + 0 * t)
    assert window_frequency(time, wave, 12e-9, 20e-9) == pytest.approx(F, rel=1e-4)
    with pytest.raises(SwingError):
        window_frequency(time, wave, 19e-9, 20e-9)


# ------------------------------------------------------------------------------
# Segments, lines and shift
# ------------------------------------------------------------------------------

def test_segments_run_start_walk_then_sweep():
    segments = swing_segments((512, 256))
    assert [name for name, *_ in segments] == (["start"] + [f"bias{b}" for b in range(7, -1, -1)]
                                               + ["kick", "res512", "res256"])
    assert segments[0][2:] == segments[9][2:] == (START_BIAS, START_RES)
    assert all(res == STEP1_RES for *_, res in segments[1:9])
    assert segments[-1][2] is None
    bounds = segment_bounds(segments)
    assert bounds[0] == (0.0, START_SEGMENT)
    assert bounds[-1][1] == pytest.approx(START_SEGMENT + KICK_SEGMENT + 10 * CODE_SEGMENT)


def test_lines_take_the_walk_point_at_the_kept_bias():
    rows = ([{"bias": START_BIAS, "res": START_RES, "swing_v": 0.9, "frequency_hz": 4.00e9}]
            + [{"bias": b, "res": STEP1_RES, "swing_v": 0.4 + 0.05 * b, "frequency_hz": 4.01e9} for b in range(8)]
            + [{"bias": None, "res": r, "swing_v": r / 1000, "frequency_hz": 4.0e9 + 1e4 * r} for r in (256, 512)])
    walk, sweep, frequencies = swing_lines_of(rows, 3)
    assert walk[3] == pytest.approx(0.55) and walk[7] == pytest.approx(0.75)
    assert sweep == {256: 0.256, 512: 0.512, STEP1_RES: pytest.approx(0.55)}
    assert frequencies[STEP1_RES] == 4.01e9
    with pytest.raises(SwingError):
        swing_lines_of([row for row in rows if row["bias"] != 5], 3)


def test_shift_is_the_calibrated_frequency_less_the_start():
    frequencies = {256: 4.03e9, 512: 4.02e9, 840: 4.01e9}
    assert amplitude_shift(4.0e9, frequencies, 384) == pytest.approx(25e6)
    assert amplitude_shift(4.04e9, frequencies, 384) == pytest.approx(-15e6)
    # beyond the running codes the end codes' line carries on, both ends
    assert amplitude_shift(4.0e9, frequencies, 900) == pytest.approx(10e6 - 60 * 1e7 / 328)
    assert amplitude_shift(4.0e9, frequencies, 128) == pytest.approx(35e6)
    with pytest.raises(SwingError):
        amplitude_shift(4.0e9, {512: 4.02e9}, 512)


def test_stopped_segment_with_no_samples_in_its_window_fails():
    time = np.linspace(0.0, 20e-9, 400)
    with pytest.raises(SwingError):
        segment_reading(time, np.zeros_like(time), 30e-9, 40e-9)


def test_drivers_leave_the_sweep_bias_to_the_run():
    segments = swing_segments((512,))
    lines = swing_drivers(VDD, 35, segments)
    assert "vk_bias2 bias2_k bias2_s 0" in lines
    res_line = next(line for line in lines if line.startswith("vc_res9 "))
    # res 1023, then 840 for the walk, then 512: bit 9 stays high throughout
    assert f"{VDD:g})" in res_line and " 0)" not in res_line
    bias_line = next(line for line in lines if line.startswith("vc_bias0 "))
    # bias 7 at the start and in the first walk code, 0 from the end of the walk on
    assert bias_line.endswith(" 0)")


# ------------------------------------------------------------------------------
# Whole run on a stand-in tank
# ------------------------------------------------------------------------------

def walk_of(bias):
    return 0.3 + 0.06 * bias


def sweep_of(res):
    return 0.5 + res / 1680.0


def stand_in(segments):
    """A tank whose differential peak is walk(bias) * sweep(res), rising after the kick, and slower when larger."""
    bits = {node: 0 for node in codes.dco_bits(0, 0, 0, 0)}
    bias = " + ".join(f"{2 ** k} * v(bias{k})" for k in range(3))
    res = " + ".join(f"{2 ** k} * v(res{k})" for k in range(10))
    loads = [f"rl_{node} {node} 0 1meg" for node in bits if node.startswith(("bias", "res"))]
    rise = "(1 - exp(-max(time - 0.5n, 0) / 2n))"
    return ["swing run stand-in",
            *swing_drivers(VDD, 35, segments),
            *loads,
            f"bamp amp 0 v = (0.3 + 0.06 * ({bias}) / {VDD}) * (0.5 + ({res}) / {VDD} / 1680)",
            f"bfreq freq 0 v = {F} - 50e6 * v(amp)",
            # the phase integrates the frequency, so a step of the frequency leaves no jump
            "cphase phase 0 1",
            "bphase 0 phase i = v(freq)",
            f"boutp outp 0 v = 0.6 + 0.5 * v(amp) * {rise} * sin(2 * pi * v(phase))",
            f"boutn outn 0 v = 0.6 - 0.5 * v(amp) * {rise} * sin(2 * pi * v(phase))",
            ".ic v(phase)=0",
            ".control", *swing_control(segments, TARGET, VDD, "swing.dat"), ".endc", ".end", ""]


@needs_ngspice
def test_whole_run_on_a_stand_in(tmp_path):
    segments = swing_segments((1023, 512, 256))
    log = run("\n".join(stand_in(segments)), tmp_path, "swing")
    found = swing_figures(log, tmp_path / "swing.dat", segments, TARGET)

    # 0.3 + 0.06 b is above 0.63 from bias 6: trials 3, 5, 6
    assert found["sweep_bias"] == 6 and found["kept_bias"] == 6
    for bias, volts in found["walk"].items():
        assert volts == pytest.approx(walk_of(bias) * sweep_of(STEP1_RES), rel=0.004)
    for res, volts in found["sweep"].items():
        assert volts == pytest.approx(walk_of(6) * sweep_of(res), rel=0.004)
    # 0.66 (0.5 + r / 1680) = 0.63 at r = 763.6, on the line through 512 and 840
    assert abs(found["calibrated_res"] - 763) <= 4
    start = walk_of(7) * sweep_of(START_RES)
    shift = trap_frequency(F - 50e6 * TARGET, SWING_STEP, FREQUENCY_STEP) - trap_frequency(
        F - 50e6 * start, SWING_STEP, FREQUENCY_STEP)
    assert found["amplitude_shift_hz"] == pytest.approx(shift, rel=0.05)
    assert found["startup_ns"] == pytest.approx(4.61, abs=0.3)
    assert found["settle_ns"] < 1.0


@needs_ngspice
def test_start_trial_below_the_target_fails(tmp_path):
    segments = swing_segments((512, 256))
    lines = [line.replace("(0.3 + 0.06 *", "(0.1 + 0.01 *") for line in stand_in(segments)]
    log = run("\n".join(lines), tmp_path, "swing")
    with pytest.raises(SwingError, match="not above the target"):
        swing_figures(log, tmp_path / "swing.dat", segments, TARGET)


def test_missing_waves_fail(tmp_path):
    log = "sweep_bias = 6\nsweep_failed = 0\n"
    with pytest.raises(SwingError):
        swing_figures(log, tmp_path / "swing.dat", swing_segments((512,)), TARGET)
    (tmp_path / "swing.dat").write_text("1 2 3\n4 5\n")
    with pytest.raises(SwingError):
        swing_figures(log, tmp_path / "swing.dat", swing_segments((512,)), TARGET)


def test_a_dying_tank_reads_stopped():
    time, wave = sampled(40e-9, lambda t: 0.8 * np.exp(-t / 3e-9))
    found = segment_reading(time, wave, 0.0, 40e-9)
    assert found["stopped"] and found["swing_v"] == 0.0 and found["frequency_hz"] is None
    # a swing that is there but can't be read is no stop
    time, wave = sampled(40e-9, lambda t: 0.8 + 0 * t)
    with pytest.raises(SwingError):
        segment_reading(time, np.where(time > 30e-9, 0.5, wave), 0.0, 40e-9)

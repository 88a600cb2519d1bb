# ------------------------------------------------------------------------------
# test_amplitude_search.py    Calibration searches of the loop bench
# ------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from osarq import codes
from osarq.codes import STEP1_RES
from osarq.loopbench import (FIT_NAMES, STAND_INS, START_BIAS, START_RES, amplitude_control, amplitude_result,
                             amplitude_stop, check_readings, crossing_frequency, crossing_lines, deck_agreement,
                             search_deck_lines, stand_in_lengths, swing_lines, trap_frequency)
from osarq.spice import SpiceError, measures, run

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.2
TARGET = 0.72

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stand_in(swing):
    """A tank stand-in whose differential peak is `swing`, an expression of bias and res."""
    bits = codes.dco_bits(0, 0, START_BIAS, START_RES)
    drivers = codes.static_drivers({k: v for k, v in bits.items() if k.startswith(("bias", "res"))}, VDD)
    bias = " + ".join(f"{2 ** k} * v(bias{k})" for k in range(3))
    res = " + ".join(f"{2 ** k} * v(res{k})" for k in range(10))
    return ["amplitude search stand-in",
            *drivers,
            *[f"rl_{node} {node} 0 1meg" for node in [f"bias{k}" for k in range(3)] + [f"res{k}" for k in range(10)]],
            f"bbias bcode 0 v = ({bias}) / {VDD}",
            f"bres rcode 0 v = ({res}) / {VDD}",
            f"bswing amp 0 v = {swing}",
            "boutp outp 0 v = 0.6 + 0.5 * v(amp) * sin(2 * pi * 4e9 * time)",
            "boutn outn 0 v = 0.6 - 0.5 * v(amp) * sin(2 * pi * 4e9 * time)",
            ".control", "set num_threads=1", *amplitude_control(TARGET, VDD), ".endc", ".end", ""]


def search(tmp_path, swing):
    return amplitude_result(run("\n".join(stand_in(swing)), tmp_path, "search"))


@needs_ngspice
def test_bias_then_resistor_code(tmp_path):
    # At res 840 bias 1 reads 0.696 V and bias 2 0.756 V, so step 1 ends at
    # bias 2, where at res 1023 it would end at bias 1 (0.769 V). Then
    # 0.42 + 0.0004 res = 0.72 at res 750.
    found = search(tmp_path, "0.3 + 0.06 * v(bcode) + 0.0004 * v(rcode)")
    assert found["failed"] == 0
    assert found["bias"] == 2
    assert abs(found["res"] - 750) <= 2
    assert found["swing_v"] == pytest.approx(TARGET, abs=0.002)
    assert [trial[:2] for trial in found["trials"][:4]] == [(7, STEP1_RES), (3, STEP1_RES), (1, STEP1_RES),
                                                           (2, STEP1_RES)]
    assert found["trials"][4][:2] == (2, 512)
    # the stand-in rings at 4 GHz: a factor of two or a miscounted cycle would show
    assert found["frequency_hz"] == pytest.approx(4e9, rel=1e-3)


@needs_ngspice
def test_start_codes_below_target_fail(tmp_path):
    found = search(tmp_path, "0.2 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert found["failed"] == 1
    assert (found["bias"], found["res"]) == (START_BIAS, START_RES)
    assert len(found["trials"]) == 1
    assert found["frequency_hz"] is None


@needs_ngspice
def test_start_trial_runs_at_the_step_one_code(tmp_path):
    # 0.779 V at bias 7, res 1023 but 0.706 V at res 840: the start trial fails
    found = search(tmp_path, "0.3 + 0.01 * v(bcode) + 0.0004 * v(rcode)")
    assert found["failed"] == 1
    assert [trial[:2] for trial in found["trials"]] == [(START_BIAS, STEP1_RES)]
    assert found["trials"][0][2] == pytest.approx(0.706, abs=0.002)
    assert (found["bias"], found["res"]) == (START_BIAS, START_RES)


@needs_ngspice
def test_weakest_bias_still_above_clears_every_resistor_bit(tmp_path):
    found = search(tmp_path, "0.8 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert (found["bias"], found["res"], found["failed"]) == (0, 0, 0)


@needs_ngspice
def test_search_time_covers_the_longest_search(tmp_path):
    # the start trial and three bias trials (7, 3, 1, 0), ten resistor trials
    # and the last reading all fit
    found = search(tmp_path, "0.8 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert [bias for bias, _, _ in found["trials"][:5]] == [7, 3, 1, 0, 0]
    assert len(found["trials"]) == 4 + 10 + 1
    assert amplitude_stop() > 0


@needs_ngspice
@pytest.mark.parametrize("lowest", [0, 1, 2, 3, 4, 5, 6, 7])
def test_bias_search_finds_the_lowest_code_above(tmp_path, lowest):
    # above the target from bias `lowest` up, at every resistor code; the
    # search takes the start trial and three more
    found = search(tmp_path, f"(v(bcode) > {lowest - 0.5}) * (0.75 + 0.0001 * v(rcode)) + 0.1")
    assert found["bias"] == lowest
    bias_trials = [bias for bias, res, _ in found["trials"] if res == STEP1_RES]
    assert bias_trials[0] == START_BIAS and len(bias_trials) == 4
    assert found["trials"][4][:2] == (lowest, 512)


def test_unfinished_or_missing_search_fails():
    with pytest.raises(SpiceError):
        amplitude_result("no search here")
    unfinished = "\n".join(["trial bias 7 res 840 swing 0.8", "amplitude_phase = 3", "amplitude_bias = 6",
                            "amplitude_res = 1023", "amplitude_failed = 0", "amplitude_swing = 0",
                            "amplitude_rise_first = 0", "amplitude_rise_second = 0", "amplitude_rise_last = 0"])
    with pytest.raises(SpiceError):
        amplitude_result(unfinished)
    # a finished search whose last crossings are out of order
    garbled = unfinished.replace("amplitude_phase = 3", "amplitude_phase = 4").replace(
        "amplitude_rise_second = 0", "amplitude_rise_second = 2e-9")
    with pytest.raises(SpiceError):
        amplitude_result(garbled)


# ------------------------------------------------------------------------------
# Trap frequency at another step
# ------------------------------------------------------------------------------

def trap_reading(frequency, step):
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def test_trap_frequency_known_answer():
    # a 4 GHz tank reads 3.9188 GHz at 20 ps and 3.9789 GHz at 10 ps
    assert trap_reading(4e9, 20e-12) == pytest.approx(3.9188e9, rel=1e-4)
    assert trap_reading(4e9, 10e-12) == pytest.approx(3.9789e9, rel=1e-4)
    assert trap_frequency(trap_reading(4e9, 20e-12), 20e-12, 10e-12) == pytest.approx(trap_reading(4e9, 10e-12),
                                                                                         rel=1e-9)
    assert trap_frequency(trap_reading(4e9, 20e-12), 20e-12, 1e-16) == pytest.approx(4e9, rel=1e-9)
    assert trap_frequency(3.9e9, 10e-12, 10e-12) == pytest.approx(3.9e9, rel=1e-12)


def test_trap_frequency_both_ways():
    # a coarser step reads lower, so the finer step's reading is higher, and back again
    fine = trap_frequency(3.93e9, 20e-12, 10e-12)
    assert fine > 3.93e9
    assert trap_frequency(fine, 10e-12, 20e-12) == pytest.approx(3.93e9, rel=1e-12)


def test_trap_frequency_out_of_range_fails():
    for frequency, step, reference in ((3.9e9, 0.0, 10e-12), (3.9e9, 20e-12, -1e-12), (-1e9, 20e-12, 10e-12),
                                       (30e9, 20e-12, 10e-12)):
        with pytest.raises(SpiceError):
            trap_frequency(frequency, step, reference)


@needs_ngspice
def test_trap_frequency_of_a_simulated_tank(tmp_path):
    # a lossless 4 GHz LC read at both steps agrees with the conversion
    readings = {}
    for step in (10e-12, 20e-12):
        deck = ["lossless tank", "l1 a 0 1n", "c1 a 0 {:.6e}".format(1 / ((2 * math.pi * 4e9) ** 2 * 1e-9)),
                ".ic v(a)=0.5", ".option method=trap", ".control", "set num_threads=1",
                f"tran {step:.3e} 20n 0 {step:.3e} uic",
                *crossing_lines("tank", "v(a)", "10n", "20n"),
                'echo "tank_fa = $&tank_fa"', 'echo "tank_fb = $&tank_fb"', 'echo "tank_fz = $&tank_fz"',
                ".endc", ".end", ""]
        found = measures(run("\n".join(deck), tmp_path, f"tank_{step:.0e}"), ["tank_fa", "tank_fb", "tank_fz"])
        readings[step] = crossing_frequency(found["tank_fa"], found["tank_fb"], found["tank_fz"])
    assert readings[20e-12] == pytest.approx(trap_reading(4e9, 20e-12), rel=2e-4)
    assert trap_frequency(readings[20e-12], 20e-12, 10e-12) == pytest.approx(readings[10e-12], rel=2e-4)


@needs_ngspice
@pytest.mark.parametrize("offset", [3e-12, 12e-12])
def test_crossings_with_a_crossing_just_after_the_window_start(tmp_path, offset):
    # meas skips a crossing 3 ps after `from` and reads one 12 ps after it some ps early
    frequency, first = 3.95e9, 5e-9 + offset
    delay = first - 19 / frequency
    deck = ["crossings", f"bsig s 0 v = sin(2 * pi * {frequency:.6e} * (time - {delay:.6e}))", "rs s 0 1k",
            ".control", "set num_threads=1", "tran 20p 9n 0 20p", "let sig = v(s)",
            *crossing_lines("x", "sig", "5n", "8n"),
            'echo "x_fa = $&x_fa"', 'echo "x_fb = $&x_fb"', 'echo "x_fz = $&x_fz"', ".endc", ".end", ""]
    found = measures(run("\n".join(deck), tmp_path, "crossings"), ["x_fa", "x_fb", "x_fz"])
    for name in ("x_fa", "x_fb", "x_fz"):
        cycles = (found[name] - first) * frequency
        assert cycles > 0.5 and abs(cycles - round(cycles)) / frequency < 0.2e-12
    assert found["x_fb"] - found["x_fa"] == pytest.approx(1 / frequency, abs=0.2e-12)
    assert crossing_frequency(found["x_fa"], found["x_fb"], found["x_fz"]) == pytest.approx(frequency, rel=1e-4)


# ------------------------------------------------------------------------------
# Swing reading at a coarse step
# ------------------------------------------------------------------------------

def swing_deck(signal, step):
    return ["swing reading", f"bsig s 0 v = {signal}", "rs s 0 1k", ".control", "set num_threads=1",
            f"tran {step:.3e} 12n 0 {step:.3e}", "let sig = v(s)", *swing_lines("sw", "sig", "9n", "12n"),
            "meas tran raw max sig from=9n to=12n", 'echo "sw = $&sw"', 'echo "raw_max = $&raw"',
            ".endc", ".end", ""]


@needs_ngspice
def test_swing_between_samples(tmp_path):
    # twelve samples a cycle, so every top falls at the same place between two
    step = 20e-12
    signal = f"0.7 * sin(2 * pi * {1 / (12 * step):.6e} * time)"
    found = measures(run("\n".join(swing_deck(signal, step)), tmp_path, "swing"), ["sw", "raw_max"])
    assert found["raw_max"] < 0.7 * 0.995
    assert found["sw"] == pytest.approx(0.7, rel=2e-3)


@needs_ngspice
@pytest.mark.parametrize("rising", [True, False])
def test_swing_of_a_ramped_envelope_both_ways(tmp_path, rising):
    # the envelope runs 0.6 to 0.8 V or back over the window, and the reading is the mean top
    step = 20e-12
    ramp = "(time - 9n) / 3n" if rising else "(12n - time) / 3n"
    frequency = 1 / (12.6 * step)
    signal = f"(0.6 + 0.2 * {ramp}) * sin(2 * pi * {frequency:.6e} * time)"
    found = measures(run("\n".join(swing_deck(signal, step)), tmp_path, "ramp"), ["sw"])
    time = np.linspace(9e-9, 12e-9, 300001)
    envelope = 0.6 + 0.2 * ((time - 9e-9) if rising else (12e-9 - time)) / 3e-9
    wave = envelope * np.sin(2 * np.pi * frequency * time)
    tops = wave[1:-1][(wave[1:-1] > wave[:-2]) & (wave[1:-1] >= wave[2:]) & (wave[1:-1] > 0)]
    assert found["sw"] == pytest.approx(tops.mean(), rel=2e-3)
    assert abs(found["sw"] - tops.max()) > 0.05


@needs_ngspice
def test_swing_without_tops_reads_the_largest_sample(tmp_path):
    found = measures(run("\n".join(swing_deck("0.3 + 0.01 * time / 1n", 20e-12)), tmp_path, "flat"), ["sw"])
    assert found["sw"] == pytest.approx(0.42, rel=1e-3)


# ------------------------------------------------------------------------------
# Stand-in fit
# ------------------------------------------------------------------------------

FIT = {"fit_capacitor_short": 30e-15, "fit_capacitor_long": 120e-15,
       "fit_resistor_short": 2000.0, "fit_resistor_long": 6000.0,
       "fit_lane_light": 170e-15, "fit_lane_search": 50e-15,
       "fit_comparator_peak_light": 300e-15, "fit_comparator_peak_search": 290e-15,
       "fit_comparator_reference_light": 310e-15, "fit_comparator_reference_search": 295e-15,
       "fit_converter_g": 1 / 3300.0, "fit_converter_b": 3.5e-5}


def test_stand_in_lengths_known_answer():
    found = stand_in_lengths(FIT)
    # 6 fF/um and 500 ohm/um through the origin
    assert found["lane_f"] == pytest.approx(150e-15, rel=1e-9)
    assert found["lane"] == pytest.approx(25e-6, rel=1e-9)
    assert found["comparator_peak_f"] == pytest.approx(40e-15, rel=1e-9)
    assert found["comparator_reference"] == pytest.approx(7.5e-6, rel=1e-9)
    # a series R and C with the admittance 303 uS + j 35 uS at 2 GHz
    admittance = 1 / (found["converter_ohm"] + 1 / (2j * math.pi * 2e9 * found["converter_f"]))
    assert admittance.real == pytest.approx(1 / 3300.0, rel=1e-9)
    assert admittance.imag == pytest.approx(3.5e-5, rel=1e-9)
    assert found["converter_r"] == pytest.approx(found["converter_ohm"] / 500.0 * 1e-6, rel=1e-9)
    assert found["converter_c"] == pytest.approx(found["converter_f"] / 6e-9, rel=1e-9)


def test_stand_in_lengths_garbled_fail():
    for name, value in (("fit_capacitor_long", 20e-15), ("fit_resistor_long", 1000.0),
                        ("fit_converter_b", -3.5e-5), ("fit_converter_g", 0.0), ("fit_lane_light", -200e-15),
                        ("fit_comparator_peak_search", 400e-15)):
        with pytest.raises(SpiceError):
            stand_in_lengths({**FIT, name: value})
    with pytest.raises(SpiceError):
        measures("fit_lane_light = 1e-13\n", FIT_NAMES)


# ------------------------------------------------------------------------------
# Search deck against the light deck
# ------------------------------------------------------------------------------

LIGHT = {"swing": 0.72, "frequency": 3.99e9}


def test_agreement_known_answer():
    figures = deck_agreement(LIGHT, {"swing": 0.72 * 1.0019, "frequency": 3.99e9 * 0.9985})
    assert figures["swing_pct"] == pytest.approx(0.19, abs=1e-9)
    assert figures["frequency_pct"] == pytest.approx(-0.15, abs=1e-9)


@pytest.mark.parametrize("quantity", ["swing", "frequency"])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_fails_on_either_reading_either_way(quantity, sign):
    search = {**LIGHT, quantity: LIGHT[quantity] * (1 + sign * 0.0021)}
    # the other reading differs too, by less
    other = "frequency" if quantity == "swing" else "swing"
    search[other] *= 1 - sign * 0.0015
    with pytest.raises(SpiceError, match=quantity):
        deck_agreement(LIGHT, search)
    # the same difference the other way round, light against search
    with pytest.raises(SpiceError, match=quantity):
        deck_agreement(search, LIGHT)


def test_agreement_garbled_reading_fails():
    with pytest.raises(SpiceError):
        deck_agreement(LIGHT, {"swing": 0.0, "frequency": 3.99e9})
    with pytest.raises(SpiceError):
        deck_agreement(LIGHT, {"swing": 0.72, "frequency": float("nan")})


def check_log(swings, periods):
    """Echo lines of a check run, the window before the last one first."""
    lines = []
    for k, (swing, period, end) in enumerate(zip(swings, periods, (36e-9, 39e-9))):
        first = end - 3e-9 + 0.1e-9
        count = int((end - first) / period)
        lines += [f"chk_{k}_swing = {swing}", f"chk_{k}_fa = {first:.9e}",
                  f"chk_{k}_fb = {first + period:.9e}", f"chk_{k}_fz = {first + count * period:.9e}"]
    return "\n".join(lines) + "\n"


def test_check_readings_known_answer():
    log = check_log((0.73, 0.72), (1 / 3.985e9, 1 / 3.99e9))
    found = check_readings(log, 10e-12)
    assert found["swing"] == 0.72
    assert found["frequency"] == pytest.approx(3.99e9, rel=1e-9)
    # the swing falls 10 mV and the frequency rises 5 MHz in 3 ns
    assert found["swing_slope_pct"] == pytest.approx(100 * (0.72 / 0.73 - 1) * 10 / 3, rel=1e-9)
    assert found["frequency_slope_hz"] == pytest.approx(5e6 * 10 / 3, rel=1e-6)
    # read at 20 ps, the same crossings stand for a higher frequency at 10 ps
    coarse = check_readings(log, 20e-12)
    assert coarse["frequency"] == pytest.approx(trap_frequency(3.99e9, 20e-12, 10e-12), rel=1e-9)


def test_check_readings_garbled_fail():
    log = check_log((0.73, 0.72), (1 / 3.99e9,) * 2)
    with pytest.raises(SpiceError):
        check_readings(log.replace("chk_1_fz", "chk_1_zz"), 10e-12)
    with pytest.raises(SpiceError):
        check_readings(log.replace("chk_1_swing = 0.72", "chk_1_swing = 0"), 10e-12)
    with pytest.raises(SpiceError):
        check_readings(check_log((0.73, 0.72), (1 / 3.99e9, -1 / 3.99e9)), 10e-12)


# ------------------------------------------------------------------------------
# Search deck fixture
# ------------------------------------------------------------------------------

def test_search_deck_sets_every_stand_in():
    text = (ROOT / "benches" / "amplitude_loads.sp").read_text()
    header = re.search(r"^\.subckt amplitude_loads .*\n(?:\+.*\n)*", text, re.MULTILINE).group(0)
    parameters = {word.split("=")[0] for word in header.split() if "=" in word}
    used = set(re.findall(r"\{(\w+)\}", text))
    env = SimpleNamespace(root=ROOT, vdd=VDD)
    lengths = dict.fromkeys(STAND_INS, 10e-6)
    body = "\n".join(search_deck_lines(env, lengths))
    instance = re.search(r"^xloads .*$", body, re.MULTILINE).group(0)
    given = {word.split("=")[0] for word in instance.split() if "=" in word}
    assert parameters == used == given == set(STAND_INS)

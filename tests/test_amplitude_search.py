# ------------------------------------------------------------------------------
# test_amplitude_search.py    Calibration searches of the loop bench
# ------------------------------------------------------------------------------

import shutil

import pytest

from osarq import codes
from osarq.loopbench import amplitude_control, amplitude_result, amplitude_stop, START_BIAS, START_RES
from osarq.spice import SpiceError, run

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
            "boutp outp 0 v = 0.6 + 0.5 * v(amp) * sin(2 * pi * 1e9 * time)",
            "boutn outn 0 v = 0.6 - 0.5 * v(amp) * sin(2 * pi * 1e9 * time)",
            ".control", "set num_threads=1", *amplitude_control(TARGET, VDD), ".endc", ".end", ""]


def search(tmp_path, swing):
    return amplitude_result(run("\n".join(stand_in(swing)), tmp_path, "search"))


@needs_ngspice
def test_bias_then_resistor_code(tmp_path):
    # 0.709 V at bias 0 is below 0.72 V, so bias 1; then 0.36 + 0.0004 res = 0.72 at res 900
    found = search(tmp_path, "0.3 + 0.06 * v(bcode) + 0.0004 * v(rcode)")
    assert found["failed"] == 0
    assert found["bias"] == 1
    assert abs(found["res"] - 900) <= 2
    assert found["swing_v"] == pytest.approx(TARGET, abs=0.002)
    assert found["trials"][0][:2] == (START_BIAS, START_RES)
    # the stand-in rings at 1 GHz: a factor of two or a miscounted cycle would show
    assert found["frequency_hz"] == pytest.approx(1e9, rel=1e-3)


@needs_ngspice
def test_start_codes_below_target_fail(tmp_path):
    found = search(tmp_path, "0.2 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert found["failed"] == 1
    assert (found["bias"], found["res"]) == (START_BIAS, START_RES)
    assert len(found["trials"]) == 1
    assert found["frequency_hz"] is None


@needs_ngspice
def test_weakest_bias_still_above_clears_every_resistor_bit(tmp_path):
    found = search(tmp_path, "0.8 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert (found["bias"], found["res"], found["failed"]) == (0, 0, 0)


@needs_ngspice
def test_search_time_covers_the_longest_search(tmp_path):
    # eight bias trials, ten resistor trials and the last reading all fit
    found = search(tmp_path, "0.8 + 0.01 * v(bcode) + 0.0001 * v(rcode)")
    assert len(found["trials"]) == 8 + 10 + 1
    assert amplitude_stop() > 0


def test_unfinished_or_missing_search_fails():
    with pytest.raises(SpiceError):
        amplitude_result("no search here")
    unfinished = "\n".join(["trial bias 7 res 1023 swing 0.8", "amplitude_phase = 3", "amplitude_bias = 6",
                            "amplitude_res = 1023", "amplitude_failed = 0", "amplitude_swing = 0",
                            "amplitude_rise_first = 0", "amplitude_rise_second = 0", "amplitude_rise_last = 0"])
    with pytest.raises(SpiceError):
        amplitude_result(unfinished)
    # a finished search whose last crossings are out of order
    garbled = unfinished.replace("amplitude_phase = 3", "amplitude_phase = 4").replace(
        "amplitude_rise_second = 0", "amplitude_rise_second = 2e-9")
    with pytest.raises(SpiceError):
        amplitude_result(garbled)

# ------------------------------------------------------------------------------
# test_spice.py    Log parsing of the command benches
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from osarq.loopbench import agreement, cycle_log, tdc_calibration
from osarq.spice import SpiceError, cpu_seconds, failed, measures, run

LOG = """
Circuit: dco open loop
t_a0                =  7.512345e-09
t_z0 = 1.249876e-08
t_a0 = 7.6e-09
Total analysis time (seconds) = 12.5
process CPU time (seconds) = 9.25
"""


def test_measures_takes_the_last_value_of_each_name():
    found = measures(LOG, ["t_a0", "t_z0"])
    assert found["t_a0"] == pytest.approx(7.6e-9, rel=1e-9)
    assert found["t_z0"] == pytest.approx(1.249876e-8, rel=1e-9)


def test_missing_measure_fails():
    with pytest.raises(SpiceError):
        measures(LOG, ["t_b0"])


def test_cpu_seconds_is_the_process_time_never_the_analysis_time():
    assert cpu_seconds(LOG) == pytest.approx(9.25)
    with pytest.raises(SpiceError):
        cpu_seconds("no time here")
    with pytest.raises(SpiceError):
        cpu_seconds("Total analysis time (seconds) = 12.5\n")


def test_pauses_at_breakpoints_are_not_failures():
    paused = "1 : condition met: stop  when time = 2.4e-08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert not failed(paused)
    assert failed(paused + "simulation interrupted\n")
    assert failed("tran simulation interrupted\n")
    assert failed(paused + "Simulation interrupted due to error!\n")
    assert failed("Error: timestep too small\n")
    assert not failed("Warning: singular matrix:  check nodes xip.xtdc.start37 and xip.ck0\n")
    assert failed("singular matrix: check nodes a and b\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_reports_the_process_cpu_and_fails_a_broken_deck(tmp_path):
    log = run("rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 20n\n.endc\n.end\n", tmp_path, "rc")
    assert 0 <= cpu_seconds(log) < 60
    with pytest.raises(SpiceError):
        run("broken\nv1 a 0 1\nxq a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "broken")


def test_cycle_log_reads_cycles_and_rejects_garbage(tmp_path):
    path = tmp_path / "logic_cycles.txt"
    path.write_text("cycle 2874.998 ps count 19 fine 352\ncycle 10874.983 ps count 21 fine 360\n")
    rows = cycle_log(path)
    assert rows.shape == (2, 3)
    assert rows[1, 0] == pytest.approx(10874.983e-12, rel=1e-9)
    assert list(rows[:, 1]) == [19, 21] and list(rows[:, 2]) == [352, 360]
    path.write_text("cycle 2874.998 ps count 19 fine 352\ncycle 10874.983 ps count x fine 360\n")
    with pytest.raises(SpiceError):
        cycle_log(path)
    with pytest.raises(SpiceError):
        cycle_log(tmp_path / "absent.txt")


def test_tdc_calibration_scales_to_register_units():
    tdc = tdc_calibration({0: 22.0, 1: 20.5, 2: 34.5, 3: 3.25})
    assert tdc["zero"] == 328
    assert tdc["period"] == 500
    assert tdc["lock_delay"] * 1e12 == pytest.approx(1.5 * 250 / 31.25, abs=1e-6)
    earlier = tdc_calibration({0: 19.0, 1: 20.5, 2: 34.5, 3: 3.25})
    assert earlier["lock_delay"] * 1e12 == pytest.approx(-1.5 * 250 / 31.25, abs=1e-6)
    longer = tdc_calibration({0: 20.5, 1: 20.5, 2: 40.5, 3: 3.25})
    assert longer["period"] == 596
    with pytest.raises(SpiceError):
        tdc_calibration({0: 20.5, 1: 20.5, 2: 3.25, 3: 34.5})


def test_tdc_calibration_for_the_model_takes_the_period_alone():
    tdc = tdc_calibration({2: 34.5, 3: 3.25})
    assert tdc["period"] == 500
    assert "zero" not in tdc and "lock_delay" not in tdc
    with pytest.raises(SpiceError):
        tdc_calibration({1: 20.5, 2: 34.5, 3: 3.25})
    with pytest.raises(SpiceError):
        tdc_calibration({0: 20.5, 2: 34.5, 3: 3.25})
    with pytest.raises(SpiceError):
        tdc_calibration({0: 20.5, 1: 20.5, 2: 34.5})


def test_agreement_is_the_worst_difference_of_either_sign():
    model = np.array([-100.0, -90.0, -80.0, -70.0]) * 1e-12
    measured = model + np.array([0.0, 5.0, -12.0, 3.0]) * 1e-12
    assert agreement(model, measured, 100e-12) == pytest.approx(12.0)
    measured = model + np.array([0.0, -12.0, 5.0, 3.0]) * 1e-12
    assert agreement(model, measured, 100e-12) == pytest.approx(12.0)
    with pytest.raises(Exception):
        agreement(model[:2], measured[:2], 100e-12)


def test_run_fails_on_errors_but_counts_shim_reversals(tmp_path):
    from osarq.spice import FATAL, SHIM_REVERSAL, shim_reversals
    log = ("Error: time reversal (2.25e-09->2.243237661e-09) in Icarus Shim VPI!\n"
           "Error: time reversal (1.025e-08->1.024310189e-08) in Icarus Shim VPI!\n")
    assert shim_reversals(log) == 2
    assert not FATAL.search(SHIM_REVERSAL.sub("", log))
    assert FATAL.search(SHIM_REVERSAL.sub("", log + "Error: unknown subckt: x1\n"))
    assert FATAL.search(SHIM_REVERSAL.sub("", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"))


def test_window_frequency_from_crossings():
    from osarq.loopbench import window_frequency
    period = 1 / 4.0e9
    first = 16e-9
    settled = first + 17 * period
    assert window_frequency(first, settled, settled + 2 * period) == pytest.approx(4.0e9, rel=1e-9)
    slower = 1 / 3.9e9
    assert window_frequency(first, first + 17 * slower, first + 19 * slower) == pytest.approx(3.9e9, rel=1e-9)


def test_window_frequency_ignores_a_distorted_first_cycle():
    from osarq.loopbench import window_frequency
    period = 1 / 4.0e9
    first = 16e-9
    settled = first + 0.9 * period + 17 * period
    frequency = window_frequency(first, settled, settled + 2 * period)
    assert frequency == pytest.approx(18 / (settled - first), rel=1e-9)


def test_window_frequency_rejects_disordered_crossings():
    from osarq.loopbench import window_frequency
    with pytest.raises(SpiceError):
        window_frequency(20e-9, 16e-9, 16.5e-9)
    with pytest.raises(SpiceError):
        window_frequency(16e-9, 16.5e-9, 17e-9)


def test_transistor_run_must_start_in_lock_and_correct():
    from osarq.loopbench import transistor_agrees
    good = {"lock_drift_ps": 3.0, "reference_edges": 10, "feedback_edges": 10,
            "fine_correction": -40.0, "first_deviation_ps": -100.0, "last_deviation_ps": -55.0}
    assert transistor_agrees(good)
    assert not transistor_agrees({**good, "lock_drift_ps": -60.0})
    assert not transistor_agrees({**good, "feedback_edges": 9})
    assert not transistor_agrees({**good, "fine_correction": 12.0})
    assert not transistor_agrees({**good, "last_deviation_ps": -120.0})

# ------------------------------------------------------------------------------
# test_logic_model.py    Loop formed from the logic's K and the plant
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from osarq.logicbench import true_values
from osarq.modelbench import held_lock, logic_loop, say_logic_model
from osarq.plant import corner_parameters

ROOT_SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def trial(parameters, k_scale):
    true = true_values(parameters, parameters.coarse_4g, 7, 1023)
    registers = {"coarse": parameters.coarse_4g, "bias": 7, "res": 1023, "k": round(16 * true["k"] * k_scale)}
    return {"registers": registers}


@pytest.mark.parametrize("scale", [1.0, 2.0, 0.5])
def test_loop_gain_follows_the_logic_k(scale):
    parameters = corner_parameters("tt")
    loop, _ = logic_loop(parameters, trial(parameters, scale))
    assert loop.gain == pytest.approx(scale, rel=0.01)
    assert loop.proportional_lag == 2


def test_slower_tdc_step_raises_the_gain():
    fine = corner_parameters("tt", step_ps=10.0)
    coarse = corner_parameters("tt", step_ps=12.0)
    k = trial(fine, 1.0)
    loop_fine, _ = logic_loop(fine, k)
    loop_coarse, _ = logic_loop(coarse, k)
    assert loop_fine.gain == pytest.approx(1.0, rel=0.01)
    assert loop_coarse.gain == pytest.approx(10.0 / 12.0, rel=0.01)


def test_every_bandwidth_bound_is_printed(capsys):
    say_logic_model({"bandwidth_nominal_mhz": (1.5, 1.7), "peaking_nominal_db": 0.7,
                     "bandwidth_kdco_0.88_mhz": (1.3, 1.9), "peaking_kdco_0.88_db": 0.4,
                     "lock_time_us": 12.5, "cpu_s_logic": 3.0})
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("bandwidth_mhz")] == [
        "bandwidth_mhz = 1.5", "bandwidth_mhz = 1.7", "bandwidth_mhz = 1.3", "bandwidth_mhz = 1.9"]
    assert [line for line in lines if line.startswith("peaking_db")] == ["peaking_db = 0.7", "peaking_db = 0.4"]
    assert "lock_time_us = 12.5" in lines
    assert "bandwidth_nominal_low_mhz = 1.5" in lines
    assert not any(line.startswith("cpu_s_logic") for line in lines)


def lock(lock_us, lost, checks):
    return {"lock_us": lock_us, "lost_after_lock": lost, "checks_after_lock": checks}


def test_lost_and_unchecked_locks_are_counted():
    results = [lock(15.0, False, 1), lock(16.0, True, 1), lock(17.0, False, 0), lock(None, False, 0)]
    assert held_lock(results) == (1, 1)
    assert held_lock(list(reversed(results))) == (1, 1)
    assert held_lock([lock(15.0, False, 2)]) == (0, 0)


def test_a_lock_without_its_record_fails():
    with pytest.raises(KeyError):
        held_lock([{"lock_us": 15.0}])


# ------------------------------------------------------------------------------
# Phase lengths from the sequencer's state changes
# ------------------------------------------------------------------------------

def test_phase_cycles_known_answer():
    import importlib.util
    spec = importlib.util.spec_from_file_location("phase_lengths", ROOT_SCRIPTS / "phase_lengths.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    # start-up 0..32, calibration 32..380, band 380..500, recalibration 500..850,
    # band again 850..900, then a state that starts after the lock is left out
    states = [(0, 1), (32, 2), (380, 3), (500, 4), (850, 3), (900, 5), (1200, 9)]
    assert module.phase_cycles(states, 1100) == {1: 32, 2: 348, 3: 170, 4: 350, 5: 200}
    # a state cut by the lock counts up to the lock only
    assert module.phase_cycles([(0, 1), (10, 2)], 25) == {1: 10, 2: 15}
    for bad in (([], 100), ([(0, 1)], None), ([(0, 1), (50, 2), (40, 3)], 100)):
        with pytest.raises(ValueError):
            module.phase_cycles(*bad)

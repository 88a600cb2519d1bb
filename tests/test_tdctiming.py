# ------------------------------------------------------------------------------
# test_tdctiming.py    TDC conversion timing against known edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from osarq.tdctiming import NODES, TimingError, conversion_timing

VDD = 1.2
TIME = np.arange(0.0, 30e-9, 5e-12)


def pulses(rises, width=2e-9):
    """A 0 to VDD wave high for `width` after each rise, 30 ps ramps."""
    wave = np.zeros_like(TIME)
    for rise in rises:
        wave = np.maximum(wave, np.clip((TIME - rise) / 30e-12, 0, 1) * np.clip((rise + width - TIME) / 30e-12 + 1, 0, 1))
    return TIME, VDD * wave


def waves(start_clk=9.7e-9, stop_clk=10.75e-9, done=None, rearm=None, release=None):
    later = max(start_clk, stop_clk)
    done = later + 2.0e-9 if done is None else done
    rearm = later + 4.5e-9 if rearm is None else rearm
    release = later + 0.3e-9 if release is None else release
    return {"ref": pulses([1e-9, 9e-9, 17e-9]), "fbr": pulses([2e-9, 10.25e-9, 18.5e-9]),
            "xtdc.start_clk": pulses([1.7e-9, start_clk, 17.7e-9]),
            "xtdc.stop_clk": pulses([2.5e-9, stop_clk, 19e-9]),
            "done": pulses([4.5e-9, done], 1e-9),
            "xtdc.reset_n": pulses([0.3e-9, 7e-9, rearm], 0.5e-9),
            "xtdc.pd_rst_n": pulses([0.3e-9, 2.8e-9, release], 0.1e-9),
            "xtdc.pd_up": pulses([1.9e-9, start_clk + 0.15e-9], 0.6e-9),
            "xtdc.pd_up_late": pulses([2.1e-9, start_clk + 0.35e-9], 0.6e-9)}


def test_delays_and_windows_of_a_known_cycle():
    figures = conversion_timing(waves(), VDD)
    assert figures["start_delay_ps"] == pytest.approx(700.0, abs=1.0)
    assert figures["stop_delay_ps"] == pytest.approx(500.0, abs=1.0)
    assert figures["done_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["rearm_ps"] == pytest.approx(4500.0, abs=1.0)
    assert figures["pfd_release_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["sign_delay_ps"] == pytest.approx(200.0, abs=1.0)


def test_windows_run_from_the_later_line_edge_in_either_order():
    stop_later = conversion_timing(waves(9.7e-9, 10.75e-9, done=12.75e-9, rearm=14.75e-9), VDD)
    start_later = conversion_timing(waves(11.25e-9, 10.75e-9, done=12.75e-9, rearm=14.75e-9), VDD)
    assert stop_later["done_ps"] == pytest.approx(2000.0, abs=1.0)
    assert start_later["done_ps"] == pytest.approx(1500.0, abs=1.0)
    assert start_later["rearm_ps"] == pytest.approx(3500.0, abs=1.0)
    assert start_later["pfd_release_ps"] == pytest.approx(300.0, abs=1.0)
    assert start_later["start_delay_ps"] == pytest.approx(2250.0, abs=1.0)


def test_a_missing_node_or_edge_fails():
    partial = waves()
    del partial["done"]
    with pytest.raises(TimingError, match="done"):
        conversion_timing(partial, VDD)
    no_load = waves()
    no_load["done"] = pulses([4.5e-9])
    with pytest.raises(TimingError, match="load strobe"):
        conversion_timing(no_load, VDD)
    flat = waves()
    flat["xtdc.stop_clk"] = (TIME, np.zeros_like(TIME))
    with pytest.raises(TimingError, match="rising edges"):
        conversion_timing(flat, VDD)


def test_a_garbled_wave_fails():
    garbled = waves()
    garbled["fbr"] = (TIME[::-1], garbled["fbr"][1])
    with pytest.raises(TimingError):
        conversion_timing(garbled, VDD)


def test_every_node_is_read():
    assert set(waves()) == set(NODES)

# ------------------------------------------------------------------------------
# test_loopsupply.py    Supply split, power averaging and lock checks
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from osarq.loopsupply import (BLOCKS, PowerError, check_frequency, check_unsaturated, frequency_and_slope,
                              group_power, logic_figures, mean_power, power_total, split_top, whole_cycles,
                              window_readings, write_split_top)

TOP = Path(__file__).resolve().parent.parent / "analog" / "osarq.sp"

T_REF = 8e-9
VDD = 1.2


def uneven_time(stop, points=4001, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points - 1)
    return np.concatenate([[0.0], np.cumsum(steps) * stop / steps.sum()])


# ------------------------------------------------------------------------------
# Average over whole cycles
# ------------------------------------------------------------------------------

def test_ripple_averages_out_over_whole_cycles():
    time = uneven_time(5 * T_REF)
    current = -(10e-3 + 4e-3 * np.sin(2 * np.pi * time / T_REF) + 2e-3 * np.sin(2 * np.pi * 32 * time / T_REF))
    assert mean_power(time, current, VDD, T_REF, 4 * T_REF) == pytest.approx(12e-3, rel=2e-3)


def test_half_cycle_window_is_not_the_mean():
    time = uneven_time(5 * T_REF)
    current = -(10e-3 + 4e-3 * np.sin(2 * np.pi * time / T_REF))
    whole = mean_power(time, current, VDD, T_REF, 2 * T_REF)
    half = mean_power(time, current, VDD, T_REF, 1.5 * T_REF)
    assert whole == pytest.approx(12e-3, rel=2e-3)
    assert half > whole * 1.1


def test_factor_two_in_current_or_supply_shows():
    time = uneven_time(2 * T_REF)
    current = np.full(time.size, -5e-3)
    assert mean_power(time, current, VDD, 0.0, T_REF) == pytest.approx(6e-3, rel=1e-9)
    assert mean_power(time, 2 * current, VDD, 0.0, T_REF) == pytest.approx(12e-3, rel=1e-9)
    assert mean_power(time, current, VDD / 2, 0.0, T_REF) == pytest.approx(3e-3, rel=1e-9)


def test_source_current_sign():
    time = uneven_time(2 * T_REF)
    delivering = np.full(time.size, -5e-3)
    assert mean_power(time, delivering, VDD, 0.0, T_REF) > 0
    assert mean_power(time, -delivering, VDD, 0.0, T_REF) < 0


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 0.0, -2.0, -2.0])
    # from 0.5 to 2.5 the current ramps from 0 to -2 between 1 and 2
    assert mean_power(time, current, 1.0, 0.5, 2.5) == pytest.approx((1.0 + 1.0) / 2.0)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 2.0),
    ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 0.5),
    ([0.0], [1.0], 0.0, 0.0),
])
def test_garbled_current_fails(time, current, start, stop):
    with pytest.raises(PowerError):
        mean_power(np.array(time), np.array(current), VDD, start, stop)


def test_whole_cycles_from_reference_edges():
    edges = 70e-9 + T_REF * np.arange(6)
    assert whole_cycles(edges, 1, 5, T_REF) == (edges[1], edges[5])
    with pytest.raises(PowerError):
        whole_cycles(edges[:5], 1, 5, T_REF)
    skipped = np.delete(edges, 3)
    with pytest.raises(PowerError):
        whole_cycles(skipped, 1, 4, T_REF)
    with pytest.raises(PowerError):
        whole_cycles(edges, 1, 5, 2 * T_REF)


# ------------------------------------------------------------------------------
# Lock checks
# ------------------------------------------------------------------------------

def test_frequency_and_slope():
    steady = 1e-9 + np.arange(200) / 4.0e9
    frequency, slope = frequency_and_slope(steady, 2e-9, 40e-9)
    assert frequency == pytest.approx(4.0e9, rel=1e-9)
    assert abs(slope) < 1e3
    # frequency rising 1 MHz a ns
    rate = 1e6 / 1e-9
    times = [0.0]
    while times[-1] < 50e-9:
        times.append(times[-1] + 1.0 / (4.0e9 + rate * times[-1]))
    frequency, slope = frequency_and_slope(np.array(times), 10e-9, 40e-9)
    assert slope == pytest.approx(rate, rel=0.02)
    _, falling = frequency_and_slope(-np.array(times[::-1]), -40e-9, -10e-9)
    assert falling == pytest.approx(-rate, rel=0.02)
    with pytest.raises(PowerError):
        frequency_and_slope(steady, 100e-9, 200e-9)


@pytest.mark.parametrize("measured, passes", [(4.0035e9, True), (3.9965e9, True),
                                              (4.0045e9, False), (3.9955e9, False),
                                              (2.0e9, False), (float("nan"), False)])
def test_frequency_within_a_tenth_of_a_percent(measured, passes):
    if passes:
        check_frequency("DCO", measured, 4.0e9)
    else:
        with pytest.raises(PowerError):
            check_frequency("DCO", measured, 4.0e9)


def test_window_readings_are_one_cycle_late():
    start = 100e-9
    log = np.array([[start + 0.4e-9 + k * T_REF, 40 - k, 147 + k] for k in range(-1, 5)])
    counts, fine = window_readings(log, start, start + 3 * T_REF, T_REF)
    assert counts.tolist() == [39, 38, 37] and fine.tolist() == [148, 149, 150]
    with pytest.raises(PowerError):
        window_readings(log, 500e-9, 524e-9, T_REF)
    with pytest.raises(PowerError):
        window_readings(log[:, :2], start, start + 3 * T_REF, T_REF)


@pytest.mark.parametrize("counts, passes", [([21, 22, 20, 12], True), ([1, 39, 21, 21], True),
                                            ([21, 21, 40, 21], False), ([0, 21, 21, 21], False),
                                            ([21, 25, 21], False), ([21, 21, 21, 41], False)])
def test_readings_inside_the_range(counts, passes):
    if passes:
        check_unsaturated(counts, 4, 40)
    else:
        with pytest.raises(PowerError):
            check_unsaturated(counts, 4, 40)


LOGIC_GOOD = """window_cycles = 256
window_count_low = 19
window_count_high = 21
window_fine_low = 430
window_fine_high = 464
zero_steps = 20.000
logic_pins_vcd = 56626
logic_pins_unannotated = 0
logic_cells = 16054
logic_flops = 2359
logic_cell_mw = 16.802667
logic_clock_pins_pf = 7.39015
logic_clock_net_mw = 1.330227
logic_mw = 18.132894
"""


def test_logic_figures_read():
    figures = logic_figures(LOGIC_GOOD)
    assert figures["logic_mw"] == pytest.approx(18.132894)
    assert figures["logic_flops"] == 2359


@pytest.mark.parametrize("old, new", [
    ("logic_mw = 18.132894\n", ""),
    ("logic_mw = 18.132894", "logic_mw = 18.13.2894"),
    ("logic_mw = 18.132894", "logic_mw = 36.265788"),
    ("logic_clock_net_mw = 1.330227\n", ""),
    ("logic_pins_unannotated = 0", "logic_pins_unannotated = 12"),
    ("window_count_high = 21", "window_count_high = 40"),
    ("window_count_low = 19", "window_count_low = 0"),
    ("logic_mw = 18.132894", "logic_mw = 0"),
])
def test_logic_figures_fail(old, new):
    with pytest.raises(PowerError):
        logic_figures(LOGIC_GOOD.replace(old, new))


def test_logic_figures_empty_fails():
    with pytest.raises(PowerError):
        logic_figures("")


# ------------------------------------------------------------------------------
# Split top level and deck
# ------------------------------------------------------------------------------

def test_every_supplied_instance_gets_its_port():
    text, ports = split_top(TOP.read_text())
    assert [block for _, _, block in ports] == list(BLOCKS)
    supplies = {block: supply for _, supply, block in ports}
    assert supplies["dco"] == "vdda" and supplies["lane_driver"] == "vddc" and supplies["tdc"] == "vddd"
    lines = text.splitlines()
    assert lines[0] == ".subckt osarq_split"
    for line in lines:
        words = line.split()
        if words and words[0].startswith("x"):
            assert not {"vdda", "vddc", "vddd"} & set(words[1:]), line
    assert sum(line.split()[:1] == ["xli3"] and "vddc_lane_driver" in line for line in lines) == 1


def test_unknown_block_on_a_supply_fails():
    text = TOP.read_text().replace(".ends osarq", "xnew a b vdda vss sg13g2_inv_1\n.ends osarq")
    with pytest.raises(PowerError):
        split_top(text)
    text = TOP.read_text().replace(".ends osarq", "cdec vdda vss 1p\n.ends osarq")
    with pytest.raises(PowerError):
        split_top(text)


def test_missing_instance_fails():
    text = "\n".join(line for line in TOP.read_text().splitlines() if not line.startswith("xtdc"))
    with pytest.raises(PowerError):
        split_top(text)


def test_split_copy_is_written_with_its_generator(tmp_path):
    path, ports = write_split_top(TOP, tmp_path / "run")
    text = path.read_text()
    assert text.startswith("* osarq_split.sp    generated by osarq/loopsupply.py from osarq.sp")
    assert ".subckt osarq_split" in text and len(ports) == len(BLOCKS)


def test_groups_sum_their_blocks():
    ports = [("vdda_dco", "vdda", "dco"), ("vdda_bias", "vdda", "bias"), ("vddc_divider", "vddc", "divider")]
    totals = group_power({"vdda_dco": 4e-3, "vdda_bias": 1e-3, "vddc_divider": 5e-3}, ports)
    assert totals == {"vdda": pytest.approx(5e-3), "vddc": pytest.approx(5e-3), "vddd": 0.0}


def test_total_of_blocks_and_logic():
    ports = [("vdda_dco", "vdda", "dco"), ("vddc_divider", "vddc", "divider"), ("vddd_tdc", "vddd", "tdc")]
    power = {"vdda_dco": 5e-3, "vddc_divider": 4e-3, "vddd_tdc": 0.2e-3}
    assert power_total(power, ports, 18.0) == pytest.approx(27.2)
    assert power_total(power, ports, 0.0) == pytest.approx(9.2)


def test_a_block_that_drops_out_fails():
    ports = [("vdda_dco", "vdda", "dco"), ("vddd_tdc", "vddd", "tdc")]
    with pytest.raises(PowerError):
        power_total({"vdda_dco": 5e-3}, ports, 18.0)
    with pytest.raises(PowerError):
        power_total({"vdda_dco": 5e-3, "vddd_tdc": float("nan")}, ports, 18.0)
    with pytest.raises(PowerError):
        power_total({}, [], 18.0)


# ------------------------------------------------------------------------------
# Window figures of the transistor run
# ------------------------------------------------------------------------------

FIRST_REF = 70e-9


def transistor_probe(folder, ports, dco_hz=4.0e9, swing=0.7, current_scale=1.0):
    """Supply probe, tank, FB and cycle log of a run in lock, REF later by 100 ps from edge 2."""
    from osarq.loopbench import T_REF as PERIOD
    time = np.arange(0.0, FIRST_REF + 10 * PERIOD, 5e-12)
    reference = FIRST_REF + PERIOD * np.arange(10) + np.where(np.arange(10) >= 2, 100e-12, 0.0)
    phase = time - FIRST_REF - np.where(time > FIRST_REF + 1.5 * PERIOD, 100e-12, 0.0)
    ref = np.where((phase >= 0) & (phase % PERIOD < PERIOD / 2), VDD, 0.0)
    columns = [ref] + [np.full(time.size, -(k + 1) * 1e-3 * current_scale) for k in range(len(ports))]
    np.savetxt(folder / "probe.txt.supply", np.column_stack([c for column in columns for c in (time, column)]))
    tank = 0.5 * swing * np.sin(2 * np.pi * dco_hz * time)
    fb = np.where((time * dco_hz / 32) % 1 < 0.5, VDD, 0.0)
    inner = {"outp": (time, 0.6 + tank), "outn": (time, 0.6 - tank), "fb": (time, fb)}
    cycles = np.array([[edge + 0.3e-9, 21, 500] for edge in reference])
    return reference, inner, cycles


def supply_run(tmp_path, **kwargs):
    from types import SimpleNamespace
    from osarq.loopbench import supply_figures
    _, ports = split_top(TOP.read_text())
    reference, inner, cycles = transistor_probe(tmp_path, ports, **kwargs)
    figures = supply_figures(SimpleNamespace(vdd=VDD), tmp_path, Path("probe.txt"), ports, reference, inner, cycles)
    return figures, ports


def test_window_figures_known_answer(tmp_path):
    figures, ports = supply_run(tmp_path)
    assert figures["power_window_start_ns"] == pytest.approx(1e9 * (FIRST_REF + 5 * T_REF + 100e-12))
    assert figures["power_window_stop_ns"] - figures["power_window_start_ns"] == pytest.approx(32.0)
    assert figures["power_window_dco_ghz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["power_window_swing_first_v"] == pytest.approx(0.7, rel=2e-3)
    assert abs(figures["power_window_swing_slope_pct_per_10ns"]) < 0.05
    assert figures["power_window_count_low"] == 21 and figures["power_window_fine_high"] == 500
    for k, (_, _, block) in enumerate(ports):
        assert figures[f"power_{block}_mw"] == pytest.approx(1.2 * (k + 1), rel=1e-6)
    assert figures["power_window_dco_first_cycle_mw"] == pytest.approx(figures["power_dco_mw"], rel=1e-6)
    total = 1.2 * sum(range(1, len(ports) + 1))
    assert figures["power_analog_mw"] == pytest.approx(total, rel=1e-6)
    assert sum(figures[f"power_{supply}_mw"] for supply in ("vdda", "vddc", "vddd")) == pytest.approx(total)


def test_window_figures_double_current_doubles_power(tmp_path):
    figures, _ = supply_run(tmp_path, current_scale=2.0)
    assert figures["power_dco_mw"] == pytest.approx(2.4, rel=1e-6)


def test_window_out_of_lock_gives_no_total(tmp_path):
    figures, _ = supply_run(tmp_path, dco_hz=4.01e9)
    assert figures["power_window_dco_error_pct"] == pytest.approx(0.25, rel=1e-3)
    assert "power_analog_mw" not in figures


def test_window_garbled_probe_fails(tmp_path):
    from osarq.waveform import WaveformError
    _, ports = split_top(TOP.read_text())
    reference, inner, cycles = transistor_probe(tmp_path, ports)
    probe = tmp_path / "probe.txt.supply"
    probe.write_text(probe.read_text().replace(" ", " x", 1))
    from types import SimpleNamespace
    from osarq.loopbench import supply_figures
    with pytest.raises(WaveformError):
        supply_figures(SimpleNamespace(vdd=VDD), tmp_path, Path("probe.txt"), ports, reference, inner, cycles)
    probe.unlink()
    with pytest.raises(WaveformError):
        supply_figures(SimpleNamespace(vdd=VDD), tmp_path, Path("probe.txt"), ports, reference, inner, cycles)

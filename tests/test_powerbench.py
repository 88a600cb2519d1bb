# ------------------------------------------------------------------------------
# test_powerbench.py    Power averaging, lock checks and the split top level
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from osarq.powerbench import (BLOCKS, TOP, PowerError, check_frequency, check_readings, frequency_and_slope,
                              group_power, logic_figures, mean_power, power_deck, split_top, whole_cycles,
                              window_readings)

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
    assert whole_cycles(edges, 1, 5) == (edges[1], edges[5])
    with pytest.raises(PowerError):
        whole_cycles(edges[:5], 1, 5)
    skipped = np.delete(edges, 3)
    with pytest.raises(PowerError):
        whole_cycles(skipped, 1, 4)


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
    counts, fine = window_readings(log, start, start + 3 * T_REF)
    assert counts.tolist() == [39, 38, 37] and fine.tolist() == [148, 149, 150]
    with pytest.raises(PowerError):
        window_readings(log, 500e-9, 524e-9)
    with pytest.raises(PowerError):
        window_readings(log[:, :2], start, start + 3 * T_REF)


@pytest.mark.parametrize("counts, passes", [([21, 22, 20], True), ([18, 21, 23], True),
                                            ([21, 21, 40], False), ([0, 21, 21], False),
                                            ([21, 25], False), ([21, 21, 24.5], False)])
def test_readings_near_the_zero(counts, passes):
    if passes:
        check_readings(counts, 20.875, len(counts))
    else:
        with pytest.raises(PowerError):
            check_readings(counts, 20.875, 3)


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
    assert lines[0] == ".subckt osarq_power"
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


def test_deck_moves_onto_the_split_top():
    _, ports = split_top(TOP.read_text())
    deck = "\n".join(["title", f".include {TOP}", "vdda vdda 0 1.2",
                      "xip ref a b vdda vddc vddd 0 osarq", ".control", "wrdata old v(a)", ".endc", ".end"])
    out = power_deck(deck, "/run/osarq_power.sp", ports, VDD, "probe.txt").splitlines()
    assert ".include /run/osarq_power.sp" in out and f".include {TOP}" not in out
    assert "v_vddc_divider vddc_divider 0 1.2" in out
    instance = [line for line in out if line.startswith("xip ")][0]
    assert instance.endswith("vddd_tdc osarq_power")
    assert not any(line.startswith("wrdata old") for line in out)
    probe = [line for line in out if line.startswith("wrdata probe.txt")][0]
    assert "i(v_vdda_dco)" in probe and out.index(probe) == out.index(".endc") - 1


def test_deck_without_top_fails():
    with pytest.raises(PowerError):
        power_deck("title\nxip a b osarq\n.control\n.endc\n", "/run/x.sp", [], VDD, "p.txt")


def test_groups_sum_their_blocks():
    ports = [("vdda_dco", "vdda", "dco"), ("vdda_bias", "vdda", "bias"), ("vddc_divider", "vddc", "divider")]
    totals = group_power({"vdda_dco": 4e-3, "vdda_bias": 1e-3, "vddc_divider": 5e-3}, ports)
    assert totals == {"vdda": pytest.approx(5e-3), "vddc": pytest.approx(5e-3), "vddd": 0.0}


def test_cycle_table_from_a_probe(tmp_path):
    from osarq.powerbench import cycle_table
    _, ports = split_top(TOP.read_text())
    time = np.linspace(0.0, 40e-9, 8001)
    phase = (time - 9e-9) % T_REF
    reference = np.where((time > 9e-9) & (phase < T_REF / 2), VDD, 0.0)
    swing = 0.4 * np.sin(2 * np.pi * 4e9 * time)
    columns = [reference, swing, -swing, np.zeros_like(time)]
    columns += [np.full(time.size, -(k + 1) * 1e-3) for k in range(len(ports))]
    table = np.column_stack([c for column in columns for c in (time, column)])
    probe = tmp_path / "probe.txt"
    np.savetxt(probe, table)
    names, rows = cycle_table(probe, VDD)
    assert len(names) == len(ports)
    assert rows[0][0] == pytest.approx(9e-9, abs=1e-11)
    assert len(rows) == 3
    assert rows[1][1] == pytest.approx(0.8, rel=5e-3)
    assert rows[1][2] == pytest.approx(1.2e-3) and rows[1][3] == pytest.approx(2.4e-3)

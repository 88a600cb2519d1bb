# ------------------------------------------------------------------------------
# test_plant.py    Plant model against known answers
# ------------------------------------------------------------------------------

import pytest

from osarq.plant import (CORNER_TABLE, START_BIAS, START_RES, STEP1_RES, TDC_BITS, Parameters, Plant, PlantError,
                         Tank, bias_search, corner_parameters, resistor_sar, row_parameters)


def run_cycles(plant, cycles, codes=None):
    """REF-to-FB time (ps) and TDC ones of each cycle, codes held."""
    if codes is not None:
        plant.outputs(*codes, 0, 0, 0, 0, 0)
    deltas, ones, signs = [], [], []
    count = 0
    while count < cycles:
        t, kinds = plant.next_events()
        changes = plant.fire(kinds, t)
        if "ref_fall" in kinds:
            count += 1
            ones.append(plant.register[0])
            signs.append(plant.register[1])
            deltas.append(None if plant.fb_after_ref is None else plant.fb_after_ref - plant.last_ref)
    return deltas, ones, signs


def at_4g(parameters):
    return (parameters.coarse_4g, parameters.fine_4g, START_BIAS, START_RES)


# ------------------------------------------------------------------------------
# DCO and divider
# ------------------------------------------------------------------------------

def test_start_codes_give_4g_at_the_anchor():
    parameters = Parameters()
    assert Tank(parameters.checked()).frequency(*at_4g(parameters)) == pytest.approx(4.0e9, rel=1e-12)


def test_one_mhz_slow_drifts_2ps_a_cycle():
    parameters = Parameters(offset_hz=-1.0e6, start_phase=0.01)
    deltas, _, _ = run_cycles(Plant(parameters), 40, at_4g(parameters))
    drift = [b - a for a, b in zip(deltas[5:], deltas[6:])]
    assert all(d == pytest.approx(2.0, abs=0.01) for d in drift)


def test_one_mhz_fast_drifts_earlier():
    parameters = Parameters(offset_hz=+1.0e6, start_phase=0.01)
    deltas, _, _ = run_cycles(Plant(parameters), 20, at_4g(parameters))
    assert deltas[10] - deltas[9] == pytest.approx(-2.0, abs=0.01)


def test_reference_keeps_its_period_when_fb_leads_by_under_1ps():
    parameters = Parameters(offset_hz=+0.25e6, start_phase=0.004)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 0)
    references = []
    while len(references) < 60:
        t, kinds = plant.next_events()
        plant.fire(kinds, t)
        if "ref_rise" in kinds:
            references.append(plant.last_ref)
    assert plant.register[1] == 0
    assert plant.fb_before_ref - plant.last_ref < -10.0
    assert all(b - a == pytest.approx(8000.0, abs=1e-6) for a, b in zip(references, references[1:]))


def test_fine_code_raises_frequency():
    parameters = Parameters().checked()
    tank = Tank(parameters)
    low = tank.frequency(34, 448, START_BIAS, START_RES)
    high = tank.frequency(34, 548, START_BIAS, START_RES)
    band = tank.frequency(35, 448, START_BIAS, START_RES)
    assert (high - low) / 100 == pytest.approx(parameters.kdco_hz, rel=0.01)
    assert band - low == pytest.approx(parameters.band_step_hz, rel=0.01)


def test_calibrated_codes_run_faster_by_the_shift():
    parameters = Parameters().checked()
    tank = Tank(parameters)
    start = tank.frequency(34, 448, START_BIAS, START_RES)
    stop = parameters.bias_stop
    res = min(range(1024), key=lambda r: abs(tank.swing(stop, r, 4.0e9) - parameters.target_v))
    calibrated = tank.frequency(34, 448, stop, res)
    assert calibrated - start == pytest.approx(parameters.amplitude_shift_hz, rel=0.03)


def test_low_capacitance_raises_rp_as_f_squared():
    parameters = Parameters(cap_scale=0.9).checked()
    tank = Tank(parameters)
    f = tank.capacitance_frequency(32, 512)
    assert f == pytest.approx(4.2e9, rel=0.01)
    nominal = Tank(Parameters().checked())
    ratio = tank.swing(3, 400, f) / nominal.swing(3, 400, 4.0e9)
    assert ratio == pytest.approx((f / 4.0e9) ** 2, rel=1e-9)


def test_restart_delay_puts_the_first_edge_late():
    parameters = Parameters(restart_latency_ps=1000.0)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 0, 0, 1, 0, 0)
    run_cycles(plant, 1)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 0)
    release = plant.t
    kinds = []
    while "fb_rise" not in kinds:
        t, kinds = plant.next_events()
        plant.fire(kinds, t)
    assert plant.last_fb - release == pytest.approx(8000.0 + 1000.0, abs=1.0)


# ------------------------------------------------------------------------------
# TDC
# ------------------------------------------------------------------------------

def test_saturation_and_sign():
    slow = Parameters(offset_hz=-20.0e6)
    _, ones, signs = run_cycles(Plant(slow), 30, at_4g(slow))
    assert ones[-1] == TDC_BITS and signs[-1] == 1
    fast = Parameters(offset_hz=+20.0e6)
    _, ones, signs = run_cycles(Plant(fast), 30, at_4g(fast))
    assert ones[-1] == 0 and signs[-1] == 0


# slow corner's conversion: load 3.3 ns and line rearm 6.5 ns after the later edge
SLOW_LINE = {"done_ps": 3300.0, "rearm_ps": 6500.0, "pfd_release_ps": 450.0}


def slipping(offset_hz, cycles):
    """Lag and register of each cycle with FB 1 ns late at first and the DCO offset_hz off."""
    parameters = Parameters(offset_hz=offset_hz, start_phase=0.125, **SLOW_LINE)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 0)
    lags, ones, signs = [], [], []
    while len(lags) < cycles:
        t, kinds = plant.next_events()
        plant.fire(kinds, t)
        if "ref_rise" in kinds and plant.last_fb is not None:
            lags.append(plant.last_fb - plant.last_ref + 8000.0)
            ones.append(plant.register[0])
            signs.append(plant.register[1])
    return lags, ones, signs


def test_lost_line_edges_keep_the_late_sign():
    # 50 MHz slow: FB slips 100 ps later each cycle, from 1 ns to about 7 ns
    lags, ones, signs = slipping(-50.0e6, 62)
    late = [k for k, lag in enumerate(lags) if 1500.0 < lag < 7000.0]
    assert len(late) > 40
    assert all(ones[k] in (0, TDC_BITS) and signs[k] == 1 for k in late)
    # the line lost edges and paired FB with the next REF
    assert any(ones[k] == 0 for k in late)


def test_pfd_slips_a_cycle_only_near_a_whole_period():
    lags, _, signs = slipping(-50.0e6, 75)
    first_early = next(k for k, sign in enumerate(signs) if sign == 0 and lags[k] > 1500.0)
    assert lags[first_early] > 8000.0 - SLOW_LINE["pfd_release_ps"] - 200.0


def test_fb_leading_far_reads_early():
    lags, ones, signs = slipping(+50.0e6, 60)
    early = [k for k, lag in enumerate(lags) if -7000.0 < lag - 8000.0 < -1500.0]
    assert len(early) > 30
    assert all(signs[k] == 0 for k in early)


def test_reading_counts_steps_from_the_zero():
    parameters = Parameters(dither_steps=0.0)
    plant = Plant(parameters)
    assert plant.tdc.ones(plant.tdc.position(0.0, 0)) == 21
    assert plant.tdc.ones(plant.tdc.position(5 * parameters.step_ps + 1.0, 0)) == 26
    assert plant.tdc.ones(plant.tdc.position(-5 * parameters.step_ps + 1.0, 0)) == 16
    assert plant.tdc.ones(plant.tdc.position(18 * parameters.step_ps, 0)) == TDC_BITS


def test_dither_spans_its_steps_downward():
    parameters = Parameters(dither_steps=0.9)
    plant = Plant(parameters)
    assert plant.tdc.position(0.0, 0) - plant.tdc.position(0.0, 3) == pytest.approx(0.9)


def test_period_pair_is_one_dco_period():
    parameters = Parameters(dither_steps=0.0)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 2, 0, 0, 0, 0)
    _, high, _ = run_cycles(plant, 2)
    plant.outputs(*at_4g(parameters), 3, 0, 0, 0, 0)
    _, low, _ = run_cycles(plant, 2)
    assert high[-1] - low[-1] == pytest.approx(250.0 / parameters.step_ps, abs=1.0)


def period_reading(parameters, dithers):
    """P as the logic averages it, the sel 2 mean less the sel 3 mean, one reading a dither value."""
    plant = Plant(parameters)
    means = {}
    for sel in (2, 3):
        readings = []
        for dither in dithers:
            plant.outputs(*at_4g(parameters), sel, dither, 0, 0, 0)
            _, ones, _ = run_cycles(plant, 2)
            readings.append(ones[-1])
        means[sel] = sum(readings) / len(readings)
    return means[2] - means[3]


def test_period_over_one_turn_of_the_dither_count():
    parameters = Parameters(dither_steps=0.78)
    true = 250.0 / parameters.step_ps
    assert period_reading(parameters, (0, 2, 1, 3)) == pytest.approx(true, abs=0.3)
    assert period_reading(parameters, (0, 0, 0, 0)) - true > 0.9


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

WALK = {0: 0.40, 1: 0.48, 2: 0.55, 3: 0.61, 4: 0.66, 5: 0.70, 6: 0.73, 7: 0.75}
SWEEP = {128: 0.30, 512: 0.60, 840: 0.66, 1023: 0.70}


def test_swing_is_exact_on_both_lines_in_both_orders():
    for walk, sweep in ((WALK, SWEEP), (dict(reversed(list(WALK.items()))), dict(reversed(list(SWEEP.items()))))):
        tank = Tank(Parameters(swing_walk=walk, swing_sweep=sweep, sweep_bias=4).checked())
        for bias, volts in WALK.items():
            assert tank.swing(bias, STEP1_RES, 4.0e9) == pytest.approx(volts, rel=1e-12)
        for res, volts in SWEEP.items():
            assert tank.swing(4, res, 4.0e9) == pytest.approx(volts, rel=1e-12)
        # halfway from 128 to 512, and bias 7 scaled by its walk
        assert tank.swing(4, 320, 4.0e9) == pytest.approx(0.45, rel=1e-12)
        assert tank.swing(7, 320, 4.0e9) == pytest.approx(0.45 * 0.75 / 0.66, rel=1e-12)
        # flat above the top, straight below the foot and never below zero
        assert tank.swing(4, 1023, 4.0e9) == tank.swing(4, 1100, 4.0e9)
        assert tank.swing(4, 64, 4.0e9) == pytest.approx(0.30 - 64 * 0.30 / 384, rel=1e-12)
        assert tank.swing(4, 0, 4.0e9) >= 0.0


@pytest.mark.parametrize("table", [
    {154: 0.42, 300: 0.72},
    {154: 0.72, 300: 0.42, 1023: 1.0},
    {154: 0.42, 300: "x", 1023: 1.0},
    {154: 0.42, 300: 0.72, 1500: 1.0},
    [0.42, 0.72, 1.0],
])
def test_garbled_swing_sweep_fails(table):
    with pytest.raises(PlantError):
        Parameters(swing_sweep=table).checked()


@pytest.mark.parametrize("walk", [
    {b: v for b, v in WALK.items() if b != 3},
    {**WALK, 8: 0.8},
    {**WALK, 2: float("nan")},
    {**WALK, 0: -0.1},
    {**WALK, 7: 0.0},
    [0.4, 0.5],
])
def test_garbled_swing_walk_fails(walk):
    with pytest.raises(PlantError):
        Parameters(swing_walk=walk).checked()


def test_sweep_needs_a_swing_at_the_step1_code():
    with pytest.raises(PlantError):
        Parameters(swing_sweep={880: 0.1, 900: 0.2, 1023: 0.3}).checked()
    with pytest.raises(PlantError):
        Parameters(sweep_bias=8).checked()


def test_stop_and_restart_only_at_start_codes():
    parameters = Parameters(stop_v=0.5)
    plant = Plant(parameters)
    plant.outputs(34, 448, 0, 100, 0, 0, 0, 0, 0)
    assert not plant.running
    run_cycles(plant, 3)
    assert not plant.running
    plant.outputs(34, 448, START_BIAS, START_RES, 0, 0, 0, 0, 0)
    run_cycles(plant, 1)
    assert plant.running and plant.restarts == 1


def test_comparator_thresholds_and_stopped_tank():
    parameters = Parameters(offset_target_mv=5.0)
    plant = Plant(parameters)
    plant.vpk = 0.724
    assert plant.comp() == 0
    plant.vpk = 0.726
    assert plant.comp() == 1
    plant.outputs(34, 448, 0, 50, 0, 0, 0, 1, 1)
    run_cycles(plant, 2)
    plant.outputs(34, 448, 0, 50, 0, 0, 0, 0, 1)
    run_cycles(plant, 10)
    assert not plant.running and plant.comp() == 0


def test_stopped_chain_at_ss_hot_stops_fb():
    plant = Plant(Parameters(free_run_hz=0.0, stop_v=0.5))
    plant.outputs(34, 448, 0, 100, 0, 0, 0, 0, 0)
    deltas, ones, signs = run_cycles(plant, 4)
    # with no stop edge the line never converts, so the register keeps its word
    assert deltas[-1] is None and plant.register == (0, 0) and plant.line["start"] is not None
    assert plant.ret_rise is None


def test_committed_corners_load():
    for corner in ("tt", "ss_hot", "ff_cold"):
        parameters = corner_parameters(corner, CORNER_TABLE)
        assert 20.0 < parameters.zero_steps < 22.0
        assert 9.0 < parameters.step_ps < 12.5


# ------------------------------------------------------------------------------
# Bias stop, detector settling, comparator latency and the locked check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stop", [4, 2, 6, 1])
def test_bias_search_stops_at_its_code(stop):
    walk = {bias: 0.5 + 0.05 * (bias - stop) + 0.01 for bias in range(8)}
    parameters = Parameters(swing_walk=walk, target_v=0.5).checked()
    assert parameters.bias_stop == stop
    tank = Tank(parameters)
    above = [b for b in range(8) if tank.swing(b, STEP1_RES, 4.0e9) > parameters.target_v]
    assert min(above) == stop and above == list(range(stop, 8))


def test_bias_search_is_binary_not_a_walk():
    # bias 1 is above but the search never tries it: 3 is below, then 5 above, 4 above
    walk = {0: 0.1, 1: 0.9, 2: 0.2, 3: 0.3, 4: 0.8, 5: 0.85, 6: 0.9, 7: 0.95}
    assert bias_search(walk, 0.5) == 4
    # a trial exactly at the target is not above
    assert bias_search({**walk, 4: 0.5}, 0.5) == 5
    # the start trial not above fails the search
    assert bias_search({**walk, 7: 0.4}, 0.5) is None
    assert Parameters(swing_walk={**walk, 7: 0.4}, target_v=0.5).bias_stop == START_BIAS


def test_resistor_sar_keeps_the_highest_code_not_above():
    assert resistor_sar(lambda res: 0.001 * res, 0.6005) == 600
    assert resistor_sar(lambda res: 0.001 * res, 0.6) == 600
    # a falling swing ends at the top code, a swing always above at zero
    assert resistor_sar(lambda res: 1.0 - 0.001 * res, 0.5) == 1023
    assert resistor_sar(lambda res: 2.0, 0.5) == 0
    # a step that rises only from code 700 is met from either side of the MSB
    assert resistor_sar(lambda res: 0.7 if res >= 700 else 0.4, 0.6) == 699


def settle_error_mv(settle_ns, at_ns):
    parameters = Parameters(settle_ns=settle_ns)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 1, 0)
    plant.advance(plant.t + 1000.0)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 0)
    plant.advance(plant.t + 1000.0 * at_ns)
    return 1e3 * (plant.swing - plant.vpk)


def test_detector_settles_within_1mv_at_its_time():
    # the start codes' swing, 1 mV short of the target in the scale of the target
    start = Tank(Parameters().checked()).swing(START_BIAS, START_RES, 4.0e9)
    assert settle_error_mv(37.0, 37.0) == pytest.approx(start / 0.72, rel=1e-3)
    assert settle_error_mv(37.0, 30.0) > 3.0
    # half the settling time settles twice as fast
    assert settle_error_mv(18.5, 18.5) == pytest.approx(settle_error_mv(37.0, 37.0), rel=1e-6)
    assert settle_error_mv(37.0, 18.5) > 20.0


def reference_edges(plant, count):
    """comp as the logic sees it at each of the next REF rises."""
    seen = []
    while len(seen) < count:
        t, kinds = plant.next_events()
        changes = plant.fire(kinds, t)
        if "ref_rise" in kinds:
            seen.append(changes["comp"])
    return seen


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_comparator_answers_after_its_latency(latency):
    plant = Plant(Parameters(comp_latency=latency, target_v=0.72))
    plant.vpk = 0.0
    plant.outputs(34, 448, START_BIAS, START_RES, 0, 0, 0, 1, 0)
    reference_edges(plant, 4)
    plant.outputs(34, 448, START_BIAS, START_RES, 0, 0, 0, 0, 0)
    plant.vpk = 0.9
    plant.swing = 0.9
    seen = reference_edges(plant, 4)
    assert seen == [0] * latency + [1] * (4 - latency)


@pytest.mark.parametrize("step", [1.0e6, -1.0e6])
def test_locked_check_steps_the_dco_only_with_pd_low(step):
    parameters = Parameters(check_step_hz=step, offset_hz=-3.0e6, start_phase=0.01)
    plant = Plant(parameters)
    deltas, _, _ = run_cycles(plant, 10, at_4g(parameters))
    assert deltas[9] - deltas[8] == pytest.approx(6.0, abs=0.01)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 1)
    deltas, _, _ = run_cycles(plant, 4)
    # a faster DCO brings FB earlier, 2 ps a cycle for each MHz at 4 GHz
    assert deltas[3] - deltas[2] == pytest.approx(6.0 - 2.0 * step / 1e6, abs=0.01)
    assert Parameters().check_step_hz == 0.0


def test_garbled_detector_figures_fail():
    for changes in ({"settle_ns": 0.0}, {"comp_latency": 5}, {"target_v": 0.0}):
        with pytest.raises(PlantError):
            Parameters(**changes).checked()


def test_a_row_needs_every_field_the_changes_leave_out():
    row = {"coarse_4g": 35, "fine_4g": 447.7, "band_step_mhz": 8.65, "kdco_khz": 20.3,
           "amplitude_shift_mhz": 26.0, "swing_walk_v": {str(b): v for b, v in WALK.items()},
           "swing_sweep_v": {str(r): v for r, v in SWEEP.items()}, "sweep_bias": 4, "target_v": 0.72,
           "startup_ns": 2.1, "tdc_step_ps": 11.36, "span_steps": 39.0, "zero_steps": 21.0, "sel2_steps": 12.0,
           "dither_steps": 0.78, "detector_settle_ns": 18.2, "comp_latency_cycles": 1,
           "tdc_start_delay_ps": 700.0, "tdc_stop_delay_ps": 500.0, "tdc_done_ps": 2000.0, "tdc_rearm_ps": 4500.0,
           "tdc_pfd_release_ps": 300.0, "tdc_sign_delay_ps": 200.0}
    parameters = row_parameters("ss_hot", row)
    assert parameters.band_step_hz == pytest.approx(8.65e6) and parameters.free_run_hz == 0.0
    # 0.73 V at bias 6 is the lowest above 0.72 V
    assert parameters.bias_stop == 6
    bare = {k: v for k, v in row.items() if k not in ("swing_walk_v", "swing_sweep_v", "sweep_bias")}
    with pytest.raises(PlantError, match="swing_walk_v"):
        row_parameters("tt", bare)
    assert row_parameters("tt", bare, swing_walk=WALK, swing_sweep=SWEEP, sweep_bias=4).bias_stop == 6
    with pytest.raises(PlantError):
        row_parameters("tt", {**row, "kdco_khz": "fast"})
    with pytest.raises(PlantError):
        row_parameters("ss_cold", row)


def register_at(delta_ps, **changes):
    """Register after a few cycles with FB delta_ps after REF at the pins and the DCO on frequency."""
    parameters = Parameters(start_phase=(delta_ps / 8000.0) % 1.0, dither_steps=0.0, **changes)
    plant = Plant(parameters)
    plant.outputs(*at_4g(parameters), 0, 0, 0, 0, 0)
    _, ones, signs = run_cycles(plant, 4)
    return ones[-1], signs[-1]


@pytest.mark.parametrize("sign_delay, disagreements", [(1.0, True), (250.0, False)])
def test_sign_threshold_keeps_saturated_words_on_their_side(sign_delay, disagreements):
    # the stop side 243 ps slower than the start side, against a zero of 21 steps (239 ps)
    timing = {"start_delay_ps": 457.0, "stop_delay_ps": 700.0, "sign_delay_ps": sign_delay}
    readings = [register_at(float(delta), **timing) for delta in range(-300, 301, 2)]
    wrong = [(ones, sign) for ones, sign in readings if (ones == 0 and sign == 1) or (ones == TDC_BITS and sign == 0)]
    assert bool(wrong) == disagreements
    assert readings[0] == (0, 0) and readings[-1] == (TDC_BITS, 1)

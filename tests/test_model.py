# ------------------------------------------------------------------------------
# test_model.py    Loop model against hand-derived figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from osarq.model import Loop, bandwidth_and_peaking, error_spread, step_response


def test_nominal_bandwidth_and_peaking():
    bandwidth, peaking = bandwidth_and_peaking(Loop(integral_lag=0))
    assert bandwidth == pytest.approx(1.51e6, rel=0.01)
    assert peaking == pytest.approx(0.59, abs=0.01)


def test_integral_lag_of_the_logic():
    bandwidth, peaking = bandwidth_and_peaking(Loop())
    assert bandwidth == pytest.approx(1.48e6, rel=0.01)
    assert peaking == pytest.approx(0.605, abs=0.01)


def test_step_response_integral_lag():
    lagged = step_response(Loop(), 100e-12, 80) * 1e12
    direct = step_response(Loop(integral_lag=0), 100e-12, 80) * 1e12
    assert lagged[10] == pytest.approx(-93.75, abs=0.01)
    assert direct[10] == pytest.approx(-93.71, abs=0.01)
    assert lagged[14] - direct[14] == pytest.approx(-0.394, abs=0.01)


def test_gain_error_moves_bandwidth():
    nominal = Loop()
    double = Loop(k_codes=2 * nominal.k_ideal)
    half = Loop(k_codes=0.5 * nominal.k_ideal)
    assert bandwidth_and_peaking(double)[0] > 1.6 * bandwidth_and_peaking(nominal)[0]
    assert bandwidth_and_peaking(half)[0] < 0.6 * bandwidth_and_peaking(nominal)[0]


def test_normalisation_cancels_kdco_and_step():
    other = Loop(kdco_hz=40e3, step_s=11e-12)
    assert other.gain == pytest.approx(1.0)
    assert bandwidth_and_peaking(other)[0] == pytest.approx(bandwidth_and_peaking(Loop())[0])


def test_step_response_sign_and_settling():
    response = step_response(Loop(), 100e-12, 80, shift_at=8) * 1e12
    assert np.all(response[:8] == 0.0)
    assert response[8] == pytest.approx(-100.0, abs=1e-6)
    assert response[9] == pytest.approx(-100.0, abs=1e-6)
    assert response[10] == pytest.approx(-93.75, abs=0.01)
    assert np.max(np.abs(response[-32:])) < 10.0


def test_unstable_gain_does_not_settle():
    response = step_response(Loop(k_codes=40 * Loop().k_ideal), 100e-12, 80)
    assert np.max(np.abs(response[-32:])) > 100e-12


def test_proportional_path_two_cycles_late():
    bandwidth, peaking = bandwidth_and_peaking(Loop(proportional_lag=2))
    assert bandwidth == pytest.approx(1.60e6, rel=0.01)
    assert peaking == pytest.approx(0.625, abs=0.01)

    late = step_response(Loop(proportional_lag=2), 100e-12, 80, shift_at=8) * 1e12
    assert late[10] == pytest.approx(-100.0, abs=1e-6)
    assert late[11] == pytest.approx(-93.75, abs=0.01)
    assert np.max(np.abs(late[-32:])) < 10.0


def test_error_spread_known_answer_in_both_orders():
    for errors in ([3.0, -4.0, 1.0], [1.0, -4.0, 3.0]):
        least, greatest, rms = error_spread(errors)
        assert (least, greatest) == (-4.0, 3.0)
        assert rms == pytest.approx(np.sqrt(26.0 / 3.0), rel=1e-12)


def test_error_spread_rms_is_about_zero():
    # a constant error is all bias, not a spread of zero
    assert error_spread([2.0, 2.0])[2] == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")], [float("inf")], ["x"]])
def test_error_spread_refuses_missing_or_garbled_errors(errors):
    with pytest.raises(ValueError):
        error_spread(errors)


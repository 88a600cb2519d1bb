# ------------------------------------------------------------------------------
# test_amplitude_stack.py    Tests of the swing error of the seeds
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import amplitude_stack as stack
from amplitude_stack import StackError


# ------------------------------------------------------------------------------
# Sample folders
# ------------------------------------------------------------------------------

def write_runs(folder, corner, rows):
    for index, text in rows.items():
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def detector_log(trip, slope=0.34, target=0.72):
    return (f"noise = 1\ntarget_v = {target}\ndetector_slope = {slope}\n"
            f"detector_trip_pct = {trip}\n")


def folders(tmp_path, trips, offsets, corner="tt"):
    det, cmp = tmp_path / "peakdet_mc", tmp_path / "comparator"
    write_runs(det, corner, {k + 1: detector_log(t) for k, t in enumerate(trips)})
    write_runs(cmp, corner, {k + 1: f"offset_mv = {o}\n" for k, o in enumerate(offsets)})
    return det, cmp


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_comparator_offset_goes_through_the_slope(tmp_path):
    det, cmp = folders(tmp_path, [0.0] * 30, [2.448] * 30)
    result = stack.stack(stack.samples(det, "tt", ("detector_trip_pct", "detector_slope", "target_v")),
                         stack.samples(cmp, "tt", ("offset_mv",)))
    # 2.448 mV / 0.34 / 0.72 V is 1 % of the target
    assert result["comparator_mean_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["total_mean_pct"] == pytest.approx(1.0, rel=1e-6)


def test_spread_and_worst_in_both_orders(tmp_path):
    trips = list(np.linspace(-1.0, 1.0, 30))
    trips[4] = -3.0
    det, cmp = folders(tmp_path / "a", trips, [0.0] * 30)
    names = ("detector_trip_pct", "detector_slope", "target_v")
    first = stack.stack(stack.samples(det, "tt", names), stack.samples(cmp, "tt", ("offset_mv",)))
    assert first["worst_pct"] == pytest.approx(-3.0)
    assert first["worst_seed"] == 5
    assert first["total_min_pct"] == pytest.approx(-3.0)
    reverse = [-t for t in trips]
    det, cmp = folders(tmp_path / "b", reverse, [0.0] * 30)
    second = stack.stack(stack.samples(det, "tt", names), stack.samples(cmp, "tt", ("offset_mv",)))
    assert second["worst_pct"] == pytest.approx(3.0)
    assert second["total_max_pct"] == pytest.approx(3.0)
    assert second["total_3sigma_pct"] == pytest.approx(first["total_3sigma_pct"])
    assert first["total_3sigma_pct"] == pytest.approx(3 * np.std(trips, ddof=1))
    assert first["rss_3sigma_pct"] == pytest.approx(first["total_3sigma_pct"])


def test_parts_add_in_squares(tmp_path):
    trips = [1.0, -1.0] * 15
    offsets = [2.448, -2.448] * 15
    det, cmp = folders(tmp_path, trips, offsets[1:] + offsets[:1])
    result = stack.stack(stack.samples(det, "tt", ("detector_trip_pct", "detector_slope", "target_v")),
                         stack.samples(cmp, "tt", ("offset_mv",)))
    # equal parts of 1 % each, paired against each other, still give sqrt(2)
    assert result["total_3sigma_pct"] < 0.01
    assert result["rss_3sigma_pct"] == pytest.approx(3 * np.sqrt(2) * np.std(trips, ddof=1), rel=1e-6)


def test_error_over_the_limit_fails(tmp_path):
    trips = [0.0] * 29 + [5.5]
    det, cmp = folders(tmp_path, trips, [0.0] * 30)
    assert stack.main(["--detector", str(det), "--comparator", str(cmp), "--corner", "tt"]) == 1


def test_clean_seeds_pass(tmp_path, capsys):
    det, cmp = folders(tmp_path, [0.5] * 30, [0.0] * 30)
    assert stack.main(["--detector", str(det), "--comparator", str(cmp), "--corner", "tt"]) == 0
    assert "tt_seeds = 30" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_too_few_seeds_fail(tmp_path):
    det, cmp = folders(tmp_path, [0.0] * 29, [0.0] * 29)
    assert stack.main(["--detector", str(det), "--comparator", str(cmp), "--corner", "tt"]) == 1


def test_garbled_log_fails(tmp_path):
    det, cmp = folders(tmp_path, [0.0] * 30, [0.0] * 30)
    (cmp / "tt_sample_7" / "run.log").write_text("offset_mv = nan-ish\n")
    assert stack.main(["--detector", str(det), "--comparator", str(cmp), "--corner", "tt"]) == 1


def test_missing_folder_or_corner_fails(tmp_path):
    det, cmp = folders(tmp_path, [0.0] * 30, [0.0] * 30)
    assert stack.main(["--detector", str(tmp_path / "none"), "--comparator", str(cmp),
                       "--corner", "tt"]) == 1
    assert stack.main(["--detector", str(det), "--comparator", str(cmp), "--corner", "ss_hot"]) == 1


def test_missing_log_fails(tmp_path):
    det, cmp = folders(tmp_path, [0.0] * 30, [0.0] * 30)
    (det / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(StackError):
        stack.samples(det, "tt", ("detector_trip_pct",))

# ------------------------------------------------------------------------------
# test_retimer_margins.py    REF margins of the retimer bench on stand-in edges
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from osarq.spice import SpiceError, measures, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "retimer.sp"
FIRST = "* REF edges against the sampling edges"
LAST = 'echo "lock_hold_margin_ps = $&lock_hold_margin_ps"'
FIGURES = ["setup_margin_ps", "hold_margin_ps", "lock_setup_margin_ps", "lock_hold_margin_ps"]
TREF = 10e-9

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def margin_block():
    text = BENCH.read_text()
    start = text.index(FIRST)
    end = text.index(LAST, start) + len(LAST)
    return text[start:end]


def ref_edges(offsets):
    """Ten REF crossings, two a cycle from cycle 2, each cycle with its own offset."""
    return [TREF + 8e-9 + 4e-9 * edge + offsets[edge // 2] for edge in range(10)]


def stand_in(offsets, clock=True):
    """REF and a sampling clock whose falling crossings sit 260 ps after REF in lock."""
    points = ["0 0"]
    level = 0.0
    for crossing in ref_edges(offsets):
        points.append(f"{crossing - 10e-12:.6e} {level}")
        level = 1.2 - level
        points.append(f"{crossing + 10e-12:.6e} {level}")
    sampling = "pulse(1.2 0 250p 20p 20p 230p 500p)" if clock else "dc 1.2"
    return "\n".join([
        "retimer margin stand-in",
        ".subckt standin",
        "vref ref_n 0 pwl(" + " ".join(points) + ")",
        f"vck ckref_n 0 {sampling}",
        ".ends",
        "xdut standin",
        "vdig vddd 0 1.2",
        ".control",
        "set num_threads=1",
        "tran 5p 60n 0 5p",
        "let vh = v(vddd)[0] / 2",
        f"let tref_run = {TREF:.6e}",
        margin_block(),
        ".endc",
        ".end",
        ""])


def margins(tmp_path, offsets, clock=True):
    return measures(run(stand_in(offsets, clock), tmp_path, "margins", timeout=120), FIGURES)


@needs_ngspice
def test_sweep_and_lock_margins(tmp_path):
    # setup is 260 ps less the offset, hold 240 ps plus it
    found = margins(tmp_path, [-100e-12, -50e-12, 0.0, 50e-12, 100e-12])
    assert found["setup_margin_ps"] == pytest.approx(160.0, abs=1.0)
    assert found["hold_margin_ps"] == pytest.approx(140.0, abs=1.0)
    assert found["lock_setup_margin_ps"] == pytest.approx(260.0, abs=1.0)
    assert found["lock_hold_margin_ps"] == pytest.approx(240.0, abs=1.0)


@needs_ngspice
def test_lock_is_the_third_cycle_and_worst_in_either_order(tmp_path):
    # a lock cycle 30 ps late, and the sweep run both ways
    for offsets in ([-100e-12, -50e-12, 30e-12, 50e-12, 100e-12],
                    [100e-12, 50e-12, 30e-12, -50e-12, -100e-12]):
        found = margins(tmp_path, offsets)
        assert found["setup_margin_ps"] == pytest.approx(160.0, abs=1.0)
        assert found["hold_margin_ps"] == pytest.approx(140.0, abs=1.0)
        assert found["lock_setup_margin_ps"] == pytest.approx(230.0, abs=1.0)
        assert found["lock_hold_margin_ps"] == pytest.approx(270.0, abs=1.0)


@needs_ngspice
def test_stopped_sampling_clock_fails(tmp_path):
    with pytest.raises(SpiceError):
        margins(tmp_path, [0.0] * 5, clock=False)


def test_bench_holds_the_margin_block():
    block = margin_block()
    assert "v(xdut.ckref_n)" in block
    assert block.count("quit 1") == 1

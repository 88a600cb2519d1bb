# ------------------------------------------------------------------------------
# test_bench_cost.py    Tests of the bench cost table
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import bench_cost
from bench_cost import CostError


def command_run(folder, cpu, wall, extra=""):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"[ 0.1 min] started\nfigure = 3\ncpu_s = {cpu}\n{extra}wall_s = {wall}\n")


def deck_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, at in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (at, at))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_command_bench_figures_are_read(tmp_path):
    command_run(tmp_path / "loop" / "tt", 1234.5, 600.25)
    rows = bench_cost.table(tmp_path)
    assert rows[("loop", "tt")] == {"cpu_s": 1234.5, "wall_s": 600.25, "runs": 1}


def test_last_printed_figure_wins(tmp_path):
    command_run(tmp_path / "dco" / "tt", 10, 20, extra="cpu_s = 30\n")
    assert bench_cost.table(tmp_path)[("dco", "tt")]["cpu_s"] == 30


def test_deck_bench_is_timed_by_its_files(tmp_path):
    deck_run(tmp_path / "tdc" / "ss_hot", 1000.0, 1090.0)
    row = bench_cost.table(tmp_path)[("tdc", "ss_hot")]
    assert row["cpu_s"] is None
    assert row["wall_s"] == pytest.approx(90.0)


def test_samples_add_up_by_corner(tmp_path):
    command_run(tmp_path / "quad" / "tt_sample_1", 10, 4)
    command_run(tmp_path / "quad" / "tt_sample_2", 30, 8)
    command_run(tmp_path / "quad" / "ff_cold_sample_1", 5, 1)
    rows = bench_cost.table(tmp_path)
    assert rows[("quad", "tt")] == {"cpu_s": 40, "wall_s": 12, "runs": 2}
    assert rows[("quad", "ff_cold")]["cpu_s"] == 5


def test_report_lists_each_run_and_the_total(tmp_path):
    command_run(tmp_path / "loop" / "tt", 120, 60)
    deck_run(tmp_path / "tdc" / "tt", 0.0, 30.0)
    text = bench_cost.report(bench_cost.table(tmp_path))
    lines = text.splitlines()
    assert lines[1].split() == ["loop", "tt", "1", "120", "60"]
    assert lines[2].split() == ["tdc", "tt", "1", "-", "30"]
    assert "120 s (2.0 min)" in lines[-1]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_command_bench_without_wall_time_fails(tmp_path):
    folder = tmp_path / "dco" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_s = 100\n")
    with pytest.raises(CostError, match="wall_s"):
        bench_cost.table(tmp_path)


def test_garbled_figure_is_not_read(tmp_path):
    folder = tmp_path / "dco" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_s = lots\nwall_s = 3\n")
    with pytest.raises(CostError, match="cpu_s"):
        bench_cost.table(tmp_path)


def test_empty_spec_folder_fails(tmp_path):
    with pytest.raises(CostError):
        bench_cost.table(tmp_path)


def test_missing_spec_folder_fails(tmp_path):
    assert bench_cost.main([str(tmp_path / "absent")]) == 1

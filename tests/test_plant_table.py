# ------------------------------------------------------------------------------
# test_plant_table.py    Corner table generator on made-up model bench runs
# ------------------------------------------------------------------------------

import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

from osarq.plant import corner_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plant_table"
MODEL = CASES / "model"
BASE = CASES / "base.json"

spec = importlib.util.spec_from_file_location("plant_table", ROOT / "scripts" / "plant_table.py")
plant_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plant_table)


def test_known_figures(tmp_path):
    out = tmp_path / "table.json"
    assert plant_table.main([str(MODEL), "--base", str(BASE), "--out", str(out)]) == 0
    table = json.loads(out.read_text())
    assert table["generator"] == "scripts/plant_table.py"
    assert table["run"] == ("signoff sim signoff/osarq.toml model --corner C -j 1, C = tt, ss_hot, ff_cold, "
                            "commit 1234abc")
    # no machine path, from the runs or from the base table
    assert not re.search(r'[\s"(]/\w', json.dumps(table))
    assert table["sources"]["tdc"] == "tdc and loop benches of a sign-off run, commit b8a86a8"
    assert table["sources"]["detector"] == "peakdet bench, commit 2f018ea"
    assert "model bench, schematic" in table["sources"]["dco"]

    row = table["corners"]["ss_hot"]
    assert row["coarse_4g"] == 48 and row["sweep_bias"] == 4
    assert row["swing_walk_v"]["7"] == pytest.approx(1.0)
    assert row["swing_sweep_v"]["840"] == pytest.approx(0.7) and row["swing_sweep_v"]["512"] == pytest.approx(0.49)
    assert row["tdc_step_ps"] == pytest.approx(11.9048)
    assert row["detector_settle_ns"] == pytest.approx(28.1463)

    parameters = corner_parameters("ss_hot", out)
    assert parameters.kdco_hz == pytest.approx(20.5e3)
    assert parameters.free_run_hz == 0.0
    # 0.3 + 0.1 b is above 0.684 from bias 4
    assert parameters.bias_stop == 4


def test_a_table_it_wrote_serves_as_base(tmp_path):
    first = tmp_path / "first.json"
    assert plant_table.main([str(MODEL), "--base", str(BASE), "--out", str(first)]) == 0
    second = plant_table.build_table([MODEL], first, run="again")
    assert second["run"] == "again"
    assert second["sources"]["tdc"] == json.loads(first.read_text())["sources"]["tdc"]
    assert second["corners"] == json.loads(first.read_text())["corners"]


def copy_model(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(MODEL, folder)
    return folder


def edit(folder, corner, **changes):
    path = folder / corner / "plant_figures.json"
    data = json.loads(path.read_text())
    data.update(changes)
    path.write_text(json.dumps(data))


def test_runs_of_other_commits_are_named_each(tmp_path):
    folder = copy_model(tmp_path)
    edit(folder, "ff_cold", commit="9876fed")
    table = plant_table.build_table([folder], BASE)
    assert "C = ff_cold at commit 9876fed" in table["run"] and "C = tt at commit 1234abc" in table["run"]


@pytest.mark.parametrize("changes, message", [
    ({"swing_walk_v": None}, "swing_walk_v"),
    ({"swing_walk_v": {"0": 0.3, "7": 1.0}}, "every bias code"),
    ({"swing_sweep_v": {"256": 0.5, "512": 0.4, "840": 0.6}}, "does not rise"),
    ({"sweep_bias": 9}, "sweep bias"),
    ({"changes": True}, "uncommitted"),
])
def test_garbled_run_fails(tmp_path, changes, message):
    folder = copy_model(tmp_path)
    if changes.get("swing_walk_v", 0) is None:
        path = folder / "tt" / "plant_figures.json"
        data = json.loads(path.read_text())
        del data["swing_walk_v"]
        path.write_text(json.dumps(data))
    else:
        edit(folder, "tt", **changes)
    with pytest.raises(plant_table.TableError, match=message):
        plant_table.build_table([folder], BASE)
    assert plant_table.main([str(folder), "--base", str(BASE), "--out", str(tmp_path / "t.json")]) == 1
    assert not (tmp_path / "t.json").exists()


def test_missing_or_doubled_corner_fails(tmp_path):
    folder = copy_model(tmp_path)
    shutil.rmtree(folder / "ss_hot")
    with pytest.raises(plant_table.TableError, match="ss_hot"):
        plant_table.build_table([folder], BASE)
    with pytest.raises(plant_table.TableError, match="two model bench runs"):
        plant_table.build_table([MODEL, folder], BASE)
    (folder / "tt" / "plant_figures.json").write_text("{not json")
    with pytest.raises(plant_table.TableError):
        plant_table.build_table([folder], BASE)
    with pytest.raises(plant_table.TableError, match="no plant_figures.json"):
        plant_table.build_table([tmp_path / "nowhere"], BASE)


def test_garbled_base_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{}")
    with pytest.raises(plant_table.TableError):
        plant_table.build_table([MODEL], garbled)
    table = json.loads(BASE.read_text())
    del table["corners"]["tt"]["zero_steps"]
    garbled.write_text(json.dumps(table))
    with pytest.raises(plant_table.TableError):
        plant_table.build_table([MODEL], garbled)
    table = json.loads(BASE.read_text())
    table["run"] = "a run without its commit"
    garbled.write_text(json.dumps(table))
    with pytest.raises(plant_table.TableError, match="names no commit"):
        plant_table.build_table([MODEL], garbled)


# ------------------------------------------------------------------------------
# Detector figures
# ------------------------------------------------------------------------------

def peakdet_logs(tmp_path, figures):
    for corner, lines in figures.items():
        folder = tmp_path / "peakdet" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines)
    return tmp_path


def test_peakdet_logs_give_each_corner_its_figures(tmp_path, monkeypatch):
    folder = peakdet_logs(tmp_path, {"tt": "detector_settle_ns = 21\ncomparator_latency_ps = 1395\n",
                                     "ss_hot": "detector_settle_ns = 37\ncomparator_latency_ps = 9000\n",
                                     "ff_cold": "detector_settle_ns = 19.5\ncomparator_latency_ps = 1108\n"})
    with pytest.raises(plant_table.TableError, match="git checkout"):
        plant_table.build_table([MODEL], BASE, peakdet=folder)
    monkeypatch.setattr(plant_table, "folder_commit", lambda path: "5555aaa")
    table = plant_table.build_table([MODEL], BASE, peakdet=folder)
    assert table["sources"]["detector"] == "peakdet bench, commit 5555aaa"
    rows = table["corners"]
    assert [rows[c]["detector_settle_ns"] for c in ("tt", "ss_hot", "ff_cold")] == [21.0, 37.0, 19.5]
    assert [rows[c]["comp_latency_cycles"] for c in ("tt", "ss_hot", "ff_cold")] == [1, 2, 1]


@pytest.mark.parametrize("ss_hot", ["detector_settle_ns = 37\n",
                                    "detector_settle_ns = 37\ncomparator_latency_ps = -5\n",
                                    "detector_settle_ns = 37\ncomparator_latency_ps = 30000\n",
                                    "detector_settle_ns = 37\ncomparator_latency_ps = fast\n",
                                    "detector_settle_ns = -3\ncomparator_latency_ps = 1900\n"])
def test_missing_or_garbled_peakdet_figure_fails(tmp_path, ss_hot):
    folder = peakdet_logs(tmp_path, {"tt": "detector_settle_ns = 21\ncomparator_latency_ps = 1395\n",
                                     "ss_hot": ss_hot,
                                     "ff_cold": "detector_settle_ns = 19\ncomparator_latency_ps = 1108\n"})
    with pytest.raises(plant_table.TableError):
        plant_table.detector_fields(folder, "ss_hot")

# ------------------------------------------------------------------------------
# test_plant_table.py    Corner table generator on a made-up log set
# ------------------------------------------------------------------------------

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from osarq.plant import corner_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plant_table"

spec = importlib.util.spec_from_file_location("plant_table", ROOT / "scripts" / "plant_table.py")
plant_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plant_table)


def test_known_figures(tmp_path):
    out = tmp_path / "table.json"
    assert plant_table.main([str(CASES), "--out", str(out), "--run", "cases"]) == 0
    table = json.loads(out.read_text())
    assert table["generator"] == "scripts/plant_table.py" and table["run"] == "cases"
    assert "schematic" in table["source"]
    row = table["corners"]["ss_hot"]

    # two bands of 10 MHz and 200 codes of 25 kHz
    assert row["amplitude_shift_mhz"] == pytest.approx(25.0)
    assert row["coarse_4g"] == 31
    assert row["span_steps"] == pytest.approx(39.0)
    assert row["sel2_steps"] == pytest.approx(12.0)
    assert row["tdc_step_ps"] == pytest.approx(11.5)
    assert row["res_target_bias"] == {"7": 300.0, "6": 310.0, "4": 330.0}
    assert list(row["swing_res_v"]) == ["154", "300", "512", "1023"]

    parameters = corner_parameters("ss_hot", out)
    assert parameters.kdco_hz == pytest.approx(25e3)
    assert parameters.free_run_hz == 0.0


def copy_cases(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder


def test_missing_figure_fails(tmp_path):
    folder = copy_cases(tmp_path)
    log = folder / "tdc" / "ff_cold" / "run.log"
    log.write_text(log.read_text().replace("dither_lsb = 0.8\n", ""))
    with pytest.raises(plant_table.TableError, match="dither_lsb"):
        plant_table.build_table(folder)
    assert plant_table.main([str(folder), "--out", str(tmp_path / "t.json")]) == 1
    assert not (tmp_path / "t.json").exists()


def test_missing_log_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(plant_table.TableError, match="no command.log"):
        plant_table.build_table(folder)


def test_garbled_swing_fails(tmp_path):
    folder = copy_cases(tmp_path)
    log = folder / "dco" / "tt" / "command.log"
    log.write_text(log.read_text().replace("swing_res512_v = 0.9", "swing_res512_v = 0.5"))
    with pytest.raises(plant_table.TableError, match="does not rise"):
        plant_table.build_table(folder)


# ------------------------------------------------------------------------------
# Detector figures and bias stop
# ------------------------------------------------------------------------------

def test_present_detector_values_and_bias_stop(tmp_path):
    table = plant_table.build_table(CASES, run="cases")
    for corner in plant_table.CORNERS:
        row = table["corners"][corner]
        assert row["detector_settle_ns"] == 37.0
        assert row["comp_latency_cycles"] == 1
        assert row["bias_stop"] == 4
    assert "present values" in table["source"]


def test_base_table_keeps_its_bench_rows(tmp_path):
    first = tmp_path / "first.json"
    assert plant_table.main([str(CASES), "--out", str(first), "--run", "cases"]) == 0
    second = tmp_path / "second.json"
    assert plant_table.main(["--base", str(first), "--bias-stop", "5", "--out", str(second)]) == 0
    old, new = json.loads(first.read_text()), json.loads(second.read_text())
    assert new["run"] == "cases"
    for corner in plant_table.CORNERS:
        assert new["corners"][corner]["bias_stop"] == 5
        kept = {k: v for k, v in new["corners"][corner].items() if k not in plant_table.DETECTOR_FIELDS}
        assert kept == {k: v for k, v in old["corners"][corner].items() if k not in plant_table.DETECTOR_FIELDS}
    assert corner_parameters("tt", second).bias_stop == 5


def peakdet_logs(tmp_path, figures):
    for corner, lines in figures.items():
        folder = tmp_path / "peakdet" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines)
    return tmp_path


def test_peakdet_logs_give_each_corner_its_figures(tmp_path):
    folder = peakdet_logs(tmp_path, {"tt": "detector_settle_ns = 21\ncomparator_latency_ps = 1395\n",
                                     "ss_hot": "detector_settle_ns = 37\ncomparator_latency_ps = 9000\n",
                                     "ff_cold": "detector_settle_ns = 19.5\ncomparator_latency_ps = 1108\n"})
    table = plant_table.build_table(CASES, run="cases", peakdet=folder)
    rows = table["corners"]
    assert [rows[c]["detector_settle_ns"] for c in ("tt", "ss_hot", "ff_cold")] == [21.0, 37.0, 19.5]
    assert [rows[c]["comp_latency_cycles"] for c in ("tt", "ss_hot", "ff_cold")] == [1, 2, 1]
    assert "peakdet bench" in table["source"]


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
        plant_table.build_table(CASES, peakdet=folder)


def test_folder_or_base_but_not_both(tmp_path):
    with pytest.raises(plant_table.TableError):
        plant_table.build_table()
    with pytest.raises(plant_table.TableError):
        plant_table.build_table(CASES, base=ROOT / "osarq" / "plant_corners.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{}")
    with pytest.raises(plant_table.TableError):
        plant_table.build_table(base=garbled)

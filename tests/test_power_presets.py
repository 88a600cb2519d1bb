# ------------------------------------------------------------------------------
# test_power_presets.py    Preset table from loop bench logs
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import power_presets  # noqa: E402
from osarq.powerbench import PowerError, load_presets  # noqa: E402

CASE = ROOT / "tests" / "cases" / "power_presets"
LOG = CASE / "loop" / "tt" / "command.log"


def test_row_from_log():
    row = power_presets.corner_row(LOG)
    assert row["coarse"] == 31 and row["fine"] == 472 and row["bias"] == 3 and row["res"] == 296
    assert row["gain"] == 5597 and row["zero"] == 331 and row["period"] == 352
    assert row["period_steps"] == pytest.approx(22.01)
    assert row["buffer_delay"] == pytest.approx(61.2e-12)
    assert row["lock_delay"] == pytest.approx(18.5e-12)


def test_table_round_trip(tmp_path):
    out = tmp_path / "table.json"
    assert power_presets.main([str(CASE), "--out", str(out), "--run", "case run"]) == 0
    presets, tdc, run = load_presets("tt", out)
    assert run == "case run"
    assert presets["fine"] == 472 and tdc["zero"] == 331


def test_missing_tdc_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("\n".join(line for line in LOG.read_text().splitlines() if "] tdc {" not in line))
    with pytest.raises(power_presets.TableError):
        power_presets.corner_row(log)


def test_garbled_dictionary_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text().replace("'fine': 472,", "'fine': 47 2,"))
    with pytest.raises(power_presets.TableError):
        power_presets.corner_row(log)


def test_text_value_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text().replace("'zero': 331", "'zero': 'x'"))
    with pytest.raises(power_presets.TableError):
        power_presets.corner_row(log)


def test_missing_log_fails(tmp_path):
    assert power_presets.main([str(tmp_path), "--out", str(tmp_path / "t.json")]) == 1
    assert not (tmp_path / "t.json").exists()


def test_table_without_corner_or_key_fails(tmp_path):
    table = power_presets.build_table(CASE, ["tt"], "case run")
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    with pytest.raises(PowerError):
        load_presets("nocorner", path)
    del table["corners"]["tt"]["lock_delay"]
    path.write_text(json.dumps(table))
    with pytest.raises(PowerError):
        load_presets("tt", path)
    path.write_text("{not json")
    with pytest.raises(PowerError):
        load_presets("tt", path)


def test_committed_table_reads():
    presets, tdc, run = load_presets("tt")
    assert "loop --corner tt" in run
    assert 0 <= presets["fine"] <= 1023 and tdc["period"] > 0

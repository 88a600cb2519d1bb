# ------------------------------------------------------------------------------
# test_calibrated_codes.py    Calibrated code table from calibration logs
# ------------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import calibrated_codes  # noqa: E402
from osarq.codes import CodeTableError  # noqa: E402
from osarq.codes import calibrated_codes as load_codes  # noqa: E402

CASE = ROOT / "tests" / "cases" / "calibrated_codes" / "tt"
LOG = CASE / "spec" / "calibration" / "tt" / "command.log"


def copy_case(tmp_path, edit=None):
    folder = tmp_path / "tt"
    shutil.copytree(CASE, folder)
    log = folder / "spec" / "calibration" / "tt" / "command.log"
    if edit:
        log.write_text(edit(log.read_text()))
    return folder


def test_row_from_log():
    row = calibrated_codes.corner_row(LOG)
    assert (row["bias"], row["res"], row["band"]) == (3, 618, 34)
    assert row["swing_error_pct"] == pytest.approx(1.1)


def test_table_round_trip(tmp_path):
    out = tmp_path / "codes.json"
    assert calibrated_codes.main(["--run-folder", "tt", str(CASE), "--out", str(out), "--run", "case run"]) == 0
    assert json.loads(out.read_text())["generator"] == "scripts/calibrated_codes.py"
    assert load_codes("tt", out) == ((3, 618), 34, "case run")
    with pytest.raises(CodeTableError):
        load_codes("ss_hot", out)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cal_fail = 0", "cal_fail = 1"),
    lambda text: text.replace("swing_settled = 1", "swing_settled = 0"),
    lambda text: text.replace("seed = 0", "seed = 3"),
    lambda text: text.replace("res = 618", "res = 1618"),
    lambda text: text.replace("res = 618", "res = 6l8"),
    lambda text: text.replace("band = 34", "band = 64"),
    lambda text: text.replace("bias = 3\n", ""),
])
def test_failed_unsettled_sample_garbled_or_missing_fails(tmp_path, edit):
    folder = copy_case(tmp_path, edit)
    assert calibrated_codes.main(["--run-folder", "tt", str(folder), "--out", str(tmp_path / "t.json")]) == 1


def test_missing_log_or_unknown_corner_fails(tmp_path):
    assert calibrated_codes.main(["--run-folder", "tt", str(tmp_path), "--out", str(tmp_path / "t.json")]) == 1
    assert calibrated_codes.main(["--run-folder", "nocorner", str(CASE), "--out", str(tmp_path / "t.json")]) == 1


def test_table_codes_out_of_range_fail(tmp_path):
    out = tmp_path / "codes.json"
    for row in ({"bias": 8, "res": 100, "band": 30}, {"bias": 1, "res": 100, "band": 64},
                {"bias": 1, "res": 100.5, "band": 30}, {"bias": 1, "res": 100}):
        out.write_text(json.dumps({"run": "x", "corners": {"tt": row}}))
        with pytest.raises(CodeTableError):
            load_codes("tt", out)
    out.write_text("{not json")
    with pytest.raises(CodeTableError):
        load_codes("tt", out)

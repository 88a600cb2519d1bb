# ------------------------------------------------------------------------------
# test_crossings.py    Crossing corners against the specification's ranges
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

VDD_RANGE  = (1.14, 1.26)
TEMP_RANGE = (-40, 125)


class CornerError(ValueError):
    pass


def check_corner(corner):
    for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"):
        if key not in corner:
            raise CornerError(f"corner {corner.get('name', '?')}: no {key}")
    if corner["process"] not in ("ss", "ff"):
        raise CornerError(f"{corner['name']}: process {corner['process']} is no crossing")
    if not VDD_RANGE[0] - 1e-9 <= corner["vdd"] <= VDD_RANGE[1] + 1e-9:
        raise CornerError(f"{corner['name']}: vdd {corner['vdd']} outside 1.2 V +-5 %")
    if not TEMP_RANGE[0] <= corner["temp"] <= TEMP_RANGE[1]:
        raise CornerError(f"{corner['name']}: temp {corner['temp']} outside -40 to 125 C")
    if not corner["res"] == corner["cap"] == corner["hbt"] in ("wcs", "bcs"):
        raise CornerError(f"{corner['name']}: passives must be all wcs or all bcs")
    return (corner["process"], corner["vdd"], corner["temp"], corner["res"])


def crossing_corners():
    return tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())["corner"]


def make_corners():
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^CROSS_CORNERS\s*:=\s*(.+)$", text, re.MULTILINE)
    assert found, "Makefile has no CROSS_CORNERS"
    return found.group(1).split()


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_every_crossing_is_there():
    keys = {check_corner(corner) for corner in crossing_corners()}
    assert ("ss", 1.14, -40, "wcs") in keys
    assert ("ff", 1.14, 125, "bcs") in keys
    assert ("ss", 1.2, 27, "bcs") in keys
    assert ("ff", 1.2, 27, "wcs") in keys
    assert len(keys) == 4


def test_make_runs_every_crossing():
    assert make_corners() == [corner["name"] for corner in crossing_corners()]


def test_crossings_stay_out_of_ci():
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    assert config["include"] == "signoff/osarq.toml"
    assert not list((ROOT / "signoff").glob("*cross*"))
    locked = tomllib.loads((ROOT / "signoff" / "osarq.limits.toml").read_text())
    assert not {c["name"] for c in locked["corner"]} & {c["name"] for c in crossing_corners()}


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

GOOD = {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40,
        "res": "wcs", "cap": "wcs", "hbt": "wcs"}


@pytest.mark.parametrize("change", [
    {"vdd": 1.08},
    {"vdd": 1.32},
    {"temp": 150},
    {"temp": -55},
    {"process": "tt"},
    {"cap": "bcs"},
    {"res": "typ", "cap": "typ", "hbt": "typ"},
])
def test_out_of_range_corner_fails(change):
    with pytest.raises(CornerError):
        check_corner({**GOOD, **change})


def test_missing_key_fails():
    corner = dict(GOOD)
    del corner["temp"]
    with pytest.raises(CornerError):
        check_corner(corner)


def test_good_corner_passes():
    assert check_corner(GOOD) == ("ss", 1.14, -40, "wcs")

# ------------------------------------------------------------------------------
# test_dco_bench.py    DCO bench code drivers and passive tank
# ------------------------------------------------------------------------------

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dco_bench  # noqa: E402
from dco_post import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------

def test_levels_of_known_codes():
    bits = dco_bench.levels(41, 543, 6, 154)
    assert [bits[f"coarse{k}"] for k in range(6)] == [1, 0, 0, 1, 0, 1]
    assert sum(bits[f"fine_t{k}"] for k in range(31)) == 16
    assert bits["fine_t15"] == 1 and bits["fine_t16"] == 0
    assert [bits[f"fine_b{k}"] for k in range(5)] == [1, 1, 1, 1, 1]
    assert [bits[f"bias{k}"] for k in range(3)] == [0, 1, 1]
    assert sum(bits[f"res{k}"] << k for k in range(10)) == 154


def test_drivers_switch_only_the_changed_bits():
    text = dco_bench.drivers([(30e-9, 32, 512, 7, 1023), (10e-9, 32, 512, 7, 869)])
    # 1023 to 869 clears res7, res4, res3 and res1 and nothing else
    changed = re.findall(r"^Vd(\w+) .*PWL\(0 \S+ 3e-08", text, re.M)
    assert sorted(changed) == ["res1", "res3", "res4", "res7"]
    assert re.search(r"^Vdres7 dres7 0 PWL\(0 \{vdd\*1\} 3e-08 \{vdd\*1\} 3\.003e-08 \{vdd\*0\}\)",
                     text, re.M)
    assert text.count("\nRd") + text.startswith("Rd") == len(dco_bench.INPUTS)


# ------------------------------------------------------------------------------
# Passive tank
# ------------------------------------------------------------------------------

def netlist(pullups=12, core=True):
    lines = [".subckt dco outp outn vdda vss"]
    if core:
        lines += ["xmp outp gp vdda vdda sg13_lv_pmos w=1u l=0.13u",
                  "xmn outn gn src vss sg13_lv_nmos w=1u l=0.13u"]
    lines += ["xccp outn gp cap_cmim w=1u l=1u"]
    for index in range(pullups):
        side, bit = "pn"[index % 2], index // 2
        lines += [f"xmu{side}{bit} u{side}{bit} cc{bit} vdda vdda sg13_lv_pmos w=1u l=0.13u",
                  f"xru{side}{bit} k{side}{bit} u{side}{bit} vss rhigh w=0.5u l=10u"]
    lines += [".ends dco", ".subckt other a b", ".ends other"]
    return "\n".join(lines)


def test_passive_tank_drops_the_core_and_the_pullups():
    passive, bare = dco_bench.passive_variants(netlist())
    assert passive.startswith(".subckt dco_passive")
    assert "xmp " not in passive and "xmn " not in passive
    assert "xccp" in passive and passive.count("xru") == 12
    assert bare.startswith(".subckt dco_bare")
    assert "rhigh" not in bare
    assert "rrup5 kp5 up5 1g" in bare
    assert "other" not in passive


def test_passive_tank_fails_on_a_changed_netlist():
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(netlist(pullups=10))
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(netlist(core=False))
    with pytest.raises(MeasureError):
        dco_bench.passive_variants(".subckt div2 a b\n.ends div2")


def test_fixture_swaps_the_dco_for_the_passive_tank():
    plain = dco_bench.fixture()
    swapped = dco_bench.fixture("dco_passive")
    assert re.search(r"vdda 0 dco\s*$", plain)
    assert swapped.rstrip().endswith("vdda 0 dco_passive")
    assert swapped.count("dco_passive") == 1

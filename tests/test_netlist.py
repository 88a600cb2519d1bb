# ------------------------------------------------------------------------------
# test_netlist.py    Transistor count on small hierarchies
# ------------------------------------------------------------------------------

import pytest

from osarq.netlist import NetlistError, count_transistors

INVERTER = """
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends
"""


def test_hierarchy_counts_every_leaf():
    text = INVERTER + """
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
r1 m vss 1k
.ends
.subckt top a y vdd vss
xa a b vdd vss pair
xb b c vdd vss pair
xc c y vdd vss inv
xcap y vss cap_cmim w=10u l=10u
.ends
"""
    text = text.replace("xb b c vdd vss pair", "xb b c vdd vss pair $ second pair ; kept")
    assert count_transistors(text, "inv") == 2
    assert count_transistors(text, "pair") == 4
    assert count_transistors(text, "top") == 10


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        count_transistors(INVERTER + ".subckt top a\nx1 a b c d nand9\n.ends\n", "top")


def test_unknown_top_fails():
    with pytest.raises(NetlistError):
        count_transistors(INVERTER, "absent")

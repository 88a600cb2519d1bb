# ------------------------------------------------------------------------------
# test_loop_decks.py    Top-level instance lines of the whole decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from osarq.loopbench import open_loop_lines, transistor_deck

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


class Env(SimpleNamespace):
    def preamble(self, title):
        return title + "\n"


def subckt_ports(text, name):
    found = re.search(rf"^\.subckt {name}[ \t]*(.*)\n((?:\+.*\n)*)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    body = found.group(1) + " " + " ".join(line[1:] for line in found.group(2).splitlines())
    return body.split()


def instance_nodes(deck, name="xip"):
    lines = [line for line in deck.splitlines() if line.startswith(name + " ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} instance lines named {name}")
    words = lines[0].split()
    return words[1:-1], words[-1]


def driven_level(deck, node):
    source = re.search(rf"^vk_{node} {node}_s 0 (\S+)$", deck, re.MULTILINE)
    series = re.search(rf"^rvk_{node} {node}_s {node} 1k$", deck, re.MULTILINE)
    if not (source and series):
        raise ValueError(f"{node} has no static driver")
    return float(source.group(1))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_ports_are_read_across_continuation_lines():
    text = ".subckt top\n+ a b\n+ c vss\nx1 a b c\n.ends top\n"
    assert subckt_ports(text, "top") == ["a", "b", "c", "vss"]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        subckt_ports(".subckt other a b\n.ends other\n", "top")


def test_missing_driver_fails():
    with pytest.raises(ValueError):
        driven_level("vk_pd_low pd_low_s 0 0\n", "pd_low")


# ------------------------------------------------------------------------------
# Whole decks against the top's port list
# ------------------------------------------------------------------------------

@pytest.fixture
def top_ports():
    ports = subckt_ports((ROOT / "analog" / "osarq.sp").read_text(), "osarq")
    assert "pd_low" in ports
    return [port if port != "vss" else "0" for port in ports]


def test_open_loop_whole_deck_matches_the_top(top_ports):
    lines, _ = open_loop_lines(Env(vdd=VDD, root=ROOT), "whole", 20e-9)
    deck = "\n".join(lines)
    nodes, cell = instance_nodes(deck)
    assert cell == "osarq"
    assert nodes == top_ports
    assert driven_level(deck, "pd_low") == 0
    assert driven_level(deck, "ckr_sel") == VDD


def test_transistor_deck_matches_the_top(top_ports):
    presets = {"coarse": 32, "fine": 512, "bias": 5, "res": 400, "gain": 8, "buffer_delay": 60e-12}
    tdc = {"zero": 320, "period": 500, "lock_delay": 150e-12}
    deck = transistor_deck(Env(vdd=VDD, root=ROOT), "ctl.vvp", presets, tdc, 40e-9, 4, 2, 0.0,
                           80e-9, "probe.dat")
    nodes, cell = instance_nodes(deck)
    assert cell == "osarq"
    assert nodes == top_ports
    assert driven_level(deck, "pd_low") == 0

# ------------------------------------------------------------------------------
# test_loop_decks.py    Top-level instance lines of the whole decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from osarq.loopbench import open_loop_lines, transistor_deck
from osarq.loopsupply import write_split_top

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


def test_transistor_deck_matches_the_split_top(top_ports, tmp_path):
    presets = {"coarse": 32, "fine": 512, "bias": 5, "res": 400, "gain": 8, "buffer_delay": 60e-12}
    tdc = {"zero": 320, "period": 500, "lock_delay": 150e-12}
    split, ports = write_split_top(ROOT / "analog" / "osarq.sp", tmp_path)
    deck = transistor_deck(Env(vdd=VDD, root=ROOT), "ctl.vvp", presets, tdc, 40e-9, 4, 2, 0.0,
                           80e-9, "probe.dat", split, ports, 30e-9)
    nodes, cell = instance_nodes(deck)
    assert cell == "osarq_split"
    assert nodes == top_ports + [port for port, _, _ in ports]
    assert subckt_ports(split.read_text(), "osarq_split") == [port if port != "0" else "vss" for port in nodes]
    assert driven_level(deck, "pd_low") == 0
    lines = deck.splitlines()
    assert f".include {split}" in lines and f".include {ROOT / 'analog' / 'osarq.sp'}" not in lines
    for port, _, _ in ports:
        assert f"v_{port} {port} 0 {VDD}" in lines
    # REF's buffers stay on the shared vddd, which no block draws from
    assert any(line.startswith("xb1_ref ") and " vddd 0 " in line for line in lines)
    probe = [line for line in lines if line.startswith("wrdata probe.dat.supply ")]
    assert len(probe) == 1 and probe[0].split()[2:] == ["v(ref)"] + [f"i(v_{port})" for port, _, _ in ports]
    # the run ends at its second pause, 30 ns after REF's first edge
    assert "let ph_end = ph_first + 3.000000e-08" in lines
    assert lines.index("stop when time = $&ph_end") < lines.index("resume")


# ------------------------------------------------------------------------------
# Band and fine code of 4.0 GHz from one band's mid-range frequency
# ------------------------------------------------------------------------------

def test_reference_point_known_answers():
    from osarq.loopbench import reference_point
    # 2.2 MHz slow at band 35: same band, 100 codes up at 22 kHz a code
    coarse, fine = reference_point(35, 4.0e9 - 2.2e6, 22e3, 8.9e6)
    assert coarse == 35 and fine == pytest.approx(612.0)
    # 20 MHz fast: two bands down (17.8 MHz), then 2.2 MHz down in fine codes
    coarse, fine = reference_point(35, 4.0e9 + 20e6, 22e3, 8.9e6)
    assert coarse == 33 and fine == pytest.approx(412.0)


def test_reference_point_refuses_garbled_figures():
    from osarq.loopbench import reference_point
    from osarq.spice import SpiceError
    for args in ((35, 4.0e9, 0.0, 8.9e6), (35, 4.0e9, 22e3, -8.9e6), (35, float("nan"), 22e3, 8.9e6)):
        with pytest.raises(SpiceError):
            reference_point(*args)
    # 4.0 GHz forty bands below band 10
    with pytest.raises(SpiceError):
        reference_point(10, 4.0e9 + 40 * 8.9e6, 22e3, 8.9e6)


def test_drift_cancelled_gain():
    from osarq.loopbench import drift_cancelled_gain
    from osarq.spice import SpiceError
    # 20 kHz a code over 512 codes, with the frequency rising 50 kHz a window
    window = 9e-9
    first, high, last = 3.990e9, 3.990e9 + 50e3 + 512 * 20e3, 3.990e9 + 100e3
    kdco, middle, slope = drift_cancelled_gain(first, high, last, window)
    assert kdco == pytest.approx(20e3)
    assert middle == pytest.approx(3.990e9 + 50e3 + 256 * 20e3)
    assert slope == pytest.approx(50e3 / window)
    # a falling drift reads as a falling slope, and the gain is the same
    kdco, _, slope = drift_cancelled_gain(last, high, first, window)
    assert kdco == pytest.approx(20e3) and slope == pytest.approx(-50e3 / window)
    # swapped codes or a missing window
    for args in ((high, first, high), (first, float("nan"), last)):
        with pytest.raises(SpiceError):
            drift_cancelled_gain(*args, window)


def test_band_estimate_outside_the_bank_fails_and_end_bands_are_neighbours():
    from osarq.loopbench import neighbour_centre
    from osarq.spice import SpiceError
    assert neighbour_centre(31.6) == 32
    assert neighbour_centre(0.2) == 1
    assert neighbour_centre(62.9) == 62
    for estimate in (-0.6, 63.6):
        with pytest.raises(SpiceError):
            neighbour_centre(estimate)

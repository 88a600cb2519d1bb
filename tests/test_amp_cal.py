# ------------------------------------------------------------------------------
# test_amp_cal.py    Codes of amp_cal in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from osarq.codes import START_BIAS, START_RES, STEP1_RES

ROOT = Path(__file__).resolve().parent.parent
START = (START_BIAS, START_RES)
KICK_CYCLES = 3
LINE = re.compile(r"^cycle (\d+)((?: [a-z_]+ \d+)+)$")


def run_bench(folder, *plusargs):
    """Cycle lines of amp_cal_tb, each a dict of its fields."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed for the amp_cal test"
    output = folder / "amp_cal_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "amp_cal_tb", "-o", str(output), str(ROOT / "rtl" / "amp_cal.sv"),
                    str(ROOT / "tests" / "rtl" / "amp_cal_tb.sv")], check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(output), *plusargs], cwd=folder, check=True, capture_output=True,
                          text=True).stdout
    return parse(text)


def parse(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("timeout"):
            raise AssertionError("amp_cal_tb timed out")
        found = LINE.match(line)
        if found:
            words = found.group(2).split()
            lines.append({"cycle": int(found.group(1)), **{k: int(v) for k, v in zip(words[::2], words[1::2])}})
    if not lines or [line["cycle"] for line in lines] != list(range(len(lines))):
        raise AssertionError("amp_cal_tb printed no cycles, or not in order")
    return lines


def codes(line):
    return line["bias"], line["res"]


def trials(lines):
    """Codes of each trial's detector reset, in order, one list a trial."""
    found, previous = [], 0
    for line in lines:
        if line["pd_rst"]:
            if not previous:
                found.append([])
            found[-1].append(codes(line))
        previous = line["pd_rst"]
    return found


def test_parse_rejects_a_garbled_or_unfinished_log():
    with pytest.raises(AssertionError):
        parse("nothing here\n")
    with pytest.raises(AssertionError):
        parse("cycle 0 bias 7 res 1023 pd_rst 0\ncycle 2 bias 7 res 1023 pd_rst 0\n")
    with pytest.raises(AssertionError):
        parse("cycle 0 bias 7 res 1023 pd_rst 0\ntimeout\n")


def test_step_one_runs_at_its_own_resistor_code(tmp_path):
    # The model swings 420 mV + 40 mV a bias code + 0.3 mV a resistor code,
    # so at res 1023 bias 0 would pass (726 mV) and at res 840 bias 2 is the
    # lowest above 720 mV.
    lines = run_bench(tmp_path)
    first = next(k for k, line in enumerate(lines) if line["busy"])
    assert first > 2 and all(codes(line) == START for line in lines[:first])
    found = [trial[-1] for trial in trials(lines)]
    assert found[:4] == [(7, STEP1_RES), (3, STEP1_RES), (1, STEP1_RES), (2, STEP1_RES)]
    assert found[4] == (2, 512) and len(found) == 14
    done = next(k for k, line in enumerate(lines) if line["done"])
    assert lines[done]["fail"] == 0 and codes(lines[done]) == (2, 736)
    cleared = next(k for k, line in enumerate(lines) if line["clear"])
    assert codes(lines[cleared + 2]) == START and codes(lines[-1]) == START


def test_failed_step_one_leaves_the_start_codes(tmp_path):
    # 952 mV at bias 7, res 840 is under a 1000 mV target, where res 1023
    # would swing 1006 mV and pass
    lines = run_bench(tmp_path, "+target_mv=1000")
    assert trials(lines) == [[(7, STEP1_RES)] * 6]
    done = next(k for k, line in enumerate(lines) if line["done"])
    assert lines[done]["fail"] == 1
    assert all(codes(line) == START for line in lines[done:])


def test_clear_in_step_one_returns_to_the_start_codes(tmp_path):
    lines = run_bench(tmp_path, "+clear_at=20")
    assert codes(lines[20]) == (3, STEP1_RES) and lines[20]["busy"] == 1
    assert all(codes(line) == START and not line["busy"] for line in lines[21:])


def test_trial_after_a_dead_read_opens_with_the_start_codes(tmp_path):
    # Under 715 mV the tank stops: bias 1 in step 1 (712 mV) and three
    # resistor trials. Each next trial holds the start codes for the kick
    # and then its own codes, in step 1 at res 840.
    lines = run_bench(tmp_path, "+stop_mv=715")
    kicked = [trial for trial in trials(lines) if trial[0] == START]
    assert [trial[-1] for trial in kicked] == [(2, STEP1_RES), (2, 768), (2, 704), (2, 736)]
    for trial in kicked:
        assert trial[:KICK_CYCLES] == [START] * KICK_CYCLES
        assert START not in trial[KICK_CYCLES:]
    assert [trial[-1] for trial in trials(lines)][:4] == [(7, STEP1_RES), (3, STEP1_RES), (1, STEP1_RES),
                                                          (2, STEP1_RES)]


def test_step_one_code_agrees_everywhere():
    # the RTL's parameter defaults and the benches' copies against STEP1_RES
    files = {"rtl/amp_cal.sv": r"parameter int RES_STEP1\s*=\s*(\d+)",
             "rtl/sequencer.sv": r"parameter int RES_STEP1\s*=\s*(\d+)",
             "benches/calibration_cosim.sv": r"localparam int RES_STEP1\s*=\s*(\d+)"}
    for path, pattern in files.items():
        found = re.findall(pattern, (ROOT / path).read_text())
        assert found == [str(STEP1_RES)], path

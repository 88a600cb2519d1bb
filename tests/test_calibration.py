# ------------------------------------------------------------------------------
# test_calibration.py    Calibration bench measurements, deck parts and wrapper
# ------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import band_table  # noqa: E402
from osarq import calbench  # noqa: E402
from osarq.calbench import CalibrationError  # noqa: E402
from osarq.codes import STEP1_RES  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibration"
STEP = 10e-12
FREQUENCY = 4.0e9


def sine(amplitude, stop=200e-9, offset=0.0, phase=0.3):
    time = np.arange(0.0, stop, STEP)
    return time, offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

def test_settled_swing_of_a_known_sine():
    time, wave = sine(0.72)
    swing, slope = calbench.settled_swing(time, wave, time[-1])
    assert swing == pytest.approx(0.72, rel=1e-3)
    assert abs(slope) < 0.05


def test_swing_slope_has_the_sign_of_the_envelope():
    time = np.arange(0.0, 200e-9, STEP)
    envelope = 0.72 * (1 + 0.02 * time / 100e-9)
    wave = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    swing, slope = calbench.settled_swing(time, wave, time[-1])
    assert slope == pytest.approx(2.0 * 0.72 / swing, rel=0.05)
    _, falling = calbench.settled_swing(time, wave[::-1] * 1.0, time[-1])
    assert falling < 0


def test_error_against_the_target():
    assert calbench.error_pct(0.756, 0.720) == pytest.approx(5.0)
    assert calbench.error_pct(0.684, 0.720) == pytest.approx(-5.0)
    with pytest.raises(CalibrationError):
        calbench.error_pct(0.7, 0.0)


def test_imbalance_of_a_known_pair_in_both_orders():
    time, plus = sine(0.40, offset=0.6)
    _, minus = sine(-0.36, offset=0.6)
    a = calbench.single_ended_swing(time, plus, time[-1])
    b = calbench.single_ended_swing(time, minus, time[-1])
    assert a == pytest.approx(0.40, rel=1e-3)
    assert b == pytest.approx(0.36, rel=1e-3)
    assert calbench.imbalance_pct(a, b) == pytest.approx(100 * 0.04 / 0.38, rel=1e-3)
    assert calbench.imbalance_pct(b, a) == pytest.approx(-100 * 0.04 / 0.38, rel=1e-3)


def test_swing_of_a_missing_or_garbled_wave_fails():
    time, wave = sine(0.72)
    with pytest.raises(CalibrationError):
        calbench.settled_swing(time[:2], wave[:2], time[1])
    with pytest.raises(CalibrationError):
        calbench.settled_swing(time, np.zeros_like(wave) + 0.1, time[-1])
    garbled = wave.copy()
    garbled[50] = np.nan
    with pytest.raises(CalibrationError):
        calbench.settled_swing(time, garbled, time[-1])
    with pytest.raises(CalibrationError):
        calbench.imbalance_pct(0.4, 0.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    value = 1.0 - 0.1 * np.exp(-time / 40e-9)
    settled = calbench.settle_time(time, value, 0.0, time[-1], 0.005)
    assert settled == pytest.approx(40e-9 * np.log(0.1 / 0.005), rel=0.01)
    assert calbench.settle_time(time, np.ones_like(time), 0.0, time[-1], 0.005) == 0.0


def test_ripple_is_averaged_out_before_settling():
    time = np.arange(0.0, 400e-9, STEP)
    value = 0.5 - 0.05 * np.exp(-time / 10e-9) + 2e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    with_ripple = calbench.settle_time(time, value, 0.0, 390e-9, 1e-3)
    assert with_ripple > 350e-9
    settled = calbench.settle_time(time, calbench.smoothed(time, value, 1e-9), 0.0, 390e-9, 1e-3)
    assert settled == pytest.approx(10e-9 * np.log(0.05 / 1e-3), abs=2e-9)
    with pytest.raises(CalibrationError):
        calbench.smoothed(time[:20], value[:20], 1e-9)


def test_worst_settling_in_both_orders():
    assert calbench.worst([30e-9, 50e-9]) == 50e-9
    assert calbench.worst([50e-9, 30e-9]) == 50e-9
    with pytest.raises(CalibrationError):
        calbench.worst([])


# ------------------------------------------------------------------------------
# Trial log
# ------------------------------------------------------------------------------

def test_trial_log_of_two_bands():
    trials, finish = calbench.read_trials((CASES / "trials_two_band.txt").read_text())
    assert [t["band"] for t in trials] == [32, 32, 34]
    assert [t["bias"] for t in trials] == [7, 6, 7]
    assert trials[1]["above"] == 0 and trials[0]["above"] == 1
    assert len(trials[0]["reads"]) == 3
    assert trials[0]["reads"][0][0] == pytest.approx(276e-9)
    assert finish == {"time": 812e-9, "band": 34, "bias": 7, "res": 512, "failed": 0}


def test_trial_log_unfinished_or_garbled_fails():
    text = (CASES / "trials_two_band.txt").read_text()
    unfinished = "\n".join(line for line in text.splitlines() if not line.startswith("finished"))
    with pytest.raises(CalibrationError, match="did not finish"):
        calbench.read_trials(unfinished)
    with pytest.raises(CalibrationError, match="not understood"):
        calbench.read_trials(text.replace("read 1 time 284000 comp 1", "read 1 time 284000 comp x"))
    with pytest.raises(CalibrationError):
        calbench.read_trials("")


# ------------------------------------------------------------------------------
# Inputs of the deck
# ------------------------------------------------------------------------------

def test_trial_length_from_the_register_block():
    cycles, waits = calbench.trial_cycles((ROOT / "rtl" / "regs.sv").read_text())
    assert cycles == sum(waits.values()) + 2
    text = "localparam logic [7:0]  RESET_CYCLES_RESET   = 8'd4;\n" \
           "localparam logic [7:0]  AMP_WAIT_RESET       = 8'd10;\n" \
           "localparam logic [3:0]  AMP_READS_RESET      = 4'd3;\n" \
           "localparam logic [7:0]  LOW_WAIT_RESET       = 8'd6;\n"
    assert calbench.trial_cycles(text)[0] == 25
    with pytest.raises(CalibrationError):
        calbench.trial_cycles(text.replace("AMP_WAIT_RESET", "AMP_HOLD_RESET"))


def test_loads_lose_only_the_idle_detector():
    text = (ROOT / "benches" / "tank_loads.sp").read_text()
    loads = calbench.loads_without_detector(text)
    names = [line.split()[0].lower() for line in loads.splitlines() if line.split()]
    assert ".subckt" in names and "xdiv" in names and "xbias" in names
    assert not set(calbench.DETECTOR_LINES) & set(names)
    assert re.search(r"^\.subckt\s+cal_tank_loads\s", loads, re.MULTILINE)
    with pytest.raises(CalibrationError):
        calbench.loads_without_detector(text.replace("xcmp ", "xcomp "))


def test_detector_hookup_comes_from_the_top_level():
    lines = calbench.detector_hookup((ROOT / "analog" / "osarq.sp").read_text())
    assert lines[0].split()[1:7] == ["outp", "outn", "vpk", "vref", "pd_rst", "pd_low"]
    assert lines[1].split()[1:4] == ["vpk", "vref", "ckr"]
    with pytest.raises(CalibrationError):
        calbench.detector_hookup("xpk outp outn vpk vref pd_rst pd_low vdda vss peakdet\n")


def test_band_table_lookup(tmp_path):
    band, fine = calbench.band_for("tt")
    assert 0 <= band < 64 and 0 <= fine < 1024
    path = tmp_path / "bands.json"
    path.write_text(json.dumps({"corners": {"tt": {"coarse_4g": 34, "fine_4g": 448}}}))
    assert calbench.band_for("tt", path) == (34, 448)
    with pytest.raises(CalibrationError):
        calbench.band_for("ss_hot", path)
    path.write_text("{garbled")
    with pytest.raises(CalibrationError):
        calbench.band_for("tt", path)
    with pytest.raises(CalibrationError):
        calbench.band_for("tt", tmp_path / "missing.json")


def test_wave_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CalibrationError):
        calbench.read_waves(tmp_path / "missing.dat")
    path = tmp_path / "short.dat"
    path.write_text("time v(outp)\n0 1\n1 2\n")
    with pytest.raises(CalibrationError):
        calbench.read_waves(path)


# ------------------------------------------------------------------------------
# Band table generator
# ------------------------------------------------------------------------------

def test_band_table_from_a_dco_log_and_the_datasheet(tmp_path):
    assert band_table.from_log("coarse_4g = 34\nfine_4g = 448\nkdco_khz = 20.7\n") == \
        {"coarse_4g": 34, "fine_4g": 448}
    with pytest.raises(band_table.TableError):
        band_table.from_log("coarse_4g = 34\n")
    text = "| coarse_4g | 34 | 48 | 18 |  |\n| fine_4g | 448 | 205 | 551 |  |\n"
    corners = band_table.from_datasheet(text)
    assert corners["ss_hot"] == {"coarse_4g": 48, "fine_4g": 205}
    assert corners["ff_cold"] == {"coarse_4g": 18, "fine_4g": 551}
    with pytest.raises(band_table.TableError):
        band_table.from_datasheet(text.splitlines()[0])
    folder = tmp_path / "run" / "spec" / "dco" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("coarse_4g = 35\nfine_4g = 300\n")
    output = tmp_path / "bands.json"
    assert band_table.main(["--run", str(tmp_path / "run"), "--output", str(output)]) == 0
    assert json.loads(output.read_text())["corners"] == {"tt": {"coarse_4g": 35, "fine_4g": 300}}
    assert band_table.main(["--run", str(tmp_path / "none"), "--output", str(output)]) == 1


def test_committed_band_table_matches_its_source():
    table = json.loads(calbench.BAND_TABLE.read_text())
    if table["source"].startswith("DCO datasheet"):
        expected = band_table.from_datasheet((ROOT / "doc" / "datasheet" / "dco.md").read_text())
        assert table["corners"] == expected


# ------------------------------------------------------------------------------
# Wrapper in Icarus
# ------------------------------------------------------------------------------

def run_wrapper(folder, *plusargs):
    """The wrapper around the swing model of calibration_cosim_tb; its output and trial log."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed for the wrapper test"
    output = folder / "tb.vvp"
    sources = [str(p) for p in sorted((ROOT / "rtl").glob("*.sv"))]
    sources += [str(ROOT / "benches" / "calibration_cosim.sv"), str(ROOT / "tests" / "rtl" / "calibration_cosim_tb.sv")]
    subprocess.run([iverilog, "-g2012", "-s", "calibration_cosim_tb", "-o", str(output)] + sources,
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(output), "+trials=1", *plusargs],
                            cwd=folder, check=True, capture_output=True, text=True)
    trials, finish = calbench.read_trials((folder / "calibration_trials.txt").read_text())
    return result.stdout, trials, finish


def test_wrapper_runs_both_steps_at_two_bands(tmp_path):
    # At res 840 the model swings 692 mV + 40 mV a bias code at band 32 and
    # 20 mV less at band 34, so step 1 ends at bias 1 and 2, where res 1023
    # would pass bias 0 at both bands.
    output, trials, finish = run_wrapper(tmp_path, "+band_first=32", "+band_second=34")
    assert "result coarse 34 bias 2 res 736 failed 0" in output
    # step 1: the start trial and three of the binary search; step 2: ten
    assert [t["band"] for t in trials].count(32) == 14
    assert [t["band"] for t in trials].count(34) == 14
    step_one = trials[:4] + trials[14:18]
    assert [(t["bias"], t["res"]) for t in step_one] == [(7, STEP1_RES), (3, STEP1_RES), (1, STEP1_RES),
                                                        (0, STEP1_RES), (7, STEP1_RES), (3, STEP1_RES),
                                                        (1, STEP1_RES), (2, STEP1_RES)]
    assert (trials[4]["bias"], trials[4]["res"]) == (1, 512)
    assert (finish["bias"], finish["res"], finish["failed"]) == (2, 736, 0)
    first = trials[0]
    _, waits = calbench.trial_cycles((ROOT / "rtl" / "regs.sv").read_text())
    assert first["reads"][0][0] - first["time"] == pytest.approx(8e-9 * (waits["RESET_CYCLES"] + waits["AMP_WAIT"]))


def test_wrapper_fails_when_the_comparator_never_trips(tmp_path):
    output, trials, finish = run_wrapper(tmp_path, "+band_first=34", "+target_mv=5000")
    assert "result coarse 34 bias 7 res 1023 failed 1" in output
    assert len(trials) == 1 and finish["failed"] == 1
    assert (trials[0]["bias"], trials[0]["res"]) == (7, STEP1_RES)


def test_wrapper_goes_on_after_a_trial_stops_the_tank(tmp_path):
    # res 512 at bias 2 swings 653 mV, under the 660 mV at which the model stops
    output, trials, finish = run_wrapper(tmp_path, "+band_first=34", "+stop_mv=660")
    assert "result coarse 34 bias 2 res 736 failed 0 restarts 1" in output
    stopped = [k for k, t in enumerate(trials) if not t["running"]]
    assert [(trials[k]["bias"], trials[k]["res"]) for k in stopped] == [(2, 512)]
    assert (trials[stopped[0] + 1]["bias"], trials[stopped[0] + 1]["res"]) == (2, 768)
    assert len(trials) == 14 and finish["failed"] == 0


def test_wrapper_goes_on_after_a_stop_at_bias_7(tmp_path):
    # Bias 6 at res 840 swings 912 mV against 930, so step 1 ends at bias 7.
    # Its binary search tries bias 3 first (792 mV), which stops the tank, then
    # 5 and 6, and the SAR's first trial at bias 7 (853 mV) stops it again
    output, trials, finish = run_wrapper(tmp_path, "+band_first=34", "+target_mv=930", "+stop_mv=860")
    assert "failed 0 restarts 2" in output
    stopped = [(t["bias"], t["res"]) for t in trials if not t["running"]]
    assert stopped == [(3, STEP1_RES), (7, 512)]
    assert [t["bias"] for t in trials[:4]] == [7, 3, 5, 6]
    assert finish["bias"] == 7 and 765 <= finish["res"] <= 772


def test_wrapper_fails_when_the_kept_code_stops_the_tank(tmp_path):
    # Bias 2 at res 840 swings 752 mV, so step 1 ends at bias 3 after a stop.
    # There a code stops the tank whenever it swings under 760 mV, 40 mV over
    # the target, so the SAR closes on a stopped code.
    output, trials, finish = run_wrapper(tmp_path, "+band_first=34", "+stop_mv=760")
    assert "result coarse 34 bias 7 res 1023 failed 1" in output
    assert [(t["bias"], t["res"], t["running"]) for t in trials[2:4]] == [(1, STEP1_RES, 0), (2, STEP1_RES, 0)]
    assert not trials[-1]["running"] and trials[-1]["bias"] == 3 and finish["failed"] == 1


# ------------------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------------------

def synthetic_run():
    """Two trials on a made-up run: swing 0.90 V before, 0.74 V from the second trial on.

    The second trial starts at 400 ns and lowers the swing with a 20 ns time
    constant. vpk settles with a 5 ns time constant after each pd_rst release,
    32 ns into its trial.
    """
    time = np.arange(0.0, 900e-9, STEP)
    starts = [212e-9, 400e-9]
    amplitude = np.where(time < starts[1], 0.90, 0.74 + 0.16 * np.exp(-(time - starts[1]) / 20e-9))
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    outp = 0.6 + 0.52 * amplitude * carrier
    outn = 0.6 - 0.48 * amplitude * carrier
    pd_rst = np.zeros_like(time)
    vpk = np.full_like(time, 0.45)
    for start in starts:
        released = start + 32e-9
        pd_rst[(time >= start) & (time < released)] = 1.2
        after = time >= released
        vpk[(time >= start) & (time < released)] = 0.0
        vpk[after] = 0.45 * (1 - np.exp(-(time[after] - released) / 5e-9))
    waves = {"outp": outp, "outn": outn, "vpk": vpk, "vref": np.full_like(time, 0.44),
             "pd_rst": pd_rst, "finished_s": np.zeros_like(time), "failed_s": np.zeros_like(time)}
    text = "\n".join([
        "trial 1 time 212000 band 34 bias 7 res 840",
        "read 1 time 276000 comp 1", "read 1 time 284000 comp 1", "read 1 time 292000 comp 1",
        "decide 1 time 356000 above 1 running 1",
        "trial 2 time 400000 band 34 bias 6 res 840",
        "read 2 time 464000 comp 1", "read 2 time 472000 comp 1", "read 2 time 480000 comp 1",
        "decide 2 time 544000 above 0 running 1",
        "finished time 700000 band 34 bias 7 res 1023 failed 0"])
    trials, finish = calbench.read_trials(text)
    return time, waves, trials, finish


def test_figures_of_a_known_run():
    time, waves, trials, finish = synthetic_run()
    values = calbench.figures(time, waves, trials, finish, 0.72, 1.2, 19)
    assert values["precal_swing_v"] == pytest.approx(0.90, rel=2e-3)
    assert values["precal_error_pct"] == pytest.approx(25.0, abs=0.3)
    assert values["swing_v"] == pytest.approx(0.74, rel=2e-3)
    assert values["swing_error_pct"] == pytest.approx(100 * (0.74 / 0.72 - 1), abs=0.3)
    assert values["imbalance_pct"] == pytest.approx(100 * 0.04 / 0.50, rel=0.01)
    assert values["trials"] == 2 and values["cal_fail"] == 0
    assert values["reset_ns"] == pytest.approx(32.0, abs=0.1)
    assert values["first_read_ns"] == pytest.approx(40.0)
    # against vpk at the last read, 24 ns after the release
    detector = 5 * np.log(1 / (np.exp(-24 / 5) + 1e-3 / 0.45))
    assert values["detector_settle_ns"] == pytest.approx(detector, abs=0.5)
    # the second trial's swing against its value at the last read, 56 ns in
    at_read = 0.74 + 0.16 * np.exp(-56 / 20)
    expected = 20 * np.log(1 / (np.exp(-56 / 20) + 0.005 * at_read / 0.16))
    assert values["swing_settle_ns"] == pytest.approx(expected, abs=1.0)
    assert values["read_needs_ns"] == pytest.approx(max(expected, 32 + detector), abs=1.0)
    assert values["read_margin_ns"] == pytest.approx(40 - values["read_needs_ns"])


def test_figures_of_a_run_stopped_early_fail():
    time, waves, trials, finish = synthetic_run()
    cut = time < 750e-9
    with pytest.raises(CalibrationError):
        calbench.figures(time[cut], {k: v[cut] for k, v in waves.items()}, trials, finish, 0.72, 1.2, 19)

# ------------------------------------------------------------------------------
# test_gmid_sweep.py    Checks of the gm/ID and delay arithmetic
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import stat
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gmid_sweep as sweep  # noqa: E402

VT = 0.4
BETA = 2e-4


def square_law(vgs):
    return [BETA * (v - VT) ** 2 if v > VT else 1e-15 for v in vgs]


def grid(stop=1.2, step=0.01):
    return [round(i * step, 6) for i in range(int(round(stop / step)) + 1)]


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def test_square_law_gm_over_id():
    vgs = grid()
    ratio, gm = sweep.gm_over_id(vgs, square_law(vgs))
    for v in (0.5, 0.6, 0.8, 1.1):
        j = vgs.index(v)
        assert ratio[j] == pytest.approx(2.0 / (v - VT), rel=1e-9)
        assert gm[j] == pytest.approx(2 * BETA * (v - VT), rel=1e-9)


def test_subthreshold_slope():
    slope_factor, thermal = 1.3, 0.02585
    vgs = grid(0.3, 0.005)
    ids = [1e-9 * math.exp(v / (slope_factor * thermal)) for v in vgs]
    ratio, _ = sweep.gm_over_id(vgs, ids)
    # central differences of an exponential read high by (step / n Ut)^2 / 6
    assert ratio[30] == pytest.approx(1 / (slope_factor * thermal), rel=5e-3)


def test_output_conductance():
    lam, vds, dvds = 0.1, 0.6, 0.02
    base = [1e-5, 2e-5]
    low = [i * (1 + lam * (vds - dvds / 2)) for i in base]
    high = [i * (1 + lam * (vds + dvds / 2)) for i in base]
    mid = [i * (1 + lam * vds) for i in base]
    for value in sweep.gds_over_id(low, high, mid, dvds):
        assert value == pytest.approx(lam / (1 + lam * vds), rel=1e-9)
    # swapped drain points give the wrong sign
    assert sweep.gds_over_id(high, low, mid, dvds)[0] < 0


def test_transit_frequency():
    assert sweep.transit_frequency_ghz(1e-3, 1e-15) == pytest.approx(159.154943, rel=1e-6)
    with pytest.raises(sweep.SweepError):
        sweep.transit_frequency_ghz(1e-3, 0.0)


def test_derivative_rejects_bad_sweeps():
    with pytest.raises(sweep.SweepError):
        sweep.derivative([0.0, 0.2, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(sweep.SweepError):
        sweep.derivative([0.0, 0.1], [1.0, 2.0])
    with pytest.raises(sweep.SweepError):
        sweep.derivative([0.0, 0.1, 0.2], [1.0, 2.0])


def pmos_columns(vgs):
    """Columns as ngspice gives them for the pmos deck: negative gate and currents."""
    columns = {"v(g)": [-v for v in vgs]}
    device = "sg13_lv_pmos"
    for k, _ in enumerate(sweep.LENGTHS_UM):
        ids = square_law(vgs)
        for tag, scale in (("m", 1.0), ("l", 0.999), ("h", 1.001)):
            columns["i(vd%s%d)" % (tag, k)] = [i * scale for i in ids]
        for parameter, value in (("cgg", 1e-15), ("cgsol", 0.25e-15),
                                 ("cgdol", 0.25e-15), ("vth", -VT)):
            columns[sweep.device_parameter("xm%d" % k, device, parameter)] = [value] * len(vgs)
    return columns


def test_rows_use_magnitudes():
    vgs = grid()
    rows = sweep.gmid_rows(pmos_columns(vgs), "sg13_lv_pmos")
    assert len(rows) == len(sweep.LENGTHS_UM) * len(vgs)
    row = [r for r in rows if r[0] == 0.13 and r[1] == 0.8][0]
    l_um, v, id_per_w, gm_id, gds_id, ft_ghz, vth = row
    assert id_per_w == pytest.approx(BETA * 0.16 / 1e-6, rel=1e-9)
    assert gm_id == pytest.approx(5.0, rel=1e-9)
    assert gds_id == pytest.approx(0.002 / sweep.DVDS_V, rel=1e-6)
    assert ft_ghz == pytest.approx(2 * BETA * 0.4 / (2 * math.pi * 1.5e-15) / 1e9, rel=1e-9)
    assert vth == pytest.approx(VT)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")


def test_read_wrdata(tmp_path):
    table = tmp_path / "sweep.txt"
    write_table(table, ["v-sweep", "v(g)", "i(vd)"], [["0", "0", "1e-9"], ["0.1", "0.1", "2e-9"]])
    columns = sweep.read_wrdata(table, ["v(g)", "i(vd)"])
    assert columns["i(vd)"] == [1e-9, 2e-9]


@pytest.mark.parametrize("rows, header", [
    ([["0", "0", "abc"]], ["v-sweep", "v(g)", "i(vd)"]),
    ([["0", "0", "nan"]], ["v-sweep", "v(g)", "i(vd)"]),
    ([["0", "0"]], ["v-sweep", "v(g)", "i(vd)"]),
    ([["0", "0"]], ["v-sweep", "v(g)"]),
    ([], ["v-sweep", "v(g)", "i(vd)"]),
])
def test_read_wrdata_rejects_garbled(tmp_path, rows, header):
    table = tmp_path / "sweep.txt"
    write_table(table, header, rows)
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(table, ["v(g)", "i(vd)"])


def test_read_wrdata_rejects_missing(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(tmp_path / "none.txt", ["v(g)"])


def test_read_figures():
    log = "tphl0               =  7.9e-11 targ=  2.3e-09 trig=  2.2e-09\ntphl0 = 7.9e-11\n"
    assert sweep.read_figures(log, ["tphl0"]) == {"tphl0": 7.9e-11}
    with pytest.raises(sweep.SweepError):
        sweep.read_figures(log, ["tphl0", "tplh0"])
    with pytest.raises(sweep.SweepError):
        sweep.read_figures("tplh0 = garbage\n", ["tplh0"])


def test_delay_rows_keep_edges(monkeypatch, tmp_path):
    cases = sweep.delay_cases([(1.0, 2.0)], 10.0)
    log = "".join("tphl%d = %g\ntplh%d = %g\n" % (k, 80e-12, k, 60e-12) for k in range(len(cases)))
    monkeypatch.setattr(sweep, "run_ngspice", lambda deck, folder, name: log)
    rows = sweep.delay_rows("tt", [(1.0, 2.0)], 10.0, tmp_path)
    assert rows[0][:7] == ("sg13g2_inv_1", "", "", "fo4", 80.0, 60.0, 70.0)
    assert [r[3] for r in rows[3:]] == ["none", "fo4", "10ff"]


# ------------------------------------------------------------------------------
# Whole script against a broken simulator
# ------------------------------------------------------------------------------

def fake_kit(tmp_path, monkeypatch, body):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* empty\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + os.environ["PATH"])


@pytest.mark.parametrize("body", [
    "exit 0\n",
    "exit 1\n",
    "echo 'v-sweep v(g)' > sweep.txt\necho '0 0' >> sweep.txt\n",
    "echo 'v-sweep v(g) i(vdm0)' > sweep.txt\necho '0 0 **' >> sweep.txt\n",
])
def test_broken_simulator_fails(tmp_path, monkeypatch, body):
    fake_kit(tmp_path, monkeypatch, body)
    assert sweep.main(["--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()

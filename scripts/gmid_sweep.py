#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid_sweep.py    gm/ID and inverter delay tables for sg13_lv
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
WIDTH_UM   = 1.0
VDS_V      = 0.6
VGS_MAX_V  = 1.2
VGS_STEP_V = 0.005
DVDS_V     = 0.02

# model section, temperature (C), supply (V)
CORNERS = {
    "tt":      ("mos_tt", 27.0,  1.20),
    "ss_hot":  ("mos_ss", 125.0, 1.14),
    "ff_cold": ("mos_ff", -40.0, 1.26),
}

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4")

GMID_COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gds_id", "ft_ghz", "vth")
DELAY_COLUMNS = ("cell", "wn_um", "wp_um", "load", "tphl_ps", "tplh_ps", "tpd_ps")

HELP = """\
Sweeps sg13_lv_nmos and sg13_lv_pmos (w = 1 um, |vds| = 0.6 V, |vgs| from 0 to
1.2 V, l = 0.13 to 1.0 um) in ngspice and writes, for every corner asked for:

  build/gmid/<device>_<corner>.csv   l_um, vgs, id_per_w (A/m), gm_id (1/V),
                                     gds_id (1/V), ft_ghz, vth (model, V)
  build/gmid/delay_<corner>.csv      FO4 delay of sg13g2_inv_1/2/4, and of an
                                     sg13_lv inverter of the given widths
                                     unloaded, at FO4 and into --load-ff

vgs, vth and the currents are magnitudes, so the pmos table reads like the
nmos one. gm and gds are central differences of the drain current, and ft is
gm / (2 pi cgg) with cgg the intrinsic gate capacitance plus both overlaps.
The delay runs use the corner supply and temperature.
"""


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def derivative(x, y):
    """Central differences inside, one-sided at both ends."""
    if len(x) != len(y) or len(x) < 3:
        raise SweepError("derivative needs two equal series of at least 3 points")
    slope = []
    for i in range(len(x)):
        low = max(i - 1, 0)
        high = min(i + 1, len(x) - 1)
        step = x[high] - x[low]
        if step <= 0:
            raise SweepError("sweep is not strictly increasing at point %d" % i)
        slope.append((y[high] - y[low]) / step)
    return slope


def gm_over_id(vgs, ids):
    gm = derivative(vgs, ids)
    return [g / i if i > 0 else float("nan") for g, i in zip(gm, ids)], gm


def gds_over_id(ids_low, ids_high, ids, dvds):
    if dvds <= 0:
        raise SweepError("drain step must be positive")
    return [(high - low) / dvds / i if i > 0 else float("nan")
            for low, high, i in zip(ids_low, ids_high, ids)]


def transit_frequency_ghz(gm, cgg):
    if cgg <= 0:
        raise SweepError("gate capacitance must be positive, got %g" % cgg)
    return gm / (2.0 * math.pi * cgg) / 1e9


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError("ngspice wrote no table %s" % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SweepError("table %s is empty" % path)
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError("table %s lacks %s" % (path, ", ".join(missing)))
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise SweepError("%s line %d has %d fields, header has %d"
                             % (path, number, len(row), len(header)))
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError:
                raise SweepError("%s line %d: %r is not a number" % (path, number, field))
            if not math.isfinite(value):
                raise SweepError("%s line %d: %s is not finite" % (path, number, name))
            columns[name].append(value)
    return {name: columns[name] for name in names}


def read_figures(text, names):
    """Pick `name = value` lines out of ngspice's standard output."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name in names:
            try:
                found[name] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise SweepError("figure %s is garbled: %r" % (name, line))
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError("ngspice printed no %s" % ", ".join(missing))
    return found


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def model_lines(corner):
    section = CORNERS[corner][0]
    return ".lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib %s\n" % (
        pdk_root(), section)


def run_ngspice(deck, folder, name):
    folder = pathlib.Path(folder)
    spiceinit = pathlib.Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SweepError("kit .spiceinit not found at %s" % spiceinit)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck_path = folder / (name + ".sp")
    deck_path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=pdk_root(), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise SweepError("ngspice is not on the PATH")
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise SweepError("ngspice failed on %s (exit %d), log in %s"
                         % (name, result.returncode, folder))
    return log


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def junctions(width_um):
    return "ad=%gp as=%gp pd=%gu ps=%gu" % (
        width_um * 0.34, width_um * 0.34, 2 * (width_um + 0.34), 2 * (width_um + 0.34))


def device_parameter(instance, device, parameter):
    return "@n.%s.n%s[%s]" % (instance, device, parameter)


def gmid_deck(device, corner):
    sign = -1.0 if device.endswith("pmos") else 1.0
    temperature = CORNERS[corner][1]
    lines = ["* gm/ID sweep %s %s" % (device, corner), model_lines(corner),
             ".temp %g" % temperature, "vg g 0 0"]
    saves = ["v(g)"]
    for k, length in enumerate(LENGTHS_UM):
        for tag, vds in (("m", VDS_V), ("l", VDS_V - DVDS_V / 2), ("h", VDS_V + DVDS_V / 2)):
            lines.append("vd%s%d d%s%d 0 %g" % (tag, k, tag, k, sign * vds))
            lines.append("x%s%d d%s%d g 0 0 %s w=%gu l=%gu %s"
                         % (tag, k, tag, k, device, WIDTH_UM, length, junctions(WIDTH_UM)))
            saves.append("i(vd%s%d)" % (tag, k))
        for parameter in ("cgg", "cgsol", "cgdol", "vth"):
            saves.append(device_parameter("xm%d" % k, device, parameter))
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "dc vg 0 %g %g" % (sign * VGS_MAX_V, sign * VGS_STEP_V),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines), saves


def gmid_rows(columns, device):
    vgs = [abs(v) for v in columns["v(g)"]]
    rows = []
    for k, length in enumerate(LENGTHS_UM):
        ids = [abs(i) for i in columns["i(vdm%d)" % k]]
        ids_low = [abs(i) for i in columns["i(vdl%d)" % k]]
        ids_high = [abs(i) for i in columns["i(vdh%d)" % k]]
        cgg = [sum(columns[device_parameter("xm%d" % k, device, p)][j]
                   for p in ("cgg", "cgsol", "cgdol")) for j in range(len(vgs))]
        vth = columns[device_parameter("xm%d" % k, device, "vth")]
        ratio, gm = gm_over_id(vgs, ids)
        gds_ratio = gds_over_id(ids_low, ids_high, ids, DVDS_V)
        for j in range(len(vgs)):
            rows.append((length, vgs[j], ids[j] / (WIDTH_UM * 1e-6), ratio[j], gds_ratio[j],
                         transit_frequency_ghz(gm[j], cgg[j]), abs(vth[j])))
    return rows


def sweep_device(device, corner, folder):
    deck, saves = gmid_deck(device, corner)
    run_ngspice(deck, folder, "gmid_%s_%s" % (device, corner))
    columns = read_wrdata(pathlib.Path(folder) / "sweep.txt", saves)
    expected = int(round(VGS_MAX_V / VGS_STEP_V)) + 1
    if len(columns["v(g)"]) != expected:
        raise SweepError("%s %s: %d sweep points, expected %d"
                         % (device, corner, len(columns["v(g)"]), expected))
    return gmid_rows(columns, device)


# ------------------------------------------------------------------------------
# Inverter delay
# ------------------------------------------------------------------------------

def delay_cases(inverters, load_ff):
    cases = [(cell, None, None, "fo4") for cell in KIT_INVERTERS]
    for wn, wp in inverters:
        cases += [("lv_inv", wn, wp, "none"), ("lv_inv", wn, wp, "fo4"),
                  ("lv_inv", wn, wp, "%gff" % load_ff)]
    return cases


def delay_deck(corner, cases, load_ff):
    _, temperature, supply = CORNERS[corner]
    cells = "%s/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" % pdk_root()
    lines = ["* inverter delay %s" % corner, model_lines(corner), ".include " + cells,
             ".temp %g" % temperature,
             "vdd vdd 0 %g" % supply,
             "vin in 0 pulse(0 %g 200p 30p 30p 1970p 4n)" % supply]
    widths = sorted({(wn, wp) for _, wn, wp, _ in cases if wn is not None})
    for n, (wn, wp) in enumerate(widths):
        lines += [".subckt lv_inv_%d y a vdd vss" % n,
                  "xn y a vss vss sg13_lv_nmos w=%gu l=0.13u %s" % (wn, junctions(wn)),
                  "xp y a vdd vdd sg13_lv_pmos w=%gu l=0.13u %s" % (wp, junctions(wp)),
                  ".ends"]
    measures = []
    control = []
    for k, (cell, wn, wp, load) in enumerate(cases):
        name = cell if wn is None else "lv_inv_%d" % widths.index((wn, wp))
        # the driver has the size of the stage under test and sees FO4 itself
        lines.append("xdrv%d a%d in vdd 0 %s" % (k, k, name))
        lines.append("xdut%d y%d a%d vdd 0 %s" % (k, k, k, name))
        for extra in range(3):
            lines.append("xin%d_%d ni%d_%d a%d vdd 0 %s" % (k, extra, k, extra, k, name))
        if load == "fo4":
            for extra in range(4):
                lines.append("xout%d_%d no%d_%d y%d vdd 0 %s" % (k, extra, k, extra, k, name))
        elif load != "none":
            lines.append("cload%d y%d 0 %gf" % (k, k, load_ff))
        half = supply / 2
        control.append("meas tran tphl%d trig v(a%d) val=%g rise=1 targ v(y%d) val=%g fall=1"
                       % (k, k, half, k, half))
        control.append("meas tran tplh%d trig v(a%d) val=%g fall=1 targ v(y%d) val=%g rise=1"
                       % (k, k, half, k, half))
        measures += ["tphl%d" % k, "tplh%d" % k]
    lines += [".option method=trap", ".control", "set num_threads=1",
              "tran 0.5p 4n 0 1p"]
    lines += control
    lines += ["print %s" % name for name in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), measures


def delay_rows(corner, inverters, load_ff, folder):
    cases = delay_cases(inverters, load_ff)
    deck, measures = delay_deck(corner, cases, load_ff)
    log = run_ngspice(deck, folder, "delay_%s" % corner)
    figures = read_figures(log, measures)
    rows = []
    for k, (cell, wn, wp, load) in enumerate(cases):
        fall = figures["tphl%d" % k] * 1e12
        rise = figures["tplh%d" % k] * 1e12
        if fall <= 0 or rise <= 0:
            raise SweepError("%s %s: non-positive delay" % (cell, load))
        rows.append((cell, "" if wn is None else wn, "" if wp is None else wp, load,
                     round(fall, 2), round(rise, 2), round((fall + rise) / 2, 2)))
    return rows


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow(["%.6g" % value if isinstance(value, float) else value
                             for value in row])


def parse_widths(text):
    try:
        wn, wp = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("expected WN,WP in um, e.g. 1,2")
    if wn < 0.15 or wp < 0.15:
        raise argparse.ArgumentTypeError("widths below 0.15 um")
    return wn, wp


def main(argv=None):
    parser = argparse.ArgumentParser(description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS) + ["all"],
                        help="corner to run, repeatable (default tt)")
    parser.add_argument("--inverter", action="append", type=parse_widths, metavar="WN,WP",
                        help="sg13_lv inverter widths in um, repeatable (default 1,2)")
    parser.add_argument("--load-ff", type=float, default=10.0,
                        help="fixed load for the sg13_lv inverter rows (default 10)")
    parser.add_argument("--out", default="build/gmid", help="output folder")
    parser.add_argument("--keep", action="store_true", help="keep the run folders")
    args = parser.parse_args(argv)

    corners = args.corner or ["tt"]
    if "all" in corners:
        corners = list(CORNERS)
    inverters = args.inverter or [(1.0, 2.0)]
    out = pathlib.Path(args.out)

    try:
        for corner in corners:
            for device in DEVICES:
                folder = tempfile.mkdtemp(prefix="gmid_")
                rows = sweep_device(device, corner, folder)
                write_csv(out / ("%s_%s.csv" % (device, corner)), GMID_COLUMNS, rows)
                if not args.keep:
                    shutil.rmtree(folder)
            folder = tempfile.mkdtemp(prefix="gmid_")
            rows = delay_rows(corner, inverters, args.load_ff, folder)
            write_csv(out / ("delay_%s.csv" % corner), DELAY_COLUMNS, rows)
            if not args.keep:
                shutil.rmtree(folder)
            print("%s: wrote %s" % (corner, out))
    except SweepError as error:
        print("gmid_sweep: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# powerbench.py    Supply power of the whole IP in lock
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import spice
from .loopbench import (F_REF, F_TARGET, PHASE_GUESS, REF_LEAD, RTL, T_REF, compile_logic, cycle_log,
                        note, say, transistor_deck)
from .netlist import count_transistors
from .waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PRESET_TABLE = ROOT / "osarq" / "power_presets.json"
TOP = ROOT / "analog" / "osarq.sp"
LOGIC_SCRIPT = ROOT / "scripts" / "logic_power.sh"

SUPPLIES = ("vdda", "vddc", "vddd")

# Top-level instances by block, each on its own supply source in the bench
BLOCKS = {
    "dco":         ["xdco"],
    "peakdet":     ["xpk"],
    "comparator":  ["xcmp"],
    "bias":        ["xbias"],
    "divider":     ["xdiv"],
    "predriver":   ["xpi", "xpq"],
    "lane_driver": [f"xl{p}{k}" for p in "iq" for k in range(4)],
    "converter":   ["xc0", "xc90", "xc180", "xc270", "xd90a", "xd90b", "xd180", "xd270"],
    "tspc":        ["xfb"],
    "retimer":     ["xrt"],
    "tdc":         ["xtdc"],
}

# REF edges of the run and the edges that bound the average. The average
# starts at REF edge 4 because the DCO's swing is still settling after the
# code change at 7 ns (note power-dco-swing-settling). Only the conversion of
# REF edge 0 starts from a stale FBR edge.
REF_CYCLES = 8
WINDOW = (4, 7)
FREQUENCY_TOLERANCE = 1e-3


class PowerError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Preset table
# ------------------------------------------------------------------------------

PRESET_KEYS = {"coarse", "fine", "bias", "res", "gain", "kdco_hz", "buffer_delay", "zero", "period",
               "period_steps", "lock_delay"}


def load_presets(corner, path=PRESET_TABLE):
    """Codes in lock at one corner, the TDC calibration and the run they came from."""
    try:
        table = json.loads(Path(path).read_text())
        row = table["corners"][corner]
        run = table["run"]
    except (OSError, ValueError) as error:
        raise PowerError(f"{path}: {error}") from error
    except KeyError as error:
        raise PowerError(f"{path} has no {error} entry for corner {corner}") from error
    missing = PRESET_KEYS - row.keys()
    if missing:
        raise PowerError(f"{path}, corner {corner}, lacks {', '.join(sorted(missing))}")
    presets = {k: row[k] for k in ("coarse", "fine", "bias", "res", "gain", "kdco_hz", "buffer_delay")}
    tdc = {k: row[k] for k in ("zero", "period", "period_steps", "lock_delay")}
    return presets, tdc, run


# ------------------------------------------------------------------------------
# Top level with one supply port a block
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block_of(instance):
    for block, names in BLOCKS.items():
        if instance in names:
            return block
    return None


def split_top(text, name="osarq", new_name="osarq_power"):
    """The top level with each block's supply pin on a port of its own.

    Returns the new subcircuit and the added ports as (port, supply, block).
    The old supply ports stay and carry nothing. An element on a supply
    that is not in BLOCKS fails, so a new block is never left out of the sum.
    """
    lines = logical_lines(text)
    header = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\b", line, re.IGNORECASE)]
    if len(header) != 1:
        raise PowerError(f"{len(header)} subcircuits named {name}")
    start = header[0]
    end = next((k for k in range(start, len(lines)) if re.match(r"^\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise PowerError(f"subcircuit {name} has no .ends")
    ports, seen, body = [], set(), []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            body.append(line)
            continue
        supplies = [w for w in words[1:] if w in SUPPLIES]
        if not supplies:
            body.append(line)
            continue
        instance = words[0].lower()
        block = block_of(instance)
        if block is None or not instance.startswith("x") or len(set(supplies)) != 1:
            raise PowerError(f"{words[0]} on {', '.join(supplies)} belongs to no block of the power split")
        supply = supplies[0]
        port = f"{supply}_{block}"
        if port not in seen:
            seen.add(port)
            ports.append((port, supply, block))
        body.append(" ".join([words[0]] + [port if w == supply else w for w in words[1:-1]] + [words[-1]]))
    missing = [n for names in BLOCKS.values() for n in names
               if not any(line.split()[:1] == [n] for line in body)]
    if missing:
        raise PowerError(f"instances {', '.join(missing)} are not in {name}")
    head = lines[start].split()
    head[1] = new_name
    head += [port for port, _, _ in ports]
    wrapped = [" ".join(head[:2])] + ["+ " + " ".join(head[k:k + 10]) for k in range(2, len(head), 10)]
    return "\n".join(wrapped + body + [f".ends {new_name}", ""]), ports


def power_deck(deck, top_path, ports, vdd, probe):
    """The loop bench's transistor deck on the split top, with the probe of this bench."""
    include = f".include {TOP}"
    instance = " vdda vddc vddd 0 osarq"
    lines = deck.splitlines()
    if lines.count(include) != 1 or sum(line.endswith(instance) for line in lines) != 1:
        raise PowerError("the transistor deck no longer includes the top level or instantiates it as expected")
    out = []
    for line in lines:
        if line == include:
            out.append(f".include {top_path}")
            out += [f"v_{port} {port} 0 {vdd}" for port, _, _ in ports]
        elif line.endswith(instance):
            out.append(line[:-len(" osarq")] + " " + " ".join(p for p, _, _ in ports) + " osarq_power")
        elif line.startswith("wrdata "):
            continue
        elif line == ".endc":
            out.append(f"wrdata {probe} v(ref) v(xip.outp) v(xip.outn) v(xip.fb) "
                       + " ".join(f"i(v_{port})" for port, _, _ in ports))
            out.append(line)
        else:
            out.append(line)
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def whole_cycles(reference_edges, first, last):
    """Start and end of the window from REF edge `first` to REF edge `last`."""
    edges = np.asarray(reference_edges, dtype=float)
    if not 0 <= first < last < edges.size:
        raise PowerError(f"REF edges {first} to {last} asked of {edges.size}")
    spacing = np.diff(edges[first:last + 1])
    if np.any(np.abs(spacing / T_REF - 1) > 0.01):
        raise PowerError(f"REF edges are not one reference period apart: {spacing * 1e9} ns")
    return edges[first], edges[last]


def mean_power(time, current, vdd, start, stop):
    """Power drawn from a source over [start, stop], from its branch current.

    ngspice gives a source's current flowing into its positive terminal, so
    a supply that delivers power reads negative. The current is integrated
    with the trapezoid rule on the simulator's own time points, with the
    window ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise PowerError("time and current must be equal, increasing and at least two long")
    if not np.all(np.isfinite(current)):
        raise PowerError("current holds values that are not numbers")
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return -vdd * charge / (stop - start)


def frequency_and_slope(edges, start, stop):
    """Mean frequency from whole cycles inside the window, and the slope of the cycle frequency."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise PowerError(f"{inside.size} edges in the window")
    periods = np.diff(inside)
    mean = (inside.size - 1) / (inside[-1] - inside[0])
    slope = np.polyfit(0.5 * (inside[1:] + inside[:-1]), 1.0 / periods, 1)[0] if periods.size > 2 else 0.0
    return mean, slope


def check_frequency(name, measured, target, tolerance=FREQUENCY_TOLERANCE):
    error = measured / target - 1.0
    if not abs(error) <= tolerance:
        raise PowerError(f"{name} at {measured / 1e6:.4f} MHz is {100 * error:+.3f} % from "
                         f"{target / 1e6:.3f} MHz: not in lock, or the preset table is stale")
    return error


def window_readings(cycles, start, stop):
    """TDC counts and fine codes that the logic logged at the CKR edges of the window.

    These are the CKR edges after the window's REF edges but its first. The
    logged count lags its conversion by three CKR edges (in the loop bench's
    transistor run the first count after REF moved came three edges after
    the move), so they show the conversions that lead into the window.
    """
    cycles = np.asarray(cycles, dtype=float)
    if cycles.ndim != 2 or cycles.shape[1] != 3:
        raise PowerError("cycle log rows must be time, count and fine code")
    keep = (cycles[:, 0] > start + T_REF / 2) & (cycles[:, 0] < stop + T_REF / 2)
    if not np.any(keep):
        raise PowerError("the logic logged no reading of the window's conversions")
    return cycles[keep, 1], cycles[keep, 2]


def check_readings(counts, zero_steps, expected, steps=3):
    """Every conversion in the window read, none saturated, each within `steps` of the zero."""
    counts = np.asarray(counts, dtype=float)
    if counts.size != expected:
        raise PowerError(f"{counts.size} TDC readings in the window, {expected} expected")
    off = counts[np.abs(counts - zero_steps) > steps]
    if off.size:
        raise PowerError(f"TDC counts {counts.astype(int).tolist()} in the window are not all within {steps} "
                         f"steps of the zero {zero_steps:g}: not in lock")


def group_power(block_power, ports):
    """Sum of the blocks on each supply."""
    totals = {supply: 0.0 for supply in SUPPLIES}
    for port, supply, _ in ports:
        totals[supply] += block_power[port]
    return totals


LOGIC_FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")
LOGIC_NEEDED = ("logic_mw", "logic_cell_mw", "logic_clock_net_mw", "logic_cells", "logic_flops", "logic_pins_unannotated", "window_cycles",
                "window_count_low", "window_count_high", "zero_steps", "window_fine_low", "window_fine_high")
LOCK_STEPS = 3


def logic_figures(text):
    """Figures of scripts/logic_power.sh, checked for a lock window and a full annotation."""
    figures = {}
    for line in text.splitlines():
        found = LOGIC_FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PowerError(f"logic power figure {line.strip()!r} is not a number") from None
        elif line.strip():
            raise PowerError(f"logic power output line {line.strip()!r} is not a figure")
    missing = [n for n in LOGIC_NEEDED if n not in figures]
    if missing:
        raise PowerError(f"logic power output lacks {', '.join(missing)}")
    if figures["logic_pins_unannotated"] != 0:
        raise PowerError(f"{figures['logic_pins_unannotated']:g} pins of the netlist have no activity")
    if (figures["window_count_low"] < figures["zero_steps"] - LOCK_STEPS
            or figures["window_count_high"] > figures["zero_steps"] + LOCK_STEPS):
        raise PowerError(f"TDC count {figures['window_count_low']:g} to {figures['window_count_high']:g} "
                         f"in the activity window is not within {LOCK_STEPS} steps of the zero "
                         f"{figures['zero_steps']:g}: the logic was not in lock")
    if abs(figures["logic_mw"] - figures["logic_cell_mw"] - figures["logic_clock_net_mw"]) > 1e-5:
        raise PowerError("logic power is not the sum of its cells and its clock net")
    if not figures["logic_mw"] > 0:
        raise PowerError(f"logic power {figures['logic_mw']:g} mW is not positive")
    return figures


def logic_power(presets, tdc, folder):
    arguments = [f"+{k}={presets[k]}" for k in ("coarse", "fine", "bias", "res", "gain")]
    arguments += [f"+zero={tdc['zero']}", f"+period={tdc['period']}", f"+kdco_hz={presets['kdco_hz']:.3f}",
                  f"+fine_preset={presets['fine']}"]
    result = subprocess.run(["sh", str(LOGIC_SCRIPT), *arguments], capture_output=True, text=True,
                            env={**os.environ, "LOGIC_POWER_BUILD": str(folder)}, timeout=900)
    if result.returncode != 0:
        raise PowerError(f"logic power script failed: {result.stderr.strip()[:400]}")
    return logic_figures(result.stdout)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(probe, ports, vdd, first_ref):
    """Power of every block over whole REF cycles, and the frequencies that show lock there."""
    names = ["ref", "outp", "outn", "fb"] + [port for port, _, _ in ports]
    data = read_wrdata(probe, names)
    reference = crossings(*data["ref"], vdd / 2, "rise")
    reference = reference[reference > first_ref - T_REF / 4]
    start, stop = whole_cycles(reference, *WINDOW)
    time_s, outp = data["outp"]
    difference = outp - data["outn"][1]
    dco_edges = crossings(time_s, difference, 0.0, "rise")
    fb_edges = crossings(*data["fb"], vdd / 2, "rise")
    dco_hz, dco_slope = frequency_and_slope(dco_edges, start, stop)
    fb_hz, _ = frequency_and_slope(fb_edges, start - 0.5 * T_REF, stop + 0.5 * T_REF)
    first_cycle = (time_s >= start) & (time_s < start + T_REF)
    last_cycle = (time_s >= stop - T_REF) & (time_s < stop)
    figures = {"window_start_ns": start * 1e9, "window_stop_ns": stop * 1e9,
               "window_cycles": WINDOW[1] - WINDOW[0],
               "dco_ghz": dco_hz / 1e9, "dco_error_pct": 100 * (dco_hz / F_TARGET - 1),
               "dco_slope_khz_per_ns": dco_slope * 1e-12,
               "fb_mhz": fb_hz / 1e6, "fb_error_pct": 100 * (fb_hz / F_REF - 1),
               "swing_first_v": float(difference[first_cycle].max()),
               "swing_last_v": float(difference[last_cycle].max())}
    block_power = {port: mean_power(*data[port], vdd, start, stop) for port, _, _ in ports}
    return figures, block_power


def cycle_table(probe, vdd, first=8e-9):
    """Power of every block in each REF period of a run, from `first` on, REF edges as found.

    Before REF starts the periods are counted back from its first edge, so
    the DCO's settling from the start can be read against the window.
    """
    _, ports = split_top(TOP.read_text())
    names = ["ref", "outp", "outn", "fb"] + [port for port, _, _ in ports]
    data = read_wrdata(probe, names)
    time_s = data["ref"][0]
    edges = crossings(*data["ref"], vdd / 2, "rise")
    if edges.size == 0:
        raise PowerError(f"{probe}: no REF edge")
    begin = edges[0] - T_REF * np.floor((edges[0] - first) / T_REF)
    difference = data["outp"][1] - data["outn"][1]
    rows = []
    while begin + T_REF <= time_s[-1]:
        inside = (time_s >= begin) & (time_s < begin + T_REF)
        rows.append((begin, float(difference[inside].max()),
                     *[mean_power(*data[port], vdd, begin, begin + T_REF) for port, _, _ in ports]))
        begin += T_REF
    return [port for port, _, _ in ports], rows


def main(argv):
    if len(argv) == 2 and argv[0] == "--cycles":
        ports, rows = cycle_table(Path(argv[1]), 1.2)
        print("start_ns swing_v " + " ".join(f"{port}_mw" for port in ports))
        for begin, swing, *powers in rows:
            print(f"{begin * 1e9:8.2f} {swing:7.4f} " + " ".join(f"{1e3 * value:8.4f}" for value in powers))
        return 0
    if argv:
        note("usage: power_bench.py [--cycles PROBE]")
        return 2
    start_wall = time.time()
    env = spice.Environment()
    folder = env.folder
    presets, tdc, run = load_presets(env.corner)
    note(f"presets from {run}: {presets}, tdc {tdc}")

    top_text, ports = split_top(TOP.read_text())
    run_folder = folder / "power"
    run_folder.mkdir(parents=True, exist_ok=True)
    top_path = run_folder / "osarq_power.sp"
    top_path.write_text(f"* osarq_power.sp    generated by osarq/powerbench.py from {TOP.name}\n\n" + top_text)
    devices = count_transistors(env.netlist.read_text() + TOP.read_text(), "osarq")

    vvp = compile_logic(env, RTL, "logic_cosim", folder / "logic_cosim.vvp")
    probe = "power_probe.txt"
    stop = PHASE_GUESS + REF_LEAD + REF_CYCLES * T_REF + 1e-9
    deck = transistor_deck(env, vvp, presets, tdc, PHASE_GUESS, REF_CYCLES, REF_CYCLES + 1, 0.0, stop, probe)
    note(f"whole deck, {devices} transistors, {stop * 1e9:.1f} ns")
    log = spice.run(power_deck(deck, top_path, ports, env.vdd, probe), run_folder, "power")
    cpu = spice.cpu_seconds(log)
    first_ref = spice.measures(log, ["ref_first"])["ref_first"]
    figures, block_power = measure(run_folder / probe, ports, env.vdd, first_ref)
    counts, fine = window_readings(cycle_log(run_folder / "logic_cycles.txt"),
                                   figures["window_start_ns"] * 1e-9, figures["window_stop_ns"] * 1e-9)

    note("logic: synthesis, activity in lock and power")
    logic_start = time.time()
    logic = logic_power(presets, tdc, folder / "logic")
    note(f"logic: {logic['logic_mw']:.3f} mW in {time.time() - logic_start:.0f} s")

    # Lock is judged only after every figure is out, so a stale table still shows its numbers
    say("devices", devices)
    for name, value in figures.items():
        say(name, value)
    say("count_low", counts.min())
    say("count_high", counts.max())
    say("zero_steps", tdc["zero"] / 16)
    say("fine_low", fine.min())
    say("fine_high", fine.max())
    supply_power = group_power(block_power, ports)
    for port, _, _ in ports:
        say(f"{port}_mw", block_power[port] * 1e3)
    for supply in SUPPLIES:
        say(f"{supply}_mw", supply_power[supply] * 1e3)
    for name in ("logic_cells", "logic_flops", "window_fine_low", "window_fine_high", "logic_cell_mw",
                 "logic_clock_net_mw"):
        say(name.replace("window_", "logic_window_"), logic[name])
    say("logic_mw", logic["logic_mw"])
    say("total_mw", sum(supply_power.values()) * 1e3 + logic["logic_mw"])
    say("cpu_s", cpu)
    say("wall_s", time.time() - start_wall)
    print(f"presets from {run}", flush=True)

    try:
        check_frequency("DCO", figures["dco_ghz"] * 1e9, F_TARGET)
        check_frequency("FB", figures["fb_mhz"] * 1e6, F_REF)
        check_readings(counts, tdc["zero"] / 16, WINDOW[1] - WINDOW[0], LOCK_STEPS)
    except PowerError as error:
        note(str(error))
        return 1
    return 0

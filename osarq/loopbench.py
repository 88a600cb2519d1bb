# ------------------------------------------------------------------------------
# loopbench.py    Closed-loop bench and shared block figures
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codes, loopsupply, spice
from .codes import START_BIAS, START_RES, STEP1_RES, SWING_TARGET_K
from .model import Loop, bandwidth_and_peaking, step_response
from .netlist import count_transistors
from .waveform import (WaveformError, crossings, deterministic_jitter, duty_error_pct, frequency_slope,
                       pair_edges, read_wrdata, settle_error, swing_slope)

F_REF = 125e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
T_REF = 1.0 / F_REF


# ------------------------------------------------------------------------------
# Open-loop decks: the DCO with its loads, or the whole deck with the loop open
# ------------------------------------------------------------------------------

# The light deck hangs on the tank what the whole deck hangs on it (fixture
# tank_loads). The whole deck adds the feedback divider, retimer and TDC.
LIGHT_DECK = """
.include {fixture}
xdco outp outn {ports} vdda 0 dco
xcoil outp outn 0 coil
xloads outp outn vdda vddc vddd 0 tank_loads
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
"""

# Differential tank capacitance, for the start-up kick only
TANK_C = 3.2e-12
START_KICK = 0.02


def tank_kick(plus, minus, swing, at=0.5e-9):
    """A 50 ps current pulse into the tank at `at` that leaves it ringing at about `swing` peak."""
    current = TANK_C * swing / 50e-12
    times = [at, at + 10e-12, at + 50e-12, at + 60e-12]
    return (f"ikick {minus} {plus} pwl(0 0 {times[0]:.4e} 0 {times[1]:.4e} {current:.4e} "
            f"{times[2]:.4e} {current:.4e} {times[3]:.4e} 0)")

# First REF edge of the open-loop whole deck
REF_OPEN_FIRST = 2e-9

# Loop-open levels of the logic's control outputs, in the top's port order: TDC
# on REF, no dither, no restart, peak detector at its normal threshold, CKR on
# the retimed reference as in the closed-loop run.
OPEN_CONTROLS = {"tdc_sel1": 0, "tdc_sel0": 0, "dither1": 0, "dither0": 0, "tdc_clr": 0,
                 "div_restart": 0, "pd_rst": 0, "pd_low": 0, "ckr_sel": 1}


def open_loop_lines(env, kind, stop):
    """Deck body and tank node names of the light or the whole open-loop deck."""
    vdd = env.vdd
    if kind == "light":
        body = LIGHT_DECK.format(fixture=env.root / "benches" / "tank_loads.sp",
                                 ports=" ".join(codes.dco_ports()), vdd=vdd)
        return [body, tank_kick("outp", "outn", START_KICK)], ("outp", "outn")
    if kind != "whole":
        raise spice.SpiceError(f"no open-loop deck of kind {kind!r}")
    controls = list(OPEN_CONTROLS)
    lines = [f".include {env.root / 'analog' / 'osarq.sp'}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}",
             reference_pwl(vdd, REF_OPEN_FIRST, int(stop / T_REF) + 1, 10 ** 6, 0.0),
             *buffered("refsrc", "ref", "vddd", "ref"),
             "xip ref " + " ".join(codes.dco_ports() + controls) + " ckr " + " ".join(WORD)
             + " sign done comp " + " ".join(LANES) + " vdda vddc vddd 0 osarq",
             *[line for node in LANES for line in lane_load(node)],
             *codes.static_drivers(OPEN_CONTROLS, vdd, prefix="vk"),
             tank_kick("xip.outp", "xip.outn", START_KICK),
             # a noiseless run needs a kick for the divider latches too
             ".ic v(xip.ip)=1.2 v(xip.in)=0.8"]
    return lines, ("xip.outp", "xip.outn")


def dco_frequencies(env, folder, settings, amplitude, startup=14e-9, window=9e-9, guard=4e-9):
    """Frequency at each (coarse, fine) setting in turn, in one transient of the light deck.

    The DCO starts at the start codes from a 20 mV kick. Where `amplitude`
    differs from them it takes those codes at CALIBRATE_AT and settles until
    PHASE_GUESS, as in the transistor run. The first setting is held through
    the start-up as well. Each frequency is taken over its window less a guard
    after the code change, because the coarse bank and the fine-array bias
    need about 4 ns to settle. The cycle count over the window comes from the
    period at its settled end, never from its first cycle.
    """
    start = (START_BIAS, START_RES)
    if tuple(amplitude) != start:
        startup = max(startup, PHASE_GUESS)
    bits = [codes.dco_bits(coarse, fine, *amplitude) for coarse, fine in settings]
    first = codes.dco_bits(*settings[0], *start)
    drivers = []
    for node in bits[0]:
        points = [(0.0, first[node])]
        if first[node] != bits[0][node]:
            points += [(CALIBRATE_AT, first[node]), (CALIBRATE_AT + EDGE, bits[0][node])]
        for k in range(1, len(settings)):
            switch = startup + k * window
            points += [(switch, bits[k - 1][node]), (switch + EDGE, bits[k][node])]
        body = " ".join(f"{t:.4e} {env.vdd * v:g}" for t, v in points)
        drivers += [f"vc_{node} {node}_s 0 pwl({body})", f"rc_{node} {node}_s {node} 1k"]
    stop = startup + len(settings) * window
    body, (plus, minus) = open_loop_lines(env, "light", stop)
    name = f"dco_b{amplitude[0]}r{amplitude[1]}_" + "_".join(f"{c}-{f}" for c, f in settings)
    deck = [env.preamble(f"DCO open loop, light deck, settings {name}"),
            *body,
            *drivers,
            ".option method=trap",
            f".tran 5p {stop:.4e} 0 5p",
            ".control",
            "set num_threads=1",
            "run",
            f"let diff = v({plus}) - v({minus})"]
    for k in range(len(settings)):
        begin = startup + k * window + guard
        end = startup + (k + 1) * window - 0.5e-9
        deck += [f"meas tran t_a{k} when diff=0 rise=1 from={begin:.4e}",
                 f"meas tran t_y{k} when diff=0 rise=1 from={end - 0.6e-9:.4e}",
                 f"meas tran t_z{k} when diff=0 rise=3 from={end - 0.6e-9:.4e}"]
    deck += [".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, name)
    found = spice.measures(log, [f"t_{w}{k}" for k in range(len(settings)) for w in "ayz"])
    frequencies = [window_frequency(found[f"t_a{k}"], found[f"t_y{k}"], found[f"t_z{k}"])
                   for k in range(len(settings))]
    return frequencies, spice.cpu_seconds(log)


def ref_buffer_delay(env, folder):
    """Delay from REF's source edge to its crossing at the deck's ref node, in the whole deck.

    The transistor run places REF's first edge with it. The whole deck holds
    the node's real load (the retimer and TDC inputs and the wire); the DCO
    need not run for it.
    """
    stop = REF_OPEN_FIRST + T_REF + 1e-9
    body, _ = open_loop_lines(env, "whole", stop)
    deck = [env.preamble("REF buffer delay, whole deck with the loop open"),
            *body,
            *codes.static_drivers(codes.dco_bits(32, 512, START_BIAS, START_RES), env.vdd),
            ".option method=trap",
            f".tran 5p {stop:.4e} 0 5p",
            ".control",
            "set num_threads=1",
            "run",
            # REF's second edge starts at REF_OPEN_FIRST + T_REF
            f"meas tran t_refbuf when v(ref)={env.vdd / 2:g} rise=2",
            ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, "ref_delay")
    delay = spice.measures(log, ["t_refbuf"])["t_refbuf"] - (REF_OPEN_FIRST + T_REF)
    if not 0 < delay < 500e-12:
        raise spice.SpiceError(f"REF buffer delay {delay:.3g} s is not plausible")
    note(f"ref: buffer delay {delay * 1e12:.1f} ps")
    return delay, spice.cpu_seconds(log)


def window_frequency(first, settled, last):
    """Frequency from the first rising crossing of a window to a settled one.

    `last` is two cycles after `settled`, so their spacing gives the period
    that fixes the whole number of cycles from `first` to `settled`.
    """
    period = (last - settled) / 2
    if not 0 < period < settled - first:
        raise spice.SpiceError(f"crossings {first:.4e}, {settled:.4e}, {last:.4e} s are out of order")
    cycles = round((settled - first) / period)
    if cycles < 8:
        raise spice.SpiceError(f"only {cycles} cycles in the window")
    return cycles / (settled - first)


def neighbour_centre(estimate):
    """Centre of the three bands measured around a band estimate.

    An estimate outside the bank fails, because 4.0 GHz is then out of reach;
    an end band is measured as the neighbour of band 1 or 62.
    """
    band = int(round(estimate))
    if not 0 <= band <= 63:
        raise spice.SpiceError(f"4.0 GHz is estimated at band {estimate:.1f}, outside bands 0 to 63")
    return min(max(band, 1), 62)


def centre_band(env, folder, amplitude):
    """Band estimate for 4.0 GHz from the coarse gain between two bands, light deck."""
    low, high = 24, 40
    (f_low, f_high), cpu = dco_frequencies(env, folder, [(low, 512), (high, 512)], amplitude)
    slope = (f_high - f_low) / (high - low)
    if slope <= 0:
        raise spice.SpiceError(f"coarse gain {slope:.3g} Hz/code is not positive")
    return neighbour_centre(low + (F_TARGET - f_low) / slope), slope, cpu


# At the start codes the frequency still rises after start-up: at tt, band 35,
# by 2.3 MHz from 25 ns to 200 ns, about 40 ns a time constant, and by
# 0.05 MHz from 155 ns on (light deck, note model-dco-gain-drift).
FINE_GAIN_SETTLE = 150e-9
FINE_GAIN_WINDOW = 9e-9


def fine_gain(env, folder, band, amplitude):
    """Fine gain at mid range of one band and the frequency at fine code 512, light deck.

    The DCO settles at fine code 256 for FINE_GAIN_SETTLE, then takes 768 and
    256 again for a window each, so a drift that is still linear cancels from
    the gain. The drift itself, from the two windows at 256, is returned as a
    slope in Hz a second.
    """
    frequencies, cpu = dco_frequencies(env, folder, [(band, 256), (band, 768), (band, 256)], amplitude,
                                       startup=FINE_GAIN_SETTLE, window=FINE_GAIN_WINDOW)
    return (*drift_cancelled_gain(*frequencies, FINE_GAIN_WINDOW), cpu)


def drift_cancelled_gain(first, high, last, window, span=512):
    """Gain, mid frequency and drift from windows at the low code, the high code and the low code again."""
    low = 0.5 * (first + last)
    kdco = (high - low) / span
    if not kdco > 0:
        raise spice.SpiceError(f"fine gain {kdco:.3g} Hz/LSB is not positive")
    return kdco, 0.5 * (low + high), (last - first) / (2 * window)


def reference_point(band, f_mid, kdco, band_hz):
    """Band and fine code of 4.0 GHz, from the frequency at fine code 512 of one band.

    The band is moved by whole band steps until the fine code lies within
    half a band of mid range, then the fine gain gives the code.
    """
    if not (kdco > 0 and band_hz > 0 and f_mid > 0):
        raise spice.SpiceError(f"fine gain {kdco:.3g}, band step {band_hz:.3g} and frequency {f_mid:.4g} "
                               "must be positive")
    bands = int(round((F_TARGET - f_mid) / band_hz))
    coarse = band + bands
    if not 0 <= coarse <= 63:
        raise spice.SpiceError(f"4.0 GHz lies at band {coarse}, outside the coarse range")
    fine = 512.0 + (F_TARGET - f_mid - bands * band_hz) / kdco
    return coarse, fine


def dco_presets(env, folder, centre, amplitude, slope, check=False):
    """Band nearest 4.0 GHz at mid fine code, the fine code there and the fine gain.

    Three bands around the estimate at mid fine code and the fine gain in the
    middle one, in one run of the light deck. Where 4.0 GHz lies outside the
    fine range of all three, the bands move by the error seen and the run is
    made once more. With `check`, the chosen codes are run once more and the
    fine code is corrected by what that run is off, because the fine array's
    step varies along the code (from 21 to 27 kHz at tt, dco bench) and the
    code lies up to 300 LSBs from the two where the gain is taken.
    """
    cpu = 0.0
    for attempt in range(2):
        bands = [centre - 1, centre, centre + 1]
        found, seconds = dco_frequencies(env, folder, [(c, 512) for c in bands] + [(centre, 256), (centre, 768)],
                                         amplitude)
        cpu += seconds
        mids = dict(zip(bands, found[:3]))
        kdco = (found[4] - found[3]) / 512
        if kdco <= 0:
            raise spice.SpiceError(f"fine gain {kdco:.3g} Hz/LSB is not positive")
        coarse = min(mids, key=lambda c: abs(mids[c] - F_TARGET))
        fine = int(round(512 + (F_TARGET - mids[coarse]) / kdco))
        if 0 <= fine <= 1023:
            break
        note(f"dco: 4.0 GHz needs fine code {fine} in band {coarse}; moving the bands")
        centre = neighbour_centre(centre + (F_TARGET - mids[centre]) / slope)
    else:
        raise spice.SpiceError(f"4.0 GHz needs fine code {fine} in band {coarse}, outside the fine range")
    presets = {"coarse": coarse, "fine": fine, "kdco_hz": kdco,
               "f_preset": mids[coarse] + kdco * (fine - 512), "cpu_s": cpu}
    if check:
        (measured,), seconds = dco_frequencies(env, folder, [(coarse, fine)], amplitude)
        corrected = int(round(fine + (F_TARGET - measured) / kdco))
        if not 0 <= corrected <= 1023:
            raise spice.SpiceError(f"4.0 GHz needs fine code {corrected} in band {coarse} after the check")
        note(f"dco: band {coarse}, fine {fine} runs at {measured / 1e9:.6f} GHz; fine {corrected} for 4.0 GHz")
        presets.update({"fine": corrected, "f_preset": measured + kdco * (corrected - fine),
                        "preset_check_khz": (measured - F_TARGET) / 1e3, "cpu_s": cpu + seconds})
    return presets


# ------------------------------------------------------------------------------
# Amplitude codes: the calibration's two searches, on the search deck
# ------------------------------------------------------------------------------

# The output level settles through the 5 kohm PMOS gate return and 2 pF of
# coupling, and the swing follows with a time constant of about 11 ns. A
# 24 ns trial left 12 % of the first resistor step (1023 to 512) unsettled
# at tt, read 0.730 V where the swing was falling to 0.70 V, cleared the MSB
# and ended 21 % below the target. 48 ns leaves under 2 %. The tank starts
# at the start codes and takes the first trial's codes at AMPLITUDE_START.
# That trial is a resistor step (1023 to STEP1_RES), so it waits RES_TRIAL.
AMPLITUDE_START = 30e-9
BIAS_TRIAL = 32e-9
RES_TRIAL = 48e-9
SWING_WINDOW = 3e-9
AMPLITUDE_TRIALS = 20

# The searches run on the search deck (fixture amplitude_loads) at 20 ps,
# where the light deck runs at 10 ps. Trap keeps the tank's amplitude at
# both steps but slows the tank by its phase error, so the search's
# frequency is converted to what a 10 ps step reads (trap_frequency). At
# 12.7 samples a cycle the largest sample of a window lies up to 3 % below
# the top, and the current pulse at each top bends it, so that a single
# parabola vertex scatters by 0.2 %. Each reading is therefore the mean of
# the window's cycle tops, which matched the light deck's to 0.07 % at tt.
AMPLITUDE_STEP = 20e-12
LIGHT_STEP = 10e-12

SEARCH_DECK = """
.include {fixture}
xdco outp outn {ports} vdda 0 dco
xcoil outp outn 0 coil
xloads outp outn vdda vddc vddd 0 amplitude_loads {sizes}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
"""

STAND_INS = ("lane", "converter_r", "converter_c", "comparator_peak", "comparator_reference")


def stand_in_sizes(lengths):
    return " ".join(f"{name}={lengths[name]:.4e}" for name in STAND_INS)


def search_deck_lines(env, lengths):
    """Deck body of the search deck, with its stand-ins at the fitted lengths."""
    body = SEARCH_DECK.format(fixture=env.root / "benches" / "amplitude_loads.sp",
                              ports=" ".join(codes.dco_ports()), vdd=env.vdd, sizes=stand_in_sizes(lengths))
    return [body, tank_kick("outp", "outn", START_KICK)]


def trap_frequency(frequency, step, reference):
    """What a trap transient at step `reference` reads for a tank that reads `frequency` at `step`.

    Trap turns a lossless LC by 2 atan(w h / 2) a step in place of w h, so a
    tank of angular frequency w reads f with tan(pi f h) = w h / 2.
    """
    if not (step > 0 and reference > 0 and 0 < frequency * step < 0.5):
        raise spice.SpiceError(f"{frequency:.4g} Hz at a {step:.3g} s step has no trap equivalent")
    return float(np.arctan(np.tan(np.pi * frequency * step) * reference / step) / (np.pi * reference))


def swing_lines(name, vector, begin, end):
    """ngspice control lines that set `name` to the mean cycle top of `vector` from `begin` to `end`.

    A top is a sample above its neighbours and above half the window's
    largest, and reads as the vertex of the parabola through the three. A
    window without one reads its largest sample.
    """
    return [f"let {name}_lo = floor(length(time) * mean(time lt {begin}) + 0.5)",
            f"let {name}_hi = floor(length(time) * mean(time le {end}) + 0.5) - 1",
            f"let {name}_mid = {vector}[{name}_lo, {name}_hi - 1]",
            f"let {name}_left = {vector}[{name}_lo - 1, {name}_hi - 2]",
            f"let {name}_right = {vector}[{name}_lo + 1, {name}_hi]",
            f"let {name}_bend = {name}_left - 2 * {name}_mid + {name}_right",
            f"let {name}_top = ({name}_mid ge {name}_left) * ({name}_mid gt {name}_right) * ({name}_bend lt 0)"
            f" * ({name}_mid gt 0.5 * vecmax({name}_mid))",
            f"let {name}_bend = {name}_bend * {name}_top + {name}_top - 1",
            f"let {name}_vertex = {name}_mid - {name}_top * ({name}_left - {name}_right)"
            f" * ({name}_left - {name}_right) / (8 * {name}_bend)",
            f"let {name} = vecmax({name}_mid)",
            f"if mean({name}_top) gt 0",
            f"let {name} = mean({name}_top * {name}_vertex) / mean({name}_top)",
            "end"]


def crossing_lines(name, vector, begin, end):
    """ngspice control lines that measure three rising zero crossings of a window, whole cycles apart.

    meas can misplace a crossing by some ps in the first steps after `from`,
    so the second crossing after each `from` is taken.
    """
    return [f"meas tran {name}_fa when {vector}=0 rise=2 from={begin} to={end}",
            f"meas tran {name}_fb when {vector}=0 rise=3 from={begin} to={end}",
            f"let {name}_last = {end} - 2.5 * ({name}_fb - {name}_fa)",
            f"meas tran {name}_fz when {vector}=0 rise=2 from=$&{name}_last to={end}"]


def crossing_frequency(first, second, last):
    """Whole cycles from the first crossing to the last, the second fixing the period."""
    period = second - first
    if not 0 < period <= last - first:
        raise spice.SpiceError(f"crossings {first:.4e}, {second:.4e}, {last:.4e} s are out of order")
    return round((last - first) / period) / (last - first)


# ------------------------------------------------------------------------------
# Amplitude codes: stand-ins fitted to the light deck's loads
# ------------------------------------------------------------------------------

# Admittance at the lane frequency of what the stand-ins replace. The
# comparator and the lane drivers are read as differences: currents go into
# a node of the light deck's loads (fixture tank_loads) and into the same
# node of the search deck's (fixture amplitude_loads), whose stand-ins sit at
# the short reference length. No stand-in draws DC current, so both copies
# share one operating point, and the rest of the node cancels. These
# stand-ins are capacitors: the lane drivers add under 1 % to their node's
# conductance, and the comparator's 0.02 to 0.04 mS on the held detector
# outputs did not reach the tank (loop datasheet, section 4). The
# divider outputs cannot be read so, because the divider at its operating
# point is a regenerative loop through all four outputs. One converter is
# therefore driven from sources and loaded as tank_loads loads each one (two
# inverter gates and 10 fF of wire). Its inputs are AC-coupled, so their
# level is immaterial, and at 2 GHz they are mostly a conductance through
# the feedback resistors, so its stand-in is a resistor in series with a
# capacitor. The tank nodes sit at a DC level, which the divider's
# AC-coupled clock does not see. Reference resistors and capacitors give
# the kit's values against length at the corner.
FIT_HZ = 2e9
FIT_CAPACITORS = (5e-6, 20e-6)
FIT_RESISTORS = (4e-6, 12e-6)
FIT_PROBES = {"lane": ("pi_p", "pi_n"), "comparator_peak": ("vpk", None), "comparator_reference": ("vref", None)}
FIT_NAMES = ([f"fit_{probe}_{deck}" for probe in FIT_PROBES for deck in ("light", "search")]
             + ["fit_converter_g", "fit_converter_b", "fit_capacitor_short", "fit_capacitor_long",
                "fit_resistor_short", "fit_resistor_long"])


def load_fit_deck(env):
    short = {name: FIT_CAPACITORS[0] for name in STAND_INS}
    short["converter_r"] = FIT_RESISTORS[0]
    lines = [env.preamble("Amplitude search deck: stand-ins against the light deck's loads, small signal"),
             f".include {env.root / 'benches' / 'tank_loads.sp'}",
             f".include {env.root / 'benches' / 'amplitude_loads.sp'}",
             f"vdda vdda 0 {env.vdd}", f"vddc vddc 0 {env.vdd}", f"vddd vddd 0 {env.vdd}",
             f"vtank tank 0 {env.vdd / 2:g}"]
    measures = []
    for probe, (plus, minus) in FIT_PROBES.items():
        for deck, cell in (("light", "tank_loads"), ("search", f"amplitude_loads {stand_in_sizes(short)}")):
            name = f"x{probe}_{deck}"
            lines += [f"{name} tank tank vdda vddc vddd 0 {cell}", f"i{probe}_{deck}_p 0 {name}.{plus} dc 0 ac 1"]
            if minus:
                lines.append(f"i{probe}_{deck}_n 0 {name}.{minus} dc 0 ac 1 180")
                voltage = f"(v({name}.{plus}) - v({name}.{minus})) / 2"
            else:
                voltage = f"v({name}.{plus})"
            measures.append(f"let fit_{probe}_{deck} = imag(1 / ({voltage})) / fit_w")
    lines += ["vconverter_p cplus 0 dc 0 ac 1", "vconverter_n cminus 0 dc 0 ac 1 180",
              "xconverter cplus cminus cout vddd 0 cml2cmos",
              "xconverter_a da cout vddd 0 sg13g2_inv_2", "xconverter_b db cout vddd 0 sg13g2_inv_2",
              "cw_converter cout 0 10f"]
    for name, length in zip(("short", "long"), FIT_CAPACITORS):
        lines += [f"vcapacitor_{name} c{name} 0 dc 0 ac 1", f"xcapacitor_{name} c{name} 0 cap_cmim w=4u l={length:.4e}"]
    for name, length in zip(("short", "long"), FIT_RESISTORS):
        lines += [f"vresistor_{name} r{name} 0 dc 0 ac 1", f"xresistor_{name} r{name} 0 0 rppd w=0.5u l={length:.4e}"]
    lines += [".control",
              "set num_threads=1",
              f"ac lin 1 {FIT_HZ:g} {FIT_HZ:g}",
              "let fit_w = 2 * pi * real(frequency)",
              *measures,
              # a divider output drives the plus input of one converter and the minus input of another
              "let fit_converter = i(vconverter_n) - i(vconverter_p)",
              "let fit_converter_g = real(fit_converter)",
              "let fit_converter_b = imag(fit_converter)",
              "let fit_capacitor_short = imag(-i(vcapacitor_short)) / fit_w",
              "let fit_capacitor_long = imag(-i(vcapacitor_long)) / fit_w",
              "let fit_resistor_short = real(1 / (-i(vresistor_short)))",
              "let fit_resistor_long = real(1 / (-i(vresistor_long)))",
              *[f'echo "{name} = $&{name}"' for name in FIT_NAMES],
              ".endc", ".end", ""]
    return "\n".join(lines)


def linear_length(values, lengths, wanted, what):
    """Length at which a kit part linear in length reads `wanted`, from two reference readings."""
    slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
    if not (slope > 0 and values[0] > 0):
        raise spice.SpiceError(f"reference {what}s read {values[0]:.4g} and {values[1]:.4g}")
    length = lengths[0] + (wanted - values[0]) / slope
    if not (wanted > 0 and length > 0):
        raise spice.SpiceError(f"a {what} of {wanted:.4g} has no kit length")
    return length


def stand_in_lengths(found):
    """Stand-in lengths, with the capacitances and the resistance they stand for.

    A node read as a difference carries the short reference capacitor in
    the search deck's copy, so its stand-in needs that capacitance plus what
    the light deck's copy has more. A divider output's conductance and
    susceptance become a series resistor and capacitor of the same
    admittance.
    """
    capacitors = (found["fit_capacitor_short"], found["fit_capacitor_long"])
    resistors = (found["fit_resistor_short"], found["fit_resistor_long"])
    conductance, susceptance = found["fit_converter_g"], found["fit_converter_b"]
    if not (conductance > 0 and susceptance > 0):
        raise spice.SpiceError(f"converter inputs read {conductance:.4g} S and {susceptance:.4g} S")
    magnitude = conductance ** 2 + susceptance ** 2
    result = {"converter_ohm": conductance / magnitude,
              "converter_f": magnitude / (2 * np.pi * FIT_HZ * susceptance)}
    result["converter_r"] = linear_length(resistors, FIT_RESISTORS, result["converter_ohm"], "resistor")
    result["converter_c"] = linear_length(capacitors, FIT_CAPACITORS, result["converter_f"], "capacitor")
    for probe in FIT_PROBES:
        result[f"{probe}_f"] = capacitors[0] + found[f"fit_{probe}_light"] - found[f"fit_{probe}_search"]
        result[probe] = linear_length(capacitors, FIT_CAPACITORS, result[f"{probe}_f"], "capacitor")
    return result


def amplitude_load_fit(env, folder):
    log = spice.run(load_fit_deck(env), folder, "load_fit")
    fitted = stand_in_lengths(spice.measures(log, FIT_NAMES))
    fitted["cpu_s"] = spice.cpu_seconds(log)
    return fitted


# ------------------------------------------------------------------------------
# Amplitude codes: the searches
# ------------------------------------------------------------------------------

def amplitude_control(target, vdd, step=AMPLITUDE_STEP):
    """ngspice control lines of the two searches, one trial a stop of the transient.

    The tank runs at the start codes until AMPLITUDE_START. Step 1 then
    finds the lowest bias code whose differential peak is above the target
    at res STEP1_RES, by a start trial at bias 7 and a binary search below
    it, as amp_cal does. Step 2 sets the resistor code from the MSB at that
    bias: a bit stays set while the swing is still below the target. Both
    read the peak over the last SWING_WINDOW of a trial. A swing below the
    target in the start trial is a calibration failure, which reports the
    start codes. A last trial (phase 3) reads the swing at the codes found,
    and phase 4 is the end. Control vectors carry a cal_ prefix, because a
    bare name that is also a node would be read as that node's voltage.
    """
    set_codes = []
    for name in ("bias", "res"):
        for k in range(codes.WIDTHS[name]):
            set_codes += [f"let cal_level = {vdd} * (floor(cal_{name} / {2 ** k})"
                          f" - 2 * floor(cal_{name} / {2 ** (k + 1)}))",
                          f"alter vc_{name}{k} dc = $&cal_level"]
    trial = ["if cal_phase lt 4",
             "let cal_diff = v(outp) - v(outn)",
             f"let cal_from = cal_next - {SWING_WINDOW}",
             *swing_lines("cal_swing", "cal_diff", "cal_from", "cal_next"),
             'echo "trial bias $&cal_bias res $&cal_res swing $&cal_swing"',
             "let cal_wait = 0",

             # step 1, bias: the start trial, then a binary search between
             # cal_low and cal_high, as amp_cal runs it
             "if cal_phase eq 1",
             "if cal_first eq 1",
             "let cal_first = 0",
             "if cal_swing le cal_target",
             "let cal_failed = 1", "let cal_phase = 4", f"let cal_res = {START_RES}",
             "end",
             "else",
             "if cal_swing gt cal_target",
             "let cal_high = cal_bias",
             "else",
             "let cal_low = cal_bias + 1",
             "end",
             "end",
             "if cal_phase eq 1",
             "if cal_low lt cal_high",
             "let cal_bias = floor((cal_low + cal_high) / 2)",
             f"let cal_wait = {BIAS_TRIAL}",
             "else",
             "let cal_bias = cal_high",
             "let cal_phase = 2", "let cal_res = 512", "let cal_bit = 512", f"let cal_wait = {RES_TRIAL}",
             "end",
             "end",
             "else",

             # step 2, resistor SAR, then the last reading
             "if cal_phase eq 2",
             "if cal_swing gt cal_target",
             "let cal_res = cal_res - cal_bit",
             "end",
             "let cal_bit = floor(cal_bit / 2)",
             "if cal_bit ge 1",
             "let cal_res = cal_res + cal_bit",
             "else",
             "let cal_phase = 3",
             "end",
             f"let cal_wait = {RES_TRIAL}",
             "else",
             "let cal_final = cal_swing",
             *crossing_lines("cal", "cal_diff", "$&cal_from", "$&cal_next"),
             "let cal_phase = 4",
             "end",
             "end",

             # next trial
             "if cal_phase lt 4",
             *set_codes,
             "let cal_next = cal_next + cal_wait",
             "delete all",
             "stop when time = $&cal_next",
             "resume",
             "end",
             "end"]
    lines = [f"let cal_target = {target}", "let cal_phase = 1", f"let cal_bias = {START_BIAS}",
             "let cal_first = 1", "let cal_low = 0", f"let cal_high = {START_BIAS}",
             f"let cal_res = {STEP1_RES}", "let cal_bit = 0", "let cal_failed = 0", "let cal_final = 0",
             "let cal_fa = 0", "let cal_fb = 0", "let cal_fz = 0",
             f"let cal_next = {AMPLITUDE_START}",
             "stop when time = $&cal_next",
             # the searches read the tank alone
             "save outp outn",
             f"tran {step:.3e} {amplitude_stop():.4e} 0 {step:.3e}",

             # start trial's codes
             *set_codes,
             f"let cal_next = cal_next + {RES_TRIAL}",
             "delete all",
             "stop when time = $&cal_next",
             "resume"]
    for _ in range(AMPLITUDE_TRIALS):
        lines += trial
    lines += ['echo "amplitude_phase = $&cal_phase"', 'echo "amplitude_bias = $&cal_bias"',
              'echo "amplitude_res = $&cal_res"', 'echo "amplitude_failed = $&cal_failed"',
              'echo "amplitude_swing = $&cal_final"', 'echo "amplitude_rise_first = $&cal_fa"',
              'echo "amplitude_rise_second = $&cal_fb"', 'echo "amplitude_rise_last = $&cal_fz"']
    return lines


def amplitude_stop():
    """End of the longest search: the start-up, the start trial, one trial a bias bit and a resistor bit, and the
    last reading, with a bias trial to spare."""
    return (AMPLITUDE_START + RES_TRIAL + (codes.WIDTHS["bias"] + 1) * BIAS_TRIAL
            + (codes.WIDTHS["res"] + 1) * RES_TRIAL)


def amplitude_result(log):
    """Codes, failure flag, swing, trials and, after a last reading, its frequency at the search's step."""
    found = spice.measures(log, ["amplitude_phase", "amplitude_bias", "amplitude_res", "amplitude_failed",
                                 "amplitude_swing", "amplitude_rise_first", "amplitude_rise_second",
                                 "amplitude_rise_last"])
    trials = re.findall(r"^trial bias (\d+) res (\d+) swing ([-+0-9.eE]+)$", log, re.MULTILINE)
    if found["amplitude_phase"] != 4 or not trials:
        raise spice.SpiceError(f"amplitude search did not finish: phase {found['amplitude_phase']:g}, "
                               f"{len(trials)} trials")
    failed = int(found["amplitude_failed"])
    frequency = None
    if not failed:
        frequency = crossing_frequency(*(found[f"amplitude_rise_{k}"] for k in ("first", "second", "last")))
    return {"bias": int(found["amplitude_bias"]), "res": int(found["amplitude_res"]),
            "failed": failed, "swing_v": found["amplitude_swing"], "frequency_hz": frequency,
            "trials": [(int(b), int(r), float(v)) for b, r, v in trials]}


# ------------------------------------------------------------------------------
# Amplitude codes: the search deck against the light deck
# ------------------------------------------------------------------------------

# Both decks run at the search's band from the start codes and the 20 mV
# kick, and take the codes found at CALIBRATE_AT, as every light-deck run at
# calibrated codes does. Each reads its swing and frequency over the last
# SWING_WINDOW of one resistor trial at those codes, and the window before
# gives the slopes. The swing is still settling there (note
# loop-amplitude-check-settling), on the same path in both decks.
CHECK_LIMIT_PCT = 0.2


def check_deck(env, kind, coarse, fine, found, lengths):
    stop = CALIBRATE_AT + RES_TRIAL
    start = codes.dco_bits(coarse, fine, START_BIAS, START_RES)
    final = codes.dco_bits(coarse, fine, *found)
    drivers = []
    for node, level in start.items():
        points = [(0.0, level)]
        if final[node] != level:
            points += [(CALIBRATE_AT, level), (CALIBRATE_AT + EDGE, final[node])]
        body = " ".join(f"{t:.4e} {env.vdd * v:g}" for t, v in points)
        drivers += [f"vc_{node} {node}_s 0 pwl({body})", f"rc_{node} {node}_s {node} 1k"]
    if kind == "light":
        body, _ = open_loop_lines(env, "light", stop)
        step = LIGHT_STEP
    else:
        body = search_deck_lines(env, lengths)
        step = AMPLITUDE_STEP
    lines = [env.preamble(f"Amplitude check, {kind} deck, band {coarse}, codes bias {found[0]} res {found[1]}"),
             *body,
             *drivers,
             ".option method=trap",
             ".control",
             "set num_threads=1",
             "save outp outn",
             f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
             "let chk_diff = v(outp) - v(outn)"]
    for k in range(2):
        name = f"chk_{k}"
        end = stop - (1 - k) * SWING_WINDOW
        begin, end = f"{end - SWING_WINDOW:.4e}", f"{end:.4e}"
        lines += [*swing_lines(f"{name}_swing", "chk_diff", begin, end),
                  *crossing_lines(name, "chk_diff", begin, end),
                  *[f'echo "{name}_{value} = $&{name}_{value}"' for value in ("swing", "fa", "fb", "fz")]]
    return "\n".join(lines + [".endc", ".end", ""])


def check_readings(log, step):
    """Swing, frequency at the light deck's step and both slopes each 10 ns, from a check run."""
    pair = []
    for k in range(2):
        found = spice.measures(log, [f"chk_{k}_{value}" for value in ("swing", "fa", "fb", "fz")])
        frequency = crossing_frequency(found[f"chk_{k}_fa"], found[f"chk_{k}_fb"], found[f"chk_{k}_fz"])
        if not found[f"chk_{k}_swing"] > 0:
            raise spice.SpiceError(f"check window {k} reads a swing of {found[f'chk_{k}_swing']:.4g} V")
        pair.append((found[f"chk_{k}_swing"], trap_frequency(frequency, step, LIGHT_STEP)))
    (swing_before, frequency_before), (swing, frequency) = pair
    return {"swing": swing, "frequency": frequency,
            "swing_slope_pct": 100 * (swing / swing_before - 1) * 10e-9 / SWING_WINDOW,
            "frequency_slope_hz": (frequency - frequency_before) * 10e-9 / SWING_WINDOW}


def deck_agreement(light, search, limit=CHECK_LIMIT_PCT):
    """The search deck's swing and frequency against the light deck's, in %; fails past `limit`."""
    figures = {}
    for quantity in ("swing", "frequency"):
        reference, reading = light[quantity], search[quantity]
        if not (reference > 0 and reading > 0):
            raise spice.SpiceError(f"check reads a {quantity} of {reference:.4g} and {reading:.4g}")
        figures[f"{quantity}_pct"] = 100 * (reading / reference - 1)
    worst = max(figures, key=lambda name: abs(figures[name]))
    if abs(figures[worst]) > limit:
        raise spice.SpiceError(f"the search deck's {worst.removesuffix('_pct')} differs from the light deck's "
                               f"by {figures[worst]:+.3f} %, more than {limit} %")
    return figures


def amplitude_check(env, folder, coarse, fine, found, lengths):
    readings, cpu = {}, 0.0
    for kind, step in (("light", LIGHT_STEP), ("search", AMPLITUDE_STEP)):
        log = spice.run(check_deck(env, kind, coarse, fine, found, lengths), folder, f"check_{kind}")
        readings[kind] = check_readings(log, step)
        cpu += spice.cpu_seconds(log)
        values = readings[kind]
        note(f"amplitude check: {kind} deck, swing {values['swing']:.4f} V "
             f"({values['swing_slope_pct']:+.3f} % each 10 ns), {values['frequency'] / 1e9:.5f} GHz "
             f"({values['frequency_slope_hz'] / 1e6:+.3f} MHz each 10 ns)")
    return readings, cpu


def amplitude_codes(env, folder, coarse, fine):
    """Bias and resistor codes that the calibration would choose at this band, search deck.

    The stand-ins are fitted first, and the search deck is checked against
    the light deck at the codes found afterwards; the check fails the bench
    where they differ by more than CHECK_LIMIT_PCT.
    """
    target = SWING_TARGET_K * env.vdd
    lengths = amplitude_load_fit(env, folder)
    note(f"amplitude: stand-ins {lengths['comparator_peak_f'] * 1e15:.1f} and "
         f"{lengths['comparator_reference_f'] * 1e15:.1f} fF on the detector outputs, "
         f"{lengths['converter_ohm']:.0f} ohm and {lengths['converter_f'] * 1e15:.1f} fF on a divider output, "
         f"{lengths['lane_f'] * 1e15:.1f} fF on a pre-driver output")

    bits = codes.dco_bits(coarse, fine, START_BIAS, START_RES)
    deck = [env.preamble(f"DCO amplitude searches at band {coarse}, fine {fine}, search deck"),
            *search_deck_lines(env, lengths),
            *codes.static_drivers(bits, env.vdd),
            ".option method=trap",
            ".control",
            "set num_threads=1",
            *amplitude_control(target, env.vdd),
            ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, f"amplitude_{coarse}_{fine}")
    result = amplitude_result(log)
    search_cpu = spice.cpu_seconds(log)
    result["search_frequency_hz"] = result["frequency_hz"]
    if result["frequency_hz"] is not None:
        result["frequency_hz"] = trap_frequency(result["frequency_hz"], AMPLITUDE_STEP, LIGHT_STEP)

    readings, check_cpu = amplitude_check(env, folder, coarse, fine, (result["bias"], result["res"]), lengths)
    result.update({"target_v": target, "stand_ins": lengths,
                   "cpu_s_fit": lengths["cpu_s"], "cpu_s_search": search_cpu, "cpu_s_check": check_cpu,
                   "cpu_s": lengths["cpu_s"] + search_cpu + check_cpu})
    result["check"] = deck_agreement(readings["light"], readings["search"])
    return result


# ------------------------------------------------------------------------------
# Digital boundary: logic in d_cosim, bridges, REF source
# ------------------------------------------------------------------------------

# every module of the logic, one a file
RTL = sorted(f"rtl/{path.name}" for path in (Path(__file__).resolve().parent.parent / "rtl").glob("*.sv")) + [
    "benches/logic_cosim.sv"]
SETTLE_RTL = RTL + ["benches/dco_behavioural.sv", "benches/loop_settle.sv"]
WORD = codes.bus("word", codes.TDC_BITS)
EDGE = 30e-12


def compile_logic(env, sources, top, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(env.root / s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise spice.SpiceError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return output


def bridge_models(vdd):
    return "\n".join([
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})"])


def start_levels(outputs, start, vdd):
    """The code and control lines at their start values in the operating point.

    The logic's output bridges drive every line low in the operating point,
    before the logic has run, so the DCO's DACs would start switched off and
    bias up over some 10 ns after the first event. An .ic on each line (not
    on the bridge's own node) holds it at its start value for the operating
    point only; from the first event on, the logic drives it at its reset
    value, which is the same start value.
    """
    return ".ic " + " ".join(f"v({n})={vdd * start[n]:g}" for n in outputs)


def reference_pwl(vdd, first, cycles, shift_at, shift):
    """REF edges each T_REF from `first`, later by `shift` from edge `shift_at` on, 30 ps ramps."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        edge = first + k * T_REF + (shift if k >= shift_at else 0.0)
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl({body})"


def buffered(source, node, supply, tag):
    """A kit inverter pair between an ideal edge and a block input."""
    return [f"xb1_{tag} {tag}_b {source} {supply} 0 sg13g2_inv_1",
            f"xb2_{tag} {node} {tag}_b {supply} 0 sg13g2_inv_2"]


def vector(names):
    return "[" + " ".join(names) + "]"


def cycle_log(path):
    """(time s, count, fine code) of every CKR edge the logic logged."""
    try:
        text = path.read_text()
    except OSError as error:
        raise spice.SpiceError(f"no cycle log: {error}") from error
    rows = [(float(t) * 1e-12, int(c), int(f)) for t, c, f in
            re.findall(r"^cycle ([0-9.]+) ps count (\d+) fine (\d+)$", text, re.MULTILINE)]
    if not rows or len(rows) != len(text.strip().splitlines()):
        raise spice.SpiceError(f"{path}: no cycles, or lines that are not cycles")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Settling deck: behavioural DCO and dividers, TDC on transistors, logic in d_cosim
# ------------------------------------------------------------------------------

CYCLE_FILE = "logic_cycles.txt"


def settle_deck(env, vvp, presets, tdc, cycles, shift_at=None, shift=0.0,
                loop_en=1, tdc_sel=0, first=2e-9, probe=None, max_step=25e-12, ref_delay=0.0,
                dither_count=0):
    vdd = env.vdd
    args = {"coarse": presets["coarse"], "fine": presets["fine"], "bias": presets["bias"],
            "res": presets["res"], "zero": tdc["zero"], "period": tdc["period"], "gain": presets["gain"],
            "loop_en": loop_en, "loop_after": LOOP_AFTER, "dither_en": 1, "dither_count": dither_count,
            "tdc_sel": tdc_sel, "f_preset_hz": f"{presets['f_preset']:.6f}", "kdco_hz": f"{presets['kdco_hz']:.6f}",
            "fine_preset": presets["fine"], "fbr_first_ps": f"{first * 1e12:.3f}",
            "clock_to_q_ps": "40.0", "cycle_log": 1}
    sim_args = " ".join(f'"+{k}={v}"' for k, v in args.items())
    stop = first + cycles * T_REF
    inputs = ["ref_d", "done_d", "sign_d"] + [f"{w}_d" for w in WORD]
    outputs = ["fbr_d", "fbr2_d", "sel1_d", "sel0_d", "dither1_d", "dither0_d", "clr_d"]
    lines = [env.preamble("Osarq settling run: behavioural DCO and dividers, TDC on transistors"),
             f"vddd vddd 0 {vdd}",
             reference_pwl(vdd, first + ref_delay, cycles, shift_at if shift_at is not None else cycles, shift),
             *buffered("refsrc", "ref", "vddd", "ref"),
             f"aref [ref] [ref_d] to_logic",
             f"atdc {vector(['done', 'sign'] + WORD)} {vector(['done_d', 'sign_d'] + [f'{w}_d' for w in WORD])} to_logic",
             f"actl {vector(inputs)} {vector(outputs)} ctl",
             f'.model ctl d_cosim simulation="ivlng" delay=1e-12 sim_args=["{vvp}" {sim_args}]',
             f"aout {vector(outputs)} {vector(['fbr_s', 'fbr2_s', 'sel1_s', 'sel0_s', 'dither1_s', 'dither0_s', 'clr_s'])} from_logic",
             *buffered("fbr_s", "fbr", "vddd", "fbr"),
             *buffered("fbr2_s", "fbr2", "vddd", "fbr2"),
             *[f"r_{n} {n}_s {n} 1k" for n in ("sel1", "sel0", "dither1", "dither0", "clr")],
             "xtdc ref fbr fbr2 sel1 sel0 dither1 dither0 clr " + " ".join(WORD) + " sign done vddd 0 tdc",
             *[f"cw_{w} {w} 0 4f" for w in WORD + ["sign", "done"]],
             bridge_models(vdd),
             ".option method=trap",
             f".tran 5p {stop:.6e} 0 {max_step:.3e}",
             ".control",
             "set num_threads=1",
             "run"]
    if probe:
        lines.append(f"wrdata {probe} v(ref) v(fbr)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tdc_reading(env, folder, vvp, sel, cycles=12, skip=4):
    """Mean dithered open-loop reading at one input select, in steps.

    The dither runs on its 2-bit count here, as in the logic's own readings,
    so the eight readings kept hold each dither value twice.
    """
    nominal = {"coarse": 32, "fine": 512, "bias": START_BIAS, "res": START_RES, "kdco_hz": 25e3,
               "f_preset": F_TARGET, "gain": 5000}
    run_folder = folder / f"sel{sel}"
    (run_folder / CYCLE_FILE).unlink(missing_ok=True)
    log = spice.run(settle_deck(env, vvp, nominal, {"zero": 320, "period": 500}, cycles, loop_en=0,
                                tdc_sel=sel, dither_count=1), run_folder, f"tdc_sel{sel}")
    counts = cycle_log(run_folder / CYCLE_FILE)[skip:, 1]
    if counts.size < 4 or counts.size % 4:
        raise spice.SpiceError(f"{counts.size} readings at tdc_sel {sel}, not whole turns of the dither count")
    if counts.min() <= 0 or counts.max() >= codes.TDC_BITS:
        raise spice.SpiceError(f"tdc_sel {sel} reading saturated: {counts.min()} to {counts.max()}")
    return counts.mean(), spice.cpu_seconds(log)


def tdc_calibration(means):
    """Zero and P as the registers hold them, four fractional bits, from the open-loop readings.

    REF and FBR paths differ inside the TDC, so the loop settles where the
    reading equals the zero, lock_delay after the edges coincide at the pins:
    the readings at tdc_sel 0 (REF) and 1 (FBR), taken with equal edges, give it.

    FBR2 reaches the start side one DCO period later than FBR, so it reads
    P steps lower. In lock the DCO runs at exactly 4.0 GHz, so the behavioural
    FBR2 of the open-loop runs lies one target period after FBR whatever the
    preset codes.

    The model needs P alone, so without readings at tdc_sel 0 and 1 the
    zero and lock_delay are left out.
    """
    if not {2, 3} <= means.keys():
        raise spice.SpiceError("the period needs readings at tdc_sel 2 and 3")
    period = means[2] - means[3]
    if period <= 4:
        raise spice.SpiceError(f"period reading {period:.2f} steps is not plausible")
    step = 1.0 / (F_TARGET * period)
    found = {"period": int(round(16 * period)), "period_steps": period}
    if {0, 1} & means.keys():
        if not {0, 1} <= means.keys():
            raise spice.SpiceError("the zero and lock_delay need readings at tdc_sel 0 and 1")
        found.update({"zero": int(round(16 * means[1])), "zero_steps": means[1],
                      "lock_delay": (means[0] - means[1]) * step})
    return found


# ------------------------------------------------------------------------------
# Transistor deck: every analog block, logic in d_cosim
# ------------------------------------------------------------------------------

LANES = [f"ph{p}_{k}" for k in range(4) for p in (0, 90, 180, 270)]
CONTROLS = ["tdc_sel1", "tdc_sel0", "dither1", "dither0", "tdc_clr", "div_restart", "pd_rst", "ckr_sel"]


def lane_load(node):
    """One lane's sampler clock input: 200 um of route and a 4 um gate."""
    return [f"rw_{node} {node} {node}_l 20",
            f"cw_{node} {node}_l 0 40f",
            f"xg_{node} 0 {node}_l 0 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u"]


def reference_source(vdd, cycles, shift_at, shift):
    """REF with its first edge at the voltage of node tphase, set while the run is paused.

    Edges each T_REF with 30 ps ramps, later by `shift` from edge `shift_at`
    on, and no edge after `cycles`. vphase holds the first edge far beyond the
    run until the bench knows where FBR lands.
    """
    u = "(time - v(tphase))"
    late = f"({u} - ({u} > {(shift_at - 0.5) * T_REF:.6e} ? {shift:.6e} : 0))"
    phase = f"({late} - {T_REF:.6e} * floor({late} / {T_REF:.6e}))"
    rise = f"min(max({phase} / {EDGE:.3e}, 0), 1)"
    fall = f"min(max(({phase} - {T_REF / 2:.6e}) / {EDGE:.3e}, 0), 1)"
    return ["vphase tphase 0 dc 1",
            f"brefsrc refsrc 0 v = {vdd:g} * ({u} >= 0 && {u} < {cycles * T_REF:.6e} ? {rise} - {fall} : 0)"]


def transistor_deck(env, vvp, presets, tdc, guess, cycles, shift_at, shift, stop, probe, top, ports, end_after):
    """The whole deck, paused at `guess` to put REF's first edge where FBR will be.

    At the pause the last FBR edge and the REF buffer delay of the whole deck
    with the loop open give the first REF edge at least REF_LEAD after `guess`, lock_delay
    after FBR at the pins, and the run resumes until `end_after` past that edge,
    or `stop`. The top level is the split copy `top`, each block's supply
    port on its own source; the REF buffers stay on vddd.
    """
    vdd = env.vdd
    args = {"coarse": presets["coarse"], "fine": presets["fine"], "bias": START_BIAS, "res": START_RES,
            "bias_cal": presets["bias"], "res_cal": presets["res"], "calibrate_ps": int(CALIBRATE_AT * 1e12),
            "zero": tdc["zero"], "period": tdc["period"], "gain": presets["gain"],
            "loop_en": 1, "loop_after": LOOP_AFTER, "dither_en": 1, "tdc_sel": 0, "ckr_sel": 1,
            "cycle_log": 1}
    sim_args = " ".join(f'"+{k}={v}"' for k, v in args.items())
    dco_inputs = codes.dco_ports()
    inputs = ["ckr", "done", "sign", "comp"] + WORD
    outputs = dco_inputs + CONTROLS + ["locked"]
    offset = tdc["lock_delay"] - presets["buffer_delay"]
    start = {**codes.dco_bits(presets["coarse"], presets["fine"], START_BIAS, START_RES), **OPEN_CONTROLS}
    lines = [env.preamble("Osarq closed loop, every analog block on transistors"),
             f".include {top}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}",
             *[f"v_{port} {port} 0 {vdd}" for port, _, _ in ports],
             *reference_source(vdd, cycles, shift_at, shift),
             *buffered("refsrc", "ref", "vddd", "ref"),
             "xip ref " + " ".join(dco_inputs + list(OPEN_CONTROLS)) + " ckr " + " ".join(WORD)
             + " sign done comp " + " ".join(LANES) + " vdda vddc vddd 0 "
             + " ".join(port for port, _, _ in ports) + " osarq_split",
             *[line for node in LANES for line in lane_load(node)],
             # the logic runs the loop at the normal threshold, so pd_low is held low
             *codes.static_drivers({"pd_low": 0}, vdd, prefix="vk"),
             f"ain {vector(inputs)} {vector([n + '_d' for n in inputs])} to_logic",
             f"actl {vector([n + '_d' for n in inputs])} {vector([n + '_q' for n in outputs])} ctl",
             f'.model ctl d_cosim simulation="ivlng" delay=1e-12 sim_args=["{vvp}" {sim_args}]',
             f"aout {vector([n + '_q' for n in outputs[:-1]])} {vector([n + '_s' for n in outputs[:-1]])} from_logic",
             start_levels(outputs[:-1], start, vdd),
             *[f"r_{n} {n}_s {n} 1k" for n in outputs[:-1]],
             bridge_models(vdd),
             tank_kick("xip.outp", "xip.outn", START_KICK),
             # a noiseless run needs a kick for the divider latches too
             ".ic v(xip.ip)=1.2 v(xip.in)=0.8",
             ".option method=trap",
             ".control",
             "set num_threads=1",
             f"stop when time = {guess:.6e}",
             f"tran 5p {stop:.6e} 0 5p",
             f"meas tran ph_fbr when v(xip.fbr)={vdd / 2:g} rise=last",
             f"let ph_k = ceil(({guess + REF_LEAD:.6e} - ph_fbr - ({offset:.6e})) / {T_REF:.6e})",
             f"let ph_first = ph_fbr + ph_k * {T_REF:.6e} + ({offset:.6e})",
             'echo "ref_first = $&ph_first"',
             "alter vphase dc = $&ph_first",
             f"let ph_end = ph_first + {end_after:.6e}",
             "delete all",
             "stop when time = $&ph_end",
             "resume",
             f"wrdata {probe} v(ref) v(xip.fbr) " + " ".join(f"v({n}_l)" for n in LANES),
             f"wrdata {probe}.inner v(xip.outp) v(xip.outn) v(xip.ck0) v(xip.fb)",
             f"wrdata {probe}.supply v(ref) " + " ".join(f"i(v_{port})" for port, _, _ in ports),
             ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

SHIFT = 100e-12
SETTLE_CYCLES = 80
SHIFT_AT = 8


def logic_gain(kdco):
    """G and the K the logic forms from it: fine LSBs per TDC step, 8 fractional bits."""
    gain = int(round(F_REF / kdco))
    if not 0 < gain < 2 ** 16:
        raise spice.SpiceError(f"fine gain register {gain} out of range")
    return gain


def model_loop(presets, tdc):
    step = 1.0 / (F_TARGET * tdc["period_steps"])
    k_codes = ((presets["gain"] << 12) // tdc["period"]) / 256.0
    return Loop(f_ref=F_REF, n_div=N_DIV, kdco_hz=presets["kdco_hz"], step_s=step, k_codes=k_codes,
                proportional_lag=LOGIC_LAG)


def edge_deviation(path, names, shift_at_time, period=T_REF):
    data = read_wrdata(path, names)
    level = data[names[0]][1].max() / 2
    reference = crossings(*data[names[0]], level, "rise")
    feedback = crossings(*data[names[1]], level, "rise")
    times, difference = pair_edges(reference, feedback, period)
    return data, times, difference


def agreement(model_error, measured, shift):
    """Largest difference of the two responses, each cycle after the shift, as a share of it."""
    n = min(len(model_error), len(measured))
    if n < 4:
        raise WaveformError(f"{n} cycles after the shift are too few to compare")
    return 100.0 * float(np.max(np.abs(np.asarray(model_error[:n]) - np.asarray(measured[:n])))) / shift


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


BENCH_START = time.time()


def note(text):
    """A progress line on standard error, with the minutes since the bench started."""
    print(f"[{(time.time() - BENCH_START) / 60:5.1f} min] {text}", file=sys.stderr, flush=True)


def settling_run(env, folder, vvp, presets, tdc, loop, first=2e-9):
    """80 cycles with the behavioural DCO and dividers; REF later by 100 ps after 8."""
    folder = folder / "settle"
    probe = folder / "settle_edges.txt"
    log = spice.run(settle_deck(env, vvp, presets, tdc, SETTLE_CYCLES, SHIFT_AT, SHIFT, first=first,
                                probe=probe.name, ref_delay=tdc["lock_delay"]), folder, "settle")
    shift_time = first + (SHIFT_AT - 0.5) * T_REF
    _, times, difference = edge_deviation(probe, ["ref", "fbr"], shift_time)
    worst, baseline = settle_error(times, difference, shift_time)
    measured = difference[times >= shift_time] - baseline
    response = step_response(loop, SHIFT, SETTLE_CYCLES, SHIFT_AT)[SHIFT_AT:]
    np.savetxt(folder / "settle_response.txt",
               np.column_stack([np.arange(measured.size), measured * 1e12, response[:measured.size] * 1e12]),
               header="cycle measured_ps model_ps")
    return {"settle_error_ps": worst * 1e12,
            "settle_agreement_pct": agreement(response, measured, SHIFT),
            "settle_cycles": times.size,
            "settle_shim_reversals": spice.shim_reversals(log),
            "cpu_s_settle": spice.cpu_seconds(log)}


def dco_chain(env, folder, searches):
    """Band estimate, the calibration's amplitude codes there, then the presets.

    The frequency runs are on the light deck, which hangs on the tank what
    the whole deck hangs on it: at tt, bias 0, res 595, its frequencies at
    bands 30 to 32 and two fine codes lay 10 to 30 kHz (about one fine LSB)
    below those of the whole deck with the loop open, at a sixth of the CPU.
    The searches run on the lighter search deck, checked against the light
    deck in the same call. The model needs only the DCO gain, so for it the
    searches are left out and the gain is taken at the start codes.
    """
    start = (START_BIAS, START_RES)
    centre, band_hz, cpu = centre_band(env, folder / "dco", start)
    note(f"dco: band {centre} estimated for 4.0 GHz at the start codes, {band_hz / 1e6:.2f} MHz a band")
    if not searches:
        kdco, f_mid, slope, seconds = fine_gain(env, folder / "dco", centre, start)
        say("fine_gain_slope_khz_per_ns", slope * 1e-12)
        coarse_4g, fine_4g = reference_point(centre, f_mid, kdco, band_hz)
        note(f"dco: fine gain {kdco / 1e3:.3f} kHz at band {centre} with the frequency moving "
             f"{slope * 1e-12:+.3f} kHz a ns, 4.0 GHz at band {coarse_4g}, fine {fine_4g:.1f}")
        return {"kdco_hz": kdco, "band_hz": band_hz, "bias": START_BIAS, "res": START_RES, "amplitude": None,
                "coarse_4g": coarse_4g, "fine_4g": fine_4g, "cpu_s": cpu + seconds}
    note(f"amplitude: searches at band {centre}")
    amplitude = amplitude_codes(env, folder / "amplitude", centre, 512)
    note(f"amplitude: bias {amplitude['bias']}, res {amplitude['res']}, {amplitude['swing_v']:.3f} V "
         f"against {amplitude['target_v']:.3f} V, failed {amplitude['failed']}")
    for name, value in amplitude["check"].items():
        say(f"amplitude_check_{name}", value)
    for name in ("fit", "search", "check"):
        say(f"amplitude_cpu_s_{name}", amplitude[f"cpu_s_{name}"])
    cpu += amplitude["cpu_s"]

    # The calibrated codes run about three bands faster, so the band is
    # estimated again from the frequency of the search's last reading.
    calibrated = (amplitude["bias"], amplitude["res"])
    if not amplitude["failed"]:
        centre = neighbour_centre(centre + (F_TARGET - amplitude["frequency_hz"]) / band_hz)
        note(f"dco: band {centre} estimated for 4.0 GHz at the calibrated codes, "
             f"{amplitude['frequency_hz'] / 1e9:.4f} GHz in the last reading")
    presets = dco_presets(env, folder / "dco", centre, calibrated, band_hz, check=True)
    note(f"dco: presets band {presets['coarse']}, fine {presets['fine']}")
    presets.update({"bias": calibrated[0], "res": calibrated[1], "band_hz": band_hz, "amplitude": amplitude,
                    "cpu_s": cpu + presets["cpu_s"]})
    return presets


# The proportional term reaches the fine code two CKR edges after its word,
# the integral term three edges later still (rtl/loop_filter.sv).
LOGIC_LAG = 2


def block_figures(env, folder, mode):
    """DCO presets and TDC calibration of this corner, two ngspice runs at a time.

    The loop bench runs the amplitude searches and reads every TDC select
    and the REF buffer delay; the model bench needs only the DCO gain at the
    start codes and the two period readings. The DCO chain takes one worker
    and the TDC runs queue for the other, so whichever worker is free first
    takes the next of them.
    """
    settle_vvp = compile_logic(env, SETTLE_RTL, "loop_settle", folder / "loop_settle.vvp")
    selects = range(4) if mode == "loop" else (2, 3)
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job = pool.submit(dco_chain, env, folder, mode == "loop")
        delay_job = pool.submit(ref_buffer_delay, env, folder / "tdc" / "ref") if mode == "loop" else None
        reading_jobs = {sel: pool.submit(tdc_reading, env, folder / "tdc", settle_vvp, sel) for sel in selects}
        presets = dco_job.result()
        means, cpu_tdc = {}, 0.0
        for sel, job in reading_jobs.items():
            means[sel], seconds = job.result()
            cpu_tdc += seconds
        note(f"tdc: readings done, {means}")
        presets["buffer_delay"] = None
        if delay_job is not None:
            presets["buffer_delay"], seconds = delay_job.result()
            cpu_tdc += seconds
    tdc = tdc_calibration(means)
    presets["gain"] = logic_gain(presets["kdco_hz"])
    amplitude = presets.pop("amplitude")
    note(f"presets {presets}")
    if amplitude is not None:
        note(f"amplitude trials {amplitude['trials']}")
    note(f"tdc {tdc}")
    return settle_vvp, presets, tdc, amplitude, cpu_tdc


def say_presets(presets, loop):
    say("kdco_khz", presets["kdco_hz"] / 1e3)
    say("band_step_mhz", presets["band_hz"] / 1e6)
    if "coarse" in presets:
        say("coarse_preset", presets["coarse"])
        say("fine_preset", presets["fine"])
    if "preset_check_khz" in presets:
        say("preset_check_khz", presets["preset_check_khz"])
    say("tdc_step_ps", loop.step_s * 1e12)


def main(argv):
    if argv != ["loop"]:
        note("usage: loop_bench.py model|loop")
        return 2
    env = spice.Environment()
    folder = env.folder
    start = time.time()

    settle_vvp, presets, tdc, amplitude, cpu_tdc = block_figures(env, folder, "loop")
    loop = model_loop(presets, tdc)
    bandwidth, peaking = bandwidth_and_peaking(loop)
    say("bandwidth_mhz", bandwidth / 1e6)
    say("peaking_db", peaking)
    say_presets(presets, loop)
    say("gain_error_pct", 100.0 * (loop.gain - 1.0))
    say("amplitude_target_v", amplitude["target_v"])
    say("amplitude_bias", amplitude["bias"])
    say("amplitude_res", amplitude["res"])
    say("amplitude_swing_v", amplitude["swing_v"])
    say("amplitude_failed", amplitude["failed"])
    say("amplitude_trials", len(amplitude["trials"]))
    cpu = {"cpu_s_dco": presets["cpu_s"], "cpu_s_tdc": cpu_tdc}

    # the two runs of the closed loop side by side, the logic's power after the shorter
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settle_and_logic, env, folder, settle_vvp, presets, tdc, loop)
        transistor_job = pool.submit(transistor_run, env, folder, presets, tdc, loop)
        settle, logic = settle_job.result()
        try:
            transistor = transistor_job.result()
        except (spice.SpiceError, WaveformError, loopsupply.PowerError) as error:
            note(f"transistor run failed: {error}")
            transistor = None

    # The settling run stands for the lock rows only beside a transistor run
    # that started in lock, counts right and corrects the right way.
    if transistor is None or not transistor_agrees(transistor):
        settle["settle_only_error_ps"] = settle.pop("settle_error_ps")
    cpu["cpu_s_settle"] = settle.pop("cpu_s_settle")
    if transistor is not None:
        cpu["cpu_s_transistor"] = transistor.pop("cpu_s_transistor")
    power = {}
    if logic is not None:
        cpu["cpu_s_logic"] = logic["cpu_s"]
        power = {f"logic_{name}": logic[f"logic_{name}"] for name in ("cells", "flops", "cell_mw", "clock_net_mw")}
        power["power_logic_mw"] = logic["logic_mw"]
        if transistor is not None and "power_analog_mw" in transistor:
            power["power_mw"] = transistor["power_analog_mw"] + logic["logic_mw"]
    for name, value in {**settle, **(transistor or {}), **power, **cpu}.items():
        say(name, value)
    say("cpu_s", sum(cpu.values()))
    say("wall_s", time.time() - start)
    return 0 if transistor is not None else 1


def transistor_agrees(figures):
    """Started in lock, counts right and corrects the right way.

    In lock the two cycles before the shift lie within the lock limit of each
    other; then ten REF and ten FBR edges, a fine code that fell after REF
    moved later, and a deviation that ends smaller than it began.
    """
    return (abs(figures["lock_drift_ps"]) < LOCK_LIMIT_PS
            and figures["reference_edges"] == TRANSISTOR_CYCLES
            and figures["feedback_edges"] == TRANSISTOR_CYCLES
            and figures["fine_correction"] < 0
            and abs(figures["last_deviation_ps"]) < abs(figures["first_deviation_ps"]))


TRANSISTOR_CYCLES = 10
TRANSISTOR_SHIFT_AT = 2
LOCK_LIMIT_PS = 25.0

# The run ends half a reference period after REF's last edge, which every
# figure of the run lies before.
TRANSISTOR_END = (TRANSISTOR_CYCLES - 0.5) * T_REF

# Supplies are averaged from REF edge 5 to REF edge 9, the last four whole
# cycles of the run, where the loop has been closed for four cycles and
# tracks the 100 ps shift, and the DCO's swing has had longest to settle.
# The cycles before the shift are left out because the loop closes only at
# CKR edge 1 and the TDC's first conversion starts from an FBR edge that came
# long before REF (note loop-tdc-reset-word). The logic's power comes from its
# mapped netlist with the typical library, so it is read at tt alone.
POWER_WINDOW = (5, 9)
LOGIC_POWER_CORNERS = ("tt",)

# The DCO starts from a 20 mV kick at the start codes, with the logic's
# code and control lines held at those codes in the operating point
# (start_levels), as in the open-loop decks, and takes the calibrated codes
# at CALIBRATE_AT, once it has started (4.5 ns at most at ss_hot, dco
# bench), as after the calibration. The output level and with it the
# frequency then settle with a time constant of about 12 ns from some
# 30 MHz away, so the run pauses at PHASE_GUESS, five time constants later
# (within about 0.2 MHz, under 0.5 ps a reference cycle), and REF starts at
# least REF_LEAD after it.
CALIBRATE_AT = 7e-9
PHASE_GUESS = 67e-9
REF_LEAD = 0.3e-9

# The loop is enabled at CKR edge LOOP_AFTER, as the sequencer enables it
# after its readings: the word read at the first edge is the TDC register's
# power-up state, and the first conversion starts on an FBR edge that came
# long before REF (note loop-tdc-reset-word). The filter then loads its
# integrator at edge 2 and first uses a reading at edge 3, which is the
# conversion of REF edge 2, the first one shifted.
LOOP_AFTER = 1


def transistor_run(env, folder, presets, tdc, loop):
    """Ten reference cycles on transistors, started in lock, REF later by 100 ps after two."""
    note("transistor: run started")
    vvp = compile_logic(env, RTL, "logic_cosim", folder / "logic_cosim.vvp")
    top = env.root / "analog" / "osarq.sp"
    netlist = env.netlist.read_text() + top.read_text()
    devices = count_transistors(netlist, "osarq")

    folder = folder / "transistor"
    split, ports = loopsupply.write_split_top(top, folder)
    probe = folder / "transistor_edges.txt"
    stop = PHASE_GUESS + REF_LEAD + (TRANSISTOR_CYCLES + 1) * T_REF + 1e-9
    log = spice.run(transistor_deck(env, vvp, presets, tdc, PHASE_GUESS, TRANSISTOR_CYCLES, TRANSISTOR_SHIFT_AT,
                                    SHIFT, stop, probe.name, split, ports, TRANSISTOR_END), folder, "transistor")
    cpu = spice.cpu_seconds(log)
    found = spice.measures(log, ["ph_fbr", "ref_first"])
    # REF is placed from the last FBR edge before the pause, so FBR must be running there
    if not PHASE_GUESS - 1.5 * T_REF < found["ph_fbr"] < PHASE_GUESS:
        raise spice.SpiceError(f"last FBR edge before the pause at {found['ph_fbr'] * 1e9:.3f} ns: "
                               f"the feedback was not running at {PHASE_GUESS * 1e9:.0f} ns")
    first = found["ref_first"]
    if not PHASE_GUESS < first < PHASE_GUESS + REF_LEAD + T_REF:
        raise spice.SpiceError(f"first REF edge {first:.4e} s is outside the cycle after the pause")
    note(f"transistor: first REF edge at {first * 1e9:.3f} ns")
    reversals = spice.shim_reversals(log)
    level = env.vdd / 2
    data = read_wrdata(probe, ["ref", "fbr"] + LANES)
    reference = crossings(*data["ref"], level, "rise")
    feedback = crossings(*data["fbr"], level, "rise")
    times, difference = pair_edges(reference, feedback, T_REF)
    shift_time = first + (TRANSISTOR_SHIFT_AT - 0.5) * T_REF
    before = difference[times < shift_time]
    if before.size < 2:
        raise WaveformError(f"{before.size} cycles before the shift")
    baseline = before.mean()
    measured = difference[times >= shift_time] - baseline
    if measured.size < 4:
        raise WaveformError(f"{measured.size} paired cycles after the shift")
    response = step_response(loop, SHIFT, TRANSISTOR_CYCLES, TRANSISTOR_SHIFT_AT)[TRANSISTOR_SHIFT_AT:]
    np.savetxt(folder / "transistor_response.txt",
               np.column_stack([np.arange(measured.size), measured * 1e12, response[:measured.size] * 1e12]),
               header="cycle measured_ps model_ps")
    cycles = cycle_log(folder / CYCLE_FILE)
    fine = cycles[cycles[:, 0] > shift_time, 2]

    # DCO frequency and swing over the cycles before the shift
    inner = read_wrdata(folder / f"{probe.name}.inner", ["outp", "outn", "ck0", "fb"])
    tank_time = inner["outp"][0]
    tank = inner["outp"][1] - inner["outn"][1]
    track_from = first - 2 * T_REF
    frequencies, slope = frequency_slope(tank_time, tank, track_from, shift_time)
    swing_change = swing_slope(tank_time, tank, track_from, shift_time, T_REF / 2) * 10e-9
    note(f"transistor: before the shift the DCO moved {slope * 10e-9 / 1e6:+.3f} MHz and its swing "
         f"{swing_change:+.2f} % each 10 ns, {(frequencies[-1] - F_TARGET) / 1e6:+.3f} MHz from 4.0 GHz")

    settled = first + (TRANSISTOR_CYCLES - 5) * T_REF
    duty = 0.0
    jitter = 0.0
    for node in LANES:
        time_s, value = data[node]
        keep = time_s > settled
        middle = 0.5 * (value[keep].max() + value[keep].min())
        duty = max(duty, duty_error_pct(time_s[keep], value[keep], middle))
        jitter = max(jitter, deterministic_jitter(crossings(time_s[keep], value[keep], middle, "rise")))
    try:
        supply = supply_figures(env, folder, probe, ports, reference, inner, cycles)
    except (loopsupply.PowerError, WaveformError) as error:
        note(f"transistor: no power figures, {error}")
        supply = {}
    return {**supply,
            "devices": devices,
            "reference_edges": reference.size,
            "feedback_edges": int(np.sum((feedback > first - T_REF / 2)
                                         & (feedback < first + (TRANSISTOR_CYCLES - 0.5) * T_REF))),
            "lock_offset_ps": baseline * 1e12,
            "lock_drift_ps": (before[-1] - before[0]) * 1e12,
            "first_deviation_ps": measured[0] * 1e12,
            "last_deviation_ps": measured[-1] * 1e12,
            "fine_correction": float(fine[-1] - presets["fine"]) if fine.size else float("nan"),
            "agreement_pct": agreement(response, measured, SHIFT),
            "duty_error_pct": duty,
            "dj_ps": jitter * 1e12,
            "dco_slope_mhz_per_10ns": slope * 10e-9 / 1e6,
            "dco_offset_before_shift_mhz": (frequencies[-1] - F_TARGET) / 1e6,
            "swing_slope_pct_per_10ns": swing_change,
            "transistor_shim_reversals": reversals,
            "cpu_s_transistor": cpu}


def supply_figures(env, folder, probe, ports, reference, inner, cycles):
    """Power of every block over the window's whole REF cycles, with what shows lock there.

    The window's figures are printed whatever they show. Only a window in
    lock gives power_analog_mw, from which the total is formed.
    """
    data = read_wrdata(folder / f"{probe.name}.supply", ["ref"] + [port for port, _, _ in ports])
    start, stop = loopsupply.whole_cycles(reference, *POWER_WINDOW, T_REF)
    tank_time = inner["outp"][0]
    tank = inner["outp"][1] - inner["outn"][1]
    dco_hz, dco_slope = loopsupply.frequency_and_slope(crossings(tank_time, tank, 0.0, "rise"), start, stop)
    fb_hz, _ = loopsupply.frequency_and_slope(crossings(*inner["fb"], env.vdd / 2, "rise"),
                                              start - 0.5 * T_REF, stop + 0.5 * T_REF)
    first_cycle = (tank_time >= start) & (tank_time < start + T_REF)
    last_cycle = (tank_time >= stop - T_REF) & (tank_time < stop)
    counts, fine = loopsupply.window_readings(cycles, start, stop, T_REF)
    cycles_in = POWER_WINDOW[1] - POWER_WINDOW[0]
    figures = {"power_window_start_ns": start * 1e9, "power_window_stop_ns": stop * 1e9,
               "power_window_cycles": cycles_in,
               "power_window_dco_ghz": dco_hz / 1e9,
               "power_window_dco_error_pct": 100 * (dco_hz / F_TARGET - 1),
               "power_window_dco_slope_khz_per_ns": dco_slope * 1e-12,
               "power_window_fb_error_pct": 100 * (fb_hz / F_REF - 1),
               "power_window_swing_first_v": float(tank[first_cycle].max()),
               "power_window_swing_last_v": float(tank[last_cycle].max()),
               "power_window_swing_slope_pct_per_10ns": swing_slope(tank_time, tank, start, stop, T_REF / 2) * 10e-9,
               "power_window_count_low": counts.min(), "power_window_count_high": counts.max(),
               "power_window_fine_low": fine.min(), "power_window_fine_high": fine.max()}
    block_power = {port: loopsupply.mean_power(*data[port], env.vdd, start, stop) for port, _, _ in ports}
    dco = [port for port, _, block in ports if block == "dco"]
    for name, begin in (("first", start), ("last", stop - T_REF)):
        figures[f"power_window_dco_{name}_cycle_mw"] = 1e3 * sum(
            loopsupply.mean_power(*data[port], env.vdd, begin, begin + T_REF) for port in dco)
    for port, _, block in ports:
        figures[f"power_{block}_mw"] = 1e3 * block_power[port]
    for supply, value in loopsupply.group_power(block_power, ports).items():
        figures[f"power_{supply}_mw"] = 1e3 * value
    try:
        loopsupply.check_frequency("DCO", dco_hz, F_TARGET)
        loopsupply.check_frequency("FB", fb_hz, F_REF)
        loopsupply.check_unsaturated(counts, cycles_in, codes.TDC_BITS)
    except loopsupply.PowerError as error:
        note(f"transistor: power window not in lock, {error}")
        return figures
    figures["power_analog_mw"] = loopsupply.power_total(block_power, ports, 0.0)
    return figures


def settle_and_logic(env, folder, vvp, presets, tdc, loop):
    """The settling run, then the logic's power at the corners that have it, beside the transistor run."""
    settle = settling_run(env, folder, vvp, presets, tdc, loop)
    note("settle: done")
    if env.corner not in LOGIC_POWER_CORNERS:
        return settle, None
    try:
        logic = loopsupply.logic_power(presets, tdc, folder / "logic_power")
    except loopsupply.PowerError as error:
        note(f"logic power failed: {error}")
        return settle, None
    note(f"logic: {logic['logic_mw']:.3f} mW in {logic['cpu_s']:.0f} s of CPU")
    return settle, logic

# ------------------------------------------------------------------------------
# loopbench.py    Model and closed-loop benches of the Osarq PLL
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codes, spice
from .model import Loop, bandwidth_and_peaking, step_response
from .netlist import count_transistors
from .waveform import (WaveformError, crossings, deterministic_jitter, duty_error_pct, pair_edges,
                       read_wrdata, settle_error)

F_REF = 125e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
T_REF = 1.0 / F_REF

# Amplitude codes until the calibration logic is in the loop: the (bias, res)
# pair that gives the 0.72 V differential peak target in the DCO's swing sweep
# at band 32 of each corner. At ss_hot the target is out of reach and the
# strongest pair is used.
AMPLITUDE_CODES = {"tt": (7, 589), "ss_hot": (7, 1023), "ff_cold": (7, 84)}


def amplitude_codes(env):
    if env.corner not in AMPLITUDE_CODES:
        raise spice.SpiceError(f"no amplitude codes for corner {env.corner}")
    return AMPLITUDE_CODES[env.corner]


# ------------------------------------------------------------------------------
# DCO gain and preset codes, open loop
# ------------------------------------------------------------------------------

DCO_LOADS = """
xdco outp outn {ports} vdda 0 dco
xcoil outp outn 0 coil
xpk outp outn vpk vref pdrst vdda 0 peakdet
xdiv outp outn ip in qp qn vbn vddc 0 div2
xbias vbn vdda 0 bias
rpd pdrst 0 1k
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
"""


def dco_frequencies(env, folder, settings, startup=14e-9, window=9e-9, guard=4e-9):
    """Frequency at each (coarse, fine) setting in turn, in one transient.

    The first setting is held through the start-up as well. Each frequency is
    taken over its window less a guard after the code change, because the
    coarse bank and the fine-array bias need about 4 ns to settle. The cycle
    count over the window comes from the period at its settled end, never
    from its first cycle.
    """
    bits = [codes.dco_bits(coarse, fine, *amplitude_codes(env)) for coarse, fine in settings]
    drivers = []
    for node in bits[0]:
        points = [(0.0, bits[0][node])]
        for k in range(1, len(settings)):
            switch = startup + k * window
            points += [(switch, bits[k - 1][node]), (switch + EDGE, bits[k][node])]
        body = " ".join(f"{t:.4e} {env.vdd * v:g}" for t, v in points)
        drivers += [f"vc_{node} {node}_s 0 pwl({body})", f"rc_{node} {node}_s {node} 1k"]
    stop = startup + len(settings) * window
    name = "dco_" + "_".join(f"{c}-{f}" for c, f in settings)
    deck = [env.preamble(f"DCO open loop, settings {name}"),
            DCO_LOADS.format(ports=" ".join(codes.dco_ports()), vdd=env.vdd),
            *drivers,
            # 50 mV on the coil starts about 0.5 pJ, near the tank's own energy in steady state
            ".ic v(outp)=0.575 v(outn)=0.525",
            ".option method=trap",
            f".tran 5p {stop:.4e} 0 5p",
            ".control",
            "set num_threads=1",
            "run",
            "let diff = v(outp) - v(outn)"]
    for k in range(len(settings)):
        begin = startup + k * window + guard
        end = startup + (k + 1) * window - 0.5e-9
        deck += [f"meas tran t_a{k} when diff=0 rise=1 from={begin:.4e}",
                 f"meas tran t_y{k} when diff=0 rise=1 from={end - 0.6e-9:.4e}",
                 f"meas tran t_z{k} when diff=0 rise=3 from={end - 0.6e-9:.4e}"]
    deck += ["rusage time", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, name)
    found = spice.measures(log, [f"t_{w}{k}" for k in range(len(settings)) for w in "ayz"])
    return [window_frequency(found[f"t_a{k}"], found[f"t_y{k}"], found[f"t_z{k}"])
            for k in range(len(settings))]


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


def dco_presets(env, folder):
    """Coarse band nearest 4.0 GHz at mid fine code, then the fine code and gain there.

    Two runs: the coarse gain from two bands, then three bands around the
    estimate at mid fine code and the fine gain in the middle one.
    """
    low, high = 24, 40
    f_low, f_high = dco_frequencies(env, folder, [(low, 512), (high, 512)])
    slope = (f_high - f_low) / (high - low)
    if slope <= 0:
        raise spice.SpiceError(f"coarse gain {slope:.3g} Hz/code is not positive")
    centre = int(np.clip(round(low + (F_TARGET - f_low) / slope), 1, 62))
    bands = [centre - 1, centre, centre + 1]
    found = dco_frequencies(env, folder, [(c, 512) for c in bands] + [(centre, 256), (centre, 768)])
    mids = dict(zip(bands, found[:3]))
    kdco = (found[4] - found[3]) / 512
    if kdco <= 0:
        raise spice.SpiceError(f"fine gain {kdco:.3g} Hz/LSB is not positive")
    coarse = min(mids, key=lambda c: abs(mids[c] - F_TARGET))
    fine = int(round(512 + (F_TARGET - mids[coarse]) / kdco))
    if not 0 <= fine <= 1023:
        raise spice.SpiceError(f"4.0 GHz needs fine code {fine} in band {coarse}, outside the fine range")
    return {"coarse": coarse, "fine": fine, "kdco_hz": kdco, "f_mid": mids[coarse], "band_hz": slope}


# ------------------------------------------------------------------------------
# Digital boundary: logic in d_cosim, bridges, REF source
# ------------------------------------------------------------------------------

RTL = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/regs.sv", "rtl/osarq_logic.sv",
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
                loop_en=1, tdc_sel=0, first=2e-9, probe=None, max_step=25e-12, ref_delay=0.0):
    vdd = env.vdd
    bias, res = amplitude_codes(env)
    args = {"coarse": presets["coarse"], "fine": presets["fine"], "bias": bias, "res": res,
            "zero": tdc["zero"], "period": tdc["period"], "gain": presets["gain"],
            "loop_en": loop_en, "dither_en": 1, "tdc_sel": tdc_sel,
            "f_preset_hz": f"{presets['f_preset']:.6f}", "kdco_hz": f"{presets['kdco_hz']:.6f}",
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
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def tdc_reading(env, folder, vvp, sel, cycles=12, skip=4):
    """Mean dithered open-loop reading at one input select, in steps."""
    nominal = {"coarse": 32, "fine": 512, "kdco_hz": 25e3, "f_preset": F_TARGET, "gain": 5000}
    run_folder = folder / f"sel{sel}"
    (run_folder / CYCLE_FILE).unlink(missing_ok=True)
    spice.run(settle_deck(env, vvp, nominal, {"zero": 320, "period": 500}, cycles, loop_en=0, tdc_sel=sel),
              run_folder, f"tdc_sel{sel}")
    counts = cycle_log(run_folder / CYCLE_FILE)[skip:, 1]
    if counts.size < 4:
        raise spice.SpiceError(f"only {counts.size} readings at tdc_sel {sel}")
    if counts.min() <= 0 or counts.max() >= codes.TDC_BITS:
        raise spice.SpiceError(f"tdc_sel {sel} reading saturated: {counts.min()} to {counts.max()}")
    return counts.mean()


def tdc_calibration(means):
    """Zero and P as the registers hold them, four fractional bits, from the open-loop readings.

    REF and FBR paths differ inside the TDC, so the loop settles where the
    reading equals the zero, lock_delay after the edges coincide at the pins:
    the readings at tdc_sel 0 (REF) and 1 (FBR), taken with equal edges, give it.

    FBR2 reaches the start side one DCO period later than FBR, so it reads
    P steps lower. In lock the DCO runs at exactly 4.0 GHz, so the behavioural
    FBR2 of the open-loop runs lies one target period after FBR whatever the
    preset codes.
    """
    period = means[2] - means[3]
    if period <= 4:
        raise spice.SpiceError(f"period reading {period:.2f} steps is not plausible")
    step = 1.0 / (F_TARGET * period)
    return {"zero": int(round(16 * means[1])), "period": int(round(16 * period)),
            "zero_steps": means[1], "period_steps": period,
            "lock_delay": (means[0] - means[1]) * step}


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


def transistor_deck(env, vvp, presets, tdc, first, cycles, shift_at, shift, stop, probe, loop_en=1):
    vdd = env.vdd
    bias, res = amplitude_codes(env)
    args = {"coarse": presets["coarse"], "fine": presets["fine"], "bias": bias, "res": res,
            "zero": tdc["zero"], "period": tdc["period"], "gain": presets["gain"],
            "loop_en": loop_en, "dither_en": 1, "tdc_sel": 0, "ckr_sel": 1, "cycle_log": 1}
    sim_args = " ".join(f'"+{k}={v}"' for k, v in args.items())
    dco_inputs = codes.dco_ports()
    inputs = ["ckr", "done", "sign", "comp"] + WORD
    outputs = dco_inputs + CONTROLS + ["locked"]
    lines = [env.preamble("Osarq closed loop, every analog block on transistors"),
             f".include {env.root / 'analog' / 'osarq.sp'}",
             f"vdda vdda 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddd vddd 0 {vdd}",
             reference_pwl(vdd, first, cycles, shift_at, shift),
             *buffered("refsrc", "ref", "vddd", "ref"),
             "xip ref " + " ".join(dco_inputs + CONTROLS) + " ckr " + " ".join(WORD)
             + " sign done comp " + " ".join(LANES) + " vdda vddc vddd 0 osarq",
             *[line for node in LANES for line in lane_load(node)],
             f"ain {vector(inputs)} {vector([n + '_d' for n in inputs])} to_logic",
             f"actl {vector([n + '_d' for n in inputs])} {vector([n + '_q' for n in outputs])} ctl",
             f'.model ctl d_cosim simulation="ivlng" delay=1e-12 sim_args=["{vvp}" {sim_args}]',
             f"aout {vector([n + '_q' for n in outputs[:-1]])} {vector([n + '_s' for n in outputs[:-1]])} from_logic",
             *[f"r_{n} {n}_s {n} 1k" for n in outputs[:-1]],
             bridge_models(vdd),
             # a noiseless run needs a kick for the tank and the divider latches
             ".ic v(xip.outp)=0.575 v(xip.outn)=0.525 v(xip.ip)=1.2 v(xip.in)=0.8",
             ".option method=trap",
             f".tran 5p {stop:.6e} 0 5p",
             ".control",
             "set num_threads=1",
             "run",
             f"wrdata {probe} v(ref) v(xip.fbr) " + " ".join(f"v({n}_l)" for n in LANES),
             f"wrdata {probe}.inner v(xip.outp) v(xip.outn) v(xip.ck0) v(xip.fb)",
             "rusage time", ".endc", ".end", ""]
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
    return Loop(f_ref=F_REF, n_div=N_DIV, kdco_hz=presets["kdco_hz"], step_s=step, k_codes=k_codes)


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


def note(text):
    print(text, file=sys.stderr, flush=True)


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


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        note("usage: loop_bench.py model|loop")
        return 2
    mode = argv[0]
    env = spice.Environment()
    folder = env.folder
    start = time.time()

    # DCO presets and TDC readings side by side, one thread a run
    settle_vvp = compile_logic(env, SETTLE_RTL, "loop_settle", folder / "loop_settle.vvp")
    with ThreadPoolExecutor(max_workers=4) as pool:
        dco_job = pool.submit(dco_presets, env, folder / "dco")
        reading_jobs = {sel: pool.submit(tdc_reading, env, folder / "tdc", settle_vvp, sel) for sel in range(4)}
        presets = dco_job.result()
        tdc = tdc_calibration({sel: job.result() for sel, job in reading_jobs.items()})
    presets["gain"] = logic_gain(presets["kdco_hz"])
    presets["f_preset"] = presets["f_mid"] + presets["kdco_hz"] * (presets["fine"] - 512)
    note(f"presets {presets}")
    note(f"tdc {tdc}")

    loop = model_loop(presets, tdc)
    bandwidth, peaking = bandwidth_and_peaking(loop)
    say("bandwidth_mhz", bandwidth / 1e6)
    say("peaking_db", peaking)
    say("kdco_khz", presets["kdco_hz"] / 1e3)
    say("tdc_step_ps", loop.step_s * 1e12)
    say("gain_error_pct", 100.0 * (loop.gain - 1.0))
    if mode == "model":
        say("wall_s", time.time() - start)
        return 0

    # the two runs of the closed loop, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling_run, env, folder, settle_vvp, presets, tdc, loop)
        transistor_job = pool.submit(transistor_run, env, folder, presets, tdc, loop)
        settle = settle_job.result()
        try:
            transistor = transistor_job.result()
        except (spice.SpiceError, WaveformError) as error:
            note(f"transistor run failed: {error}")
            transistor = None

    # The settling run stands for the lock rows only beside a transistor run
    # that counts right and corrects the right way.
    if transistor is None or not transistor_agrees(transistor):
        settle["settle_only_error_ps"] = settle.pop("settle_error_ps")
    for name, value in {**settle, **(transistor or {})}.items():
        say(name, value)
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


def transistor_run(env, folder, presets, tdc, loop):
    """Ten reference cycles on transistors, started in lock, REF later by 100 ps after two."""
    vvp = compile_logic(env, RTL, "logic_cosim", folder / "logic_cosim.vvp")
    netlist = env.netlist.read_text() + (env.root / "analog" / "osarq.sp").read_text()
    devices = count_transistors(netlist, "osarq")

    # where FBR lands once the DCO has started, and the delay of the REF buffer
    guess = 30e-9
    folder = folder / "transistor"
    probe = folder / "phase" / "phase_edges.txt"
    log = spice.run(transistor_deck(env, vvp, presets, tdc, guess, 1, 1, 0.0, guess + T_REF + 2e-9, probe.name,
                                    loop_en=0),
                    folder / "phase", "phase")
    cpu = spice.cpu_seconds(log)
    data = read_wrdata(probe, ["ref", "fbr"] + LANES)
    level = env.vdd / 2
    buffer_delay = crossings(*data["ref"], level, "rise")[0] - guess
    fbr_edges = crossings(*data["fbr"], level, "rise")
    later = fbr_edges[fbr_edges > guess]
    if later.size == 0 or not 0 < buffer_delay < 500e-12:
        raise spice.SpiceError(f"no FBR edge after {guess:.3g} s, or REF buffer delay {buffer_delay:.3g} s")
    first = later[0] - buffer_delay + tdc["lock_delay"]

    # the run
    probe = folder / "run" / "transistor_edges.txt"
    stop = first + TRANSISTOR_CYCLES * T_REF + 1e-9
    log = spice.run(transistor_deck(env, vvp, presets, tdc, first, TRANSISTOR_CYCLES, TRANSISTOR_SHIFT_AT,
                                    SHIFT, stop, probe.name), folder / "run", "transistor")
    cpu += spice.cpu_seconds(log)
    reversals = spice.shim_reversals(log)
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
    cycles = cycle_log(folder / "run" / CYCLE_FILE)
    fine = cycles[cycles[:, 0] > shift_time, 2]

    settled = first + (TRANSISTOR_CYCLES - 5) * T_REF
    duty = 0.0
    jitter = 0.0
    for node in LANES:
        time_s, value = data[node]
        keep = time_s > settled
        middle = 0.5 * (value[keep].max() + value[keep].min())
        duty = max(duty, duty_error_pct(time_s[keep], value[keep], middle))
        jitter = max(jitter, deterministic_jitter(crossings(time_s[keep], value[keep], middle, "rise")))
    return {"devices": devices,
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
            "transistor_shim_reversals": reversals,
            "cpu_s_transistor": cpu}

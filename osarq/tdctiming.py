# ------------------------------------------------------------------------------
# tdctiming.py    TDC conversion timing from a transistor run
# ------------------------------------------------------------------------------

from . import spice
from .loopbench import T_REF
from .waveform import WaveformError, crossings, read_wrdata

EDGE = 1e-9
LAG = 1e-9
SLIP = 250e-12
CYCLES = 3
STEP = 20e-12

# Nodes read from the run, pins first
NODES = ("ref", "fbr", "xtdc.start_clk", "xtdc.stop_clk", "done", "xtdc.reset_n", "xtdc.pd_rst_n", "xtdc.pd_up",
         "xtdc.pd_up_late")
DATA = "tdc_timing.txt"

# Cycle 0 starts from the operating point, so cycle 1 is measured.
MEASURED = 1


class TimingError(spice.SpiceError):
    pass


def timing_deck(env, cycles=CYCLES):
    """The TDC as the top level wires it, FBR LAG late in cycle 0 and SLIP later each cycle after."""
    vdd = env.vdd
    words = " ".join(f"w{k}" for k in range(39, -1, -1))
    lines = [
        env.preamble("Osarq TDC conversion timing"),
        f"vdd    vddd     0 {vdd}",
        f"vref   ref_src  0 pulse({vdd} 0 {EDGE} 30p 30p {T_REF / 2} {T_REF})",
        f"vfbr   fbr_src  0 pulse({vdd} 0 {EDGE + LAG} 30p 30p {T_REF / 2} {T_REF + SLIP})",
        f"vhigh  high_src 0 {vdd}",
        f"vclr   clr_src  0 pwl(0 0 0.3n 0 0.33n {vdd})",
        "xdref  ref      ref_src  vddd 0 sg13g2_inv_2",
        "xdfbr  fbr      fbr_src  vddd 0 sg13g2_inv_2",
        "xdfbr2 fbr2     high_src vddd 0 sg13g2_inv_2",
        "xdsel1 sel1     high_src vddd 0 sg13g2_inv_1",
        "xdsel0 sel0     high_src vddd 0 sg13g2_inv_1",
        "xddit1 dither1  high_src vddd 0 sg13g2_inv_1",
        "xddit0 dither0  high_src vddd 0 sg13g2_inv_1",
        "xdclr  clr      clr_src  vddd 0 sg13g2_inv_1",
        "cwref  ref      0 8f",
        "cwfbr  fbr      0 8f",
        "cwfbr2 fbr2     0 8f",
        f"xtdc ref fbr fbr2 sel1 sel0 dither1 dither0 clr {words} sign done vddd 0 tdc",
    ]
    lines += [f"cw{k} w{k} 0 5f" for k in range(40)]
    lines += ["csign sign 0 5f", "cdone done 0 5f", "",
              ".option method=trap",
              f".tran {STEP} {cycles * T_REF + EDGE} 0 {STEP}",
              ".control",
              "set num_threads=1",
              "save " + " ".join(f"v({node})" for node in NODES),
              "run",
              f"wrdata {DATA} " + " ".join(f"v({node})" for node in NODES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def conversion_timing(waves, vdd, cycle=MEASURED):
    """Pin-to-line delays and the load and release times after the later line edge, in ps, of one cycle.

    start_delay and stop_delay run from the REF and FBR pins to the line
    flops' clocks. done is the load strobe, rearm the release of the line
    flops' reset and pfd_release that of the PFD's, each after the later of
    the two clocks. sign_delay runs from the PFD's start side to the sign
    flop's data input.
    """
    half = vdd / 2
    try:
        edges = {name: crossings(*waves[name], half, "rise") for name in NODES}
    except KeyError as error:
        raise TimingError(f"no waveform of {error}") from None
    except WaveformError as error:
        raise TimingError(str(error)) from None
    for name in ("ref", "fbr", "xtdc.start_clk", "xtdc.stop_clk", "xtdc.pd_up"):
        if edges[name].size <= cycle:
            raise TimingError(f"{name} has {edges[name].size} rising edges, cycle {cycle} needs {cycle + 1}")
    ref, fbr = edges["ref"][cycle], edges["fbr"][cycle]
    start, stop = edges["xtdc.start_clk"][cycle], edges["xtdc.stop_clk"][cycle]
    later = max(start, stop)
    done = edges["done"][edges["done"] > later]
    rearm = edges["xtdc.reset_n"][edges["xtdc.reset_n"] > later]
    release = edges["xtdc.pd_rst_n"][edges["xtdc.pd_rst_n"] > later]
    up = edges["xtdc.pd_up"][edges["xtdc.pd_up"] > start][:1]
    up_late = edges["xtdc.pd_up_late"][edges["xtdc.pd_up_late"] > up[0]] if up.size else up
    if done.size == 0 or rearm.size == 0 or release.size == 0 or up_late.size == 0:
        raise TimingError(f"no load strobe or reset release after the line edges of cycle {cycle}")
    figures = {"start_delay_ps": start - ref, "stop_delay_ps": stop - fbr,
               "done_ps": done[0] - later, "rearm_ps": rearm[0] - later, "pfd_release_ps": release[0] - later,
               "sign_delay_ps": up_late[0] - up[0]}
    figures = {name: float(value) * 1e12 for name, value in figures.items()}
    if not all(value > 0 for value in figures.values()) or not figures["rearm_ps"] > figures["done_ps"]:
        raise TimingError(f"conversion timing out of order: {figures}")
    return figures


def timing_run(env, folder):
    """Conversion timing of this corner's TDC, and the run's CPU seconds."""
    log = spice.run(timing_deck(env), folder, "tdc_timing")
    waves = read_wrdata(folder / DATA, NODES)
    return conversion_timing(waves, env.vdd), spice.cpu_seconds(log)

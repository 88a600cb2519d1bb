# ------------------------------------------------------------------------------
# plant.py    Cycle model of the analog side for the logic bench
# ------------------------------------------------------------------------------
"""Times are in picoseconds and frequencies in hertz.

DCO frequency, with the tank capacitance normalised to one at the band and
fine code of 4.0 GHz at the start codes (coarse_4g, fine_4g):

    C      = cap_scale * (1 - 2 band_step / F (coarse - coarse_4g) - 2 kdco / F (fine - fine_4g))
    f_cap  = F / sqrt(C)
    f_tank = f_cap + offset + amplitude_shift * (s_start - s) / (s_start - s_target)

The last term raises the frequency as the swing s falls from its value at the
start codes to the target, by amplitude_shift at the target.

Swing, from two lines measured at 4.0 GHz, with Rp growing as f^2: walk, the
swing at STEP1_RES for every bias code, and sweep, the swing against the
resistor code at sweep_bias (both read through linear interpolation):

    s = swing_scale * walk(bias) * sweep(res) / sweep(STEP1_RES) * (f_cap / F)^2

which holds exactly on both lines. The bias code that calibration step 1
keeps (bias_stop) follows from walk and the target.

Peak detector, after pd_rst falls, towards the swing s:

    vpk = s * (1 - exp(-t / tau)),   tau = settle_ns / ln(target_v / 1 mV)

The comparator decides at each REF rise and the logic sees that decision
comp_latency REF edges later.

TDC reading in steps, for an FB edge delta after REF (tdc_sel 0):

    x = zero + delta / step - dither * dither_steps / 3

where tdc_sel 1 reads at delta = 0, tdc_sel 2 at sel2 steps over the zero and
tdc_sel 3 one DCO period below tdc_sel 2. The word is all ones at or beyond
span_steps and all zeros below one step.

At tdc_sel 0 the line flops take REF start_delay and FB stop_delay after the
pins. They hold the first edge of each side, convert once both are set, load
the register done after the later one and take no edge until rearm after it,
so an edge inside that window is lost and the line pairs edges of different
cycles. The sign comes from a tri-state PFD on the same line clocks, which
takes no edge until pfd_release after the later of each pair: its sign flop
samples the start side, delayed by sign_delay, at each rise of the stop side,
and the register loads that sign with the word.
"""

import json
import math
import random
from dataclasses import dataclass, field, replace
from pathlib import Path

from .codes import START_BIAS, START_RES, STEP1_RES

F_TARGET = 4.0e9
N_DIV = 32
T_REF = 8000.0
TDC_BITS = 40
CORNER_TABLE = Path(__file__).with_name("plant_corners.json")

# Frequency at which the CML divide-by-2 runs on its own with the tank stopped,
# from the div2_stopped bench. At ss_hot it does not run, so FB and the
# retimed CKR stop with the tank.
DIVIDER_FREE_RUN = {"tt": 4.10e9, "ss_hot": 0.0, "ff_cold": 4.38e9}

# Swing lines of the tt row of the corner table, for tests and the defaults
DEFAULT_WALK = {0: 0.0, 1: 0.43421, 2: 0.67405, 3: 0.84717, 4: 0.93297, 5: 0.96757, 6: 0.98826, 7: 1.00806}
DEFAULT_SWEEP = {256: 0.22608, 384: 0.44301, 512: 0.59132, 640: 0.71033, 768: 0.80424, 840: 0.84717,
                 896: 0.87477}
DEFAULT_SWEEP_BIAS = 3


class PlantError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    corner: str = "tt"

    # DCO tuning
    coarse_4g: int = 35
    fine_4g: float = 447.69
    band_step_hz: float = 8.65e6
    kdco_hz: float = 20.33e3
    amplitude_shift_hz: float = 26.35e6
    cap_scale: float = 1.0
    offset_hz: float = 0.0

    # amplitude
    swing_walk: dict = field(default_factory=lambda: dict(DEFAULT_WALK))
    swing_sweep: dict = field(default_factory=lambda: dict(DEFAULT_SWEEP))
    sweep_bias: int = DEFAULT_SWEEP_BIAS
    target_v: float = 0.72
    low_v: float = 0.30
    swing_scale: float = 1.0
    stop_v: float = 0.15
    startup_ns: float = 2.12
    free_run_hz: float = 4.10e9

    # peak detector and comparator
    offset_target_mv: float = 0.0
    offset_low_mv: float = 0.0
    settle_ns: float = 37.0
    bleed_ns: float = 60.0
    comp_latency: int = 1
    comp_stuck: int = None

    # The repaired running check raises only pd_low, which leaves the
    # detector's followers and so the tank load as they were. The step stays
    # at 0 until the transistor run of a check gives its figure.
    check_step_hz: float = 0.0

    # TDC conversion, after the pins or the later line edge
    start_delay_ps: float = 700.0
    stop_delay_ps: float = 500.0
    done_ps: float = 2000.0
    rearm_ps: float = 4500.0
    pfd_release_ps: float = 300.0
    sign_delay_ps: float = 200.0

    # TDC
    step_ps: float = 11.36
    span_steps: float = 39.0
    zero_steps: float = 21.0
    sel2_steps: float = 12.0
    dither_steps: float = 0.78
    bin_sigma: float = 0.0

    # clocks and divider
    retime_setup_ps: float = 150.0
    retime_output_ps: float = 50.0
    restart_latency_ps: float = 300.0
    first_ref_ps: float = 4000.0
    start_phase: float = 0.0

    def checked(self):
        """The same parameters, or PlantError when a table is garbled."""
        walk = walk_points(self.swing_walk)
        sweep = swing_points(self.swing_sweep)
        if self.sweep_bias not in walk:
            raise PlantError(f"sweep bias {self.sweep_bias} is not a bias code")
        if not sweep_value(sweep, STEP1_RES) > 0:
            raise PlantError(f"the sweep gives no swing at res {STEP1_RES}")
        for name in ("band_step_hz", "kdco_hz", "step_ps", "span_steps", "target_v", "start_delay_ps",
                     "stop_delay_ps", "done_ps", "pfd_release_ps", "sign_delay_ps"):
            if not getattr(self, name) > 0:
                raise PlantError(f"{name} must be positive, not {getattr(self, name)}")
        if not self.done_ps < self.rearm_ps < T_REF:
            raise PlantError(f"line rearm {self.rearm_ps} ps does not follow the load at {self.done_ps} ps "
                             f"within a reference period")
        if not 0 < self.zero_steps < self.span_steps:
            raise PlantError(f"zero {self.zero_steps} lies outside the span {self.span_steps}")
        if not (self.settle_ns > 0 and self.target_v > 1e-3):
            raise PlantError(f"detector settling {self.settle_ns} ns at {self.target_v} V can't be fitted")
        if self.comp_latency not in (0, 1, 2, 3):
            raise PlantError(f"comparator latency {self.comp_latency} is not 0 to 3 edges")
        return replace(self, swing_walk=walk, swing_sweep=dict(sweep))

    @property
    def bias_stop(self):
        """Bias code that step 1 keeps at 4.0 GHz, the start code where the start trial is not above."""
        return Tank(self.checked()).bias_stop()


def walk_points(walk):
    """Swing at STEP1_RES as {bias: volts}, one finite value at or above zero for every bias code."""
    try:
        points = {int(bias): float(volts) for bias, volts in walk.items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise PlantError(f"swing walk is not a map of bias to volts: {error}") from None
    if sorted(points) != list(range(START_BIAS + 1)):
        raise PlantError(f"swing walk needs every bias code 0 to {START_BIAS}, not {sorted(points)}")
    if not all(math.isfinite(v) and v >= 0 for v in points.values()) or not points[START_BIAS] > 0:
        raise PlantError(f"swing walk holds a value that is not a swing: {points}")
    return points


def swing_points(table):
    """Swing sweep as (res, volts) pairs sorted by res, rising."""
    try:
        points = sorted((float(res), float(volts)) for res, volts in table.items())
    except (AttributeError, TypeError, ValueError) as error:
        raise PlantError(f"swing table is not a map of res to volts: {error}") from None
    if len(points) < 3:
        raise PlantError(f"swing table has {len(points)} points, at least 3 are needed")
    if not (0 <= points[0][0] and points[-1][0] <= START_RES):
        raise PlantError(f"swing table runs outside the resistor codes: {points[0][0]:g} to {points[-1][0]:g}")
    # codes at the foot where the tank stopped read zero, so zeros may repeat
    for (r0, v0), (r1, v1) in zip(points, points[1:]):
        if r1 == r0 or not (math.isfinite(v0) and math.isfinite(v1)) or v0 < 0 or v1 < v0 or v1 == v0 > 0:
            raise PlantError(f"swing table does not rise with res at {r0:g} and {r1:g}")
    if not points[-1][1] > 0:
        raise PlantError("swing table holds no running code")
    return points


def sweep_value(points, res):
    """Swing of the sweep at a resistor code, flat above its top and straight below its foot."""
    if res >= points[-1][0]:
        return points[-1][1]
    if res <= points[0][0]:
        (r0, v0), (r1, v1) = points[0], points[1]
        return max(0.0, v0 + (res - r0) * (v1 - v0) / (r1 - r0))
    for (r0, v0), (r1, v1) in zip(points, points[1:]):
        if res <= r1:
            return v0 + (res - r0) * (v1 - v0) / (r1 - r0)
    raise AssertionError("unreachable")


def bias_search(swings, target):
    """Bias code that step 1 keeps, from the swing at each code, or None when the start trial is not above.

    The start trial at START_BIAS, then a binary search between 0 and
    START_BIAS: a trial above the target lowers the upper bound to its code,
    one below raises the lower bound past it.
    """
    if not swings[START_BIAS] > target:
        return None
    low, high = 0, START_BIAS
    while low < high:
        middle = (low + high) // 2
        if swings[middle] > target:
            high = middle
        else:
            low = middle + 1
    return high


def resistor_sar(swing, target, bits=10):
    """Resistor code that step 2 keeps for a swing function of the code: a bit stays unless the swing is above."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not swing(trial) > target:
            code = trial
    return code


def corner_parameters(corner, table_path=CORNER_TABLE, **changes):
    """Plant parameters of one corner from the committed table."""
    data = json.loads(Path(table_path).read_text())
    if corner not in data.get("corners", {}):
        raise PlantError(f"corner {corner} is not in {table_path}")
    return row_parameters(corner, data["corners"][corner], **changes)


# Parameters from a row of the table: field, row key, scale
ROW_FIELDS = (("coarse_4g", "coarse_4g", None), ("fine_4g", "fine_4g", None),
              ("band_step_hz", "band_step_mhz", 1e6), ("kdco_hz", "kdco_khz", 1e3),
              ("amplitude_shift_hz", "amplitude_shift_mhz", 1e6), ("swing_walk", "swing_walk_v", dict),
              ("swing_sweep", "swing_sweep_v", dict), ("sweep_bias", "sweep_bias", None),
              ("target_v", "target_v", None), ("startup_ns", "startup_ns", None), ("step_ps", "tdc_step_ps", None),
              ("span_steps", "span_steps", None), ("zero_steps", "zero_steps", None),
              ("sel2_steps", "sel2_steps", None), ("dither_steps", "dither_steps", None),
              ("settle_ns", "detector_settle_ns", None), ("comp_latency", "comp_latency_cycles", None),
              ("start_delay_ps", "tdc_start_delay_ps", None), ("stop_delay_ps", "tdc_stop_delay_ps", None),
              ("done_ps", "tdc_done_ps", None), ("rearm_ps", "tdc_rearm_ps", None),
              ("pfd_release_ps", "tdc_pfd_release_ps", None), ("sign_delay_ps", "tdc_sign_delay_ps", None))


def row_parameters(corner, row, **changes):
    """Plant parameters of one corner from its row of the table; a field given in `changes` need not be there."""
    if corner not in DIVIDER_FREE_RUN:
        raise PlantError(f"{corner} is not a corner of the plant")
    values = {"corner": corner, "free_run_hz": DIVIDER_FREE_RUN[corner]}
    try:
        for name, key, scale in ROW_FIELDS:
            if name in changes:
                continue
            if key not in row:
                raise PlantError(f"corner {corner} has no {key} entry")
            value = row[key]
            values[name] = scale(value) if scale is dict else value * scale if scale else value
    except (TypeError, ValueError, AttributeError) as error:
        raise PlantError(f"corner {corner}: {error}") from None
    return replace(Parameters(**values), **changes).checked()


# ------------------------------------------------------------------------------
# Static equations
# ------------------------------------------------------------------------------

class Tank:
    def __init__(self, parameters):
        self.p = parameters
        self.walk = walk_points(parameters.swing_walk)
        self.points = swing_points(parameters.swing_sweep)
        self.reference = sweep_value(self.points, STEP1_RES)

    def table(self, bias, res):
        return self.walk[bias] * sweep_value(self.points, res) / self.reference

    def bias_stop(self):
        found = bias_search({bias: self.swing(bias, STEP1_RES, F_TARGET) for bias in self.walk}, self.p.target_v)
        return START_BIAS if found is None else found

    def capacitance_frequency(self, coarse, fine):
        p = self.p
        capacitance = p.cap_scale * (1.0 - 2.0 * p.band_step_hz / F_TARGET * (coarse - p.coarse_4g)
                                     - 2.0 * p.kdco_hz / F_TARGET * (fine - p.fine_4g))
        return F_TARGET / math.sqrt(capacitance)

    def swing(self, bias, res, f_cap):
        p = self.p
        return p.swing_scale * self.table(bias, res) * (f_cap / F_TARGET) ** 2

    def frequency(self, coarse, fine, bias, res):
        p = self.p
        f_cap = self.capacitance_frequency(coarse, fine)
        start = self.swing(START_BIAS, START_RES, f_cap)
        target = p.target_v * p.swing_scale * (f_cap / F_TARGET) ** 2
        swing = self.swing(bias, res, f_cap)
        shift = p.amplitude_shift_hz * (start - swing) / (start - target) if start > target else 0.0
        return f_cap + p.offset_hz + shift


class Tdc:
    def __init__(self, parameters, seed=1):
        self.p = parameters
        edges = [float(k) for k in range(1, TDC_BITS + 1)]
        if parameters.bin_sigma > 0:
            generator = random.Random(seed)
            widths = [max(0.2, 1.0 + generator.gauss(0.0, parameters.bin_sigma)) for _ in edges]
            edges = [sum(widths[:k + 1]) for k in range(len(widths))]
        self.edges = edges

    def ones(self, position):
        """Number of ones for a reading at `position` steps."""
        if position >= self.p.span_steps:
            return TDC_BITS
        return sum(1 for edge in self.edges if edge <= position)

    def position(self, delta_ps, dither):
        p = self.p
        return p.zero_steps + delta_ps / p.step_ps - dither * p.dither_steps / 3.0


def thermometer(ones):
    return (1 << ones) - 1


# ------------------------------------------------------------------------------
# Event model
# ------------------------------------------------------------------------------

class Plant:
    """REF, the retimed reference, FB, the TDC and the comparator, edge by edge.

    next_events() gives the earliest pending events, fire() moves the model to
    them and returns the input levels of the logic that change, and outputs()
    takes the logic's outputs after a CKR edge.
    """

    def __init__(self, parameters, seed=1):
        self.p = parameters.checked()
        self.tank = Tank(self.p)
        self.tdc = Tdc(self.p, seed)
        self.t = 0.0
        self.codes = (32, 512, START_BIAS, START_RES)
        self.controls = {"tdc_sel": 0, "dither": 0, "div_restart": 0, "pd_rst": 0, "pd_low": 0}
        self._retune()

        # tank and divider chain
        self.running = True
        self.restart_at = None
        self.psi = 0.0
        self.divider_held = False
        first_fb = self.p.first_ref_ps + (self.p.start_phase % 1.0) * T_REF
        self.fb_next = first_fb * self.f_tank * 1e-12
        self.fb = 0
        self.vpk = self.swing if self.running else 0.0
        self.rise_ns = self.p.settle_ns / math.log(self.p.target_v / 1e-3)
        self.decisions = [0] * (self.p.comp_latency + 1)

        # reference, retimer and TDC
        self.ref_rise = self.p.first_ref_ps
        self.ref_fall = None
        self.ret_rise = None
        self.ret_fall = None
        self.last_ref = None
        self.fb_before_ref = None
        self.fb_after_ref = None
        self.last_fb = None
        self.cycle_tdc_sel = 0
        self.cycle_dither = 0
        self.register = (0, 0)
        self._clear_line()

        # injected events and counters
        self.stop_at_trial = None
        self.stop_codes = None
        self.trials = 0
        self.stops = 0
        self.restarts = 0

    # --------------------------------------------------------------------------
    # Tank state
    # --------------------------------------------------------------------------

    def _retune(self):
        coarse, fine, bias, res = self.codes
        self.f_cap = self.tank.capacitance_frequency(coarse, fine)
        self.swing = self.tank.swing(bias, res, self.f_cap)
        self.f_tank = self.tank.frequency(coarse, fine, bias, res)

    def chain_frequency(self):
        if not self.running:
            return self.p.free_run_hz
        return self.f_tank + (self.p.check_step_hz if self.controls["pd_low"] else 0.0)

    def stop(self):
        if self.running:
            self.running = False
            self.stops += 1
            self.stop_codes = self.codes
        self._arm_restart()

    def _arm_restart(self):
        at_start = self.codes[2:] == (START_BIAS, START_RES)
        if self.running or not at_start:
            self.restart_at = None
        elif self.restart_at is None:
            self.restart_at = self.t + 1000.0 * self.p.startup_ns

    def shift_frequency(self, hz):
        self.p = replace(self.p, offset_hz=self.p.offset_hz + hz)
        self.tank.p = self.p
        self._retune()

    def advance(self, t):
        dt = t - self.t
        if dt < 0:
            raise PlantError(f"time runs backwards: {self.t} to {t}")
        self.psi += self.chain_frequency() * dt * 1e-12
        level = self.swing if self.running else 0.0
        if self.controls["pd_rst"]:
            self.vpk = 0.0
        else:
            tau = self.rise_ns if level > self.vpk else self.p.bleed_ns
            self.vpk = level + (self.vpk - level) * math.exp(-dt / (1000.0 * tau))
        self.t = t

    def comp(self):
        p = self.p
        if p.comp_stuck is not None:
            return int(p.comp_stuck)
        if self.controls["pd_low"]:
            return int(self.vpk > p.low_v + 1e-3 * p.offset_low_mv)
        return int(self.vpk > p.target_v + 1e-3 * p.offset_target_mv)

    # --------------------------------------------------------------------------
    # Edge times
    # --------------------------------------------------------------------------

    def _time_of_phase(self, psi):
        f = self.chain_frequency()
        if f <= 0:
            return None
        return self.t + (psi - self.psi) / f * 1e12

    def _fb_time(self):
        if self.divider_held:
            return None
        return self._time_of_phase(self.fb_next)

    def _retimed_edge(self, t_ref):
        # CKR is REF sampled on CK270, which toggles every second DCO cycle.
        f = self.chain_frequency()
        if f <= 0:
            return None
        psi = self.psi + self.p.retime_setup_ps * f * 1e-12
        sample = 2.0 * math.ceil((psi - 1.5) / 2.0) + 1.5
        return t_ref + self.p.retime_setup_ps + (sample - psi) / f * 1e12 + self.p.retime_output_ps

    def next_events(self):
        """Earliest pending time and every event within a picosecond of it."""
        times = {"ref_rise": self.ref_rise, "ref_fall": self.ref_fall, "ret_rise": self.ret_rise,
                 "ret_fall": self.ret_fall, "restart": self.restart_at,
                 "line_edge": self.line_edges[0][0] if self.line_edges else None,
                 "line_load": self.loads[0][0] if self.loads else None}
        fb_time = self._fb_time()
        if fb_time is not None:
            times["fb_fall" if self.fb else "fb_rise"] = fb_time
        pending = {kind: time for kind, time in times.items() if time is not None}
        first = min(pending.values())
        kinds = sorted((time, kind) for kind, time in pending.items() if time < first + 1.0)
        return first, [kind for _, kind in kinds]

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def fire(self, kinds, t):
        self.advance(t)
        changes = {}
        for kind in kinds:
            getattr(self, "_" + kind)(changes)
        return changes

    def _restart(self, changes):
        self.restart_at = None
        self.running = True
        self.restarts += 1

    def _fb_rise(self, changes):
        self.fb = 1
        changes["fb"] = 1
        self.fb_next += 16.0
        self.last_fb = self.t
        if self.last_ref is not None and self.fb_after_ref is None:
            self.fb_after_ref = self.t
        if self.cycle_tdc_sel == 0:
            self._queue_edge("stop", self.t + self.p.stop_delay_ps)

    def _fb_fall(self, changes):
        self.fb = 0
        changes["fb"] = 0
        self.fb_next += 16.0

    def _ref_rise(self, changes):
        # Events within a picosecond fire together at the first one's time, so
        # REF keeps its own schedule. Timing it from self.t let an FB edge that
        # leads by under 1 ps drag REF along with it, cycle after cycle.
        edge = self.ref_rise
        changes["ref"] = 1
        self.decisions = self.decisions[1:] + [self.comp()]
        changes["comp"] = self.decisions[0]
        changes["tdc_done"] = 0
        self.last_ref = edge
        self.fb_before_ref = self.last_fb
        self.fb_after_ref = None
        self.cycle_tdc_sel = self.controls["tdc_sel"]
        self.cycle_dither = self.controls["dither"]
        if self.cycle_tdc_sel == 0:
            self._queue_edge("start", edge + self.p.start_delay_ps, self.cycle_dither)
        else:
            self._clear_line()
        self.ret_rise = self._retimed_edge(self.t)
        self.ref_fall = edge + T_REF / 2
        self.ref_rise = edge + T_REF

    def _ref_fall(self, changes):
        changes["ref"] = 0
        self.ref_fall = None
        if self.cycle_tdc_sel != 0:
            self._load(changes, *self.reading())

    def _ret_rise(self, changes):
        changes["ret"] = 1
        self.ret_rise = None
        self.ret_fall = self.t + T_REF / 2

    def _ret_fall(self, changes):
        self.ret_fall = None
        if self.chain_frequency() > 0:
            changes["ret"] = 0

    # --------------------------------------------------------------------------
    # TDC line at tdc_sel 0
    # --------------------------------------------------------------------------

    def _clear_line(self):
        self.line_edges = []
        self.line = {"start": None, "stop": None}
        self.line_dither = 0
        self.rearm_at = -math.inf
        self.loads = []
        self.pd_up = None
        self.pd_dn = False
        self.pd_release_at = -math.inf
        self.sign_late = 0

    def _queue_edge(self, side, at, dither=0):
        self.line_edges.append((at, side, dither))
        self.line_edges.sort()

    def _line_edge(self, changes):
        while self.line_edges and self.line_edges[0][0] <= self.t + 1.0:
            at, side, dither = self.line_edges.pop(0)
            self._take_edge(side, at, dither)

    def _take_edge(self, side, at, dither):
        p = self.p
        if at >= self.pd_release_at:
            if side == "start":
                if self.pd_up is None:
                    self.pd_up = at
            elif not self.pd_dn:
                self.pd_dn = True
                self.sign_late = int(self.pd_up is not None and at - self.pd_up >= p.sign_delay_ps)
            if self.pd_up is not None and self.pd_dn:
                self.pd_up, self.pd_dn = None, False
                self.pd_release_at = at + p.pfd_release_ps

        if at < self.rearm_at or self.line[side] is not None:
            return
        self.line[side] = at
        if side == "start":
            self.line_dither = dither
        start, stop = self.line["start"], self.line["stop"]
        if start is None or stop is None:
            return
        later = max(start, stop)
        delta = (stop - p.stop_delay_ps) - (start - p.start_delay_ps)
        ones = self.tdc.ones(self.tdc.position(delta, self.line_dither))
        self.loads.append((later + p.done_ps, ones))
        self.loads.sort()
        self.rearm_at = later + p.rearm_ps
        self.line = {"start": None, "stop": None}

    def _line_load(self, changes):
        while self.loads and self.loads[0][0] <= self.t + 1.0:
            _, ones = self.loads.pop(0)
            self._load(changes, ones, self.sign_late)

    def _load(self, changes, ones, sign):
        self.register = (ones, sign)
        changes["tdc_word"] = thermometer(ones)
        changes["tdc_sign"] = sign
        changes["tdc_done"] = 1

    def reading(self):
        """Ones and sign of the TDC at tdc_sel 1 to 3, for the last REF edge."""
        sel = self.cycle_tdc_sel
        dither = self.cycle_dither
        fb_running = self.chain_frequency() > 0 and not self.divider_held
        if sel == 0:
            raise PlantError("a tdc_sel 0 reading comes from the line, not from reading()")
        if not fb_running:
            return 0, 0
        offset = 0.0
        if sel >= 2:
            offset = self.p.sel2_steps
        if sel == 3:
            offset -= 1e12 / self.chain_frequency() / self.p.step_ps
        position = self.tdc.position(offset * self.p.step_ps, dither)
        return self.tdc.ones(position), int(offset >= 0)

    # --------------------------------------------------------------------------
    # Logic outputs
    # --------------------------------------------------------------------------

    def outputs(self, coarse, fine, bias, res, tdc_sel, dither, div_restart, pd_rst, pd_low):
        """Takes the logic's outputs at the present time; returns input levels that change."""
        changes = {}
        codes = (coarse, fine, bias, res)
        if codes != self.codes:
            self.codes = codes
            self._retune()
            if self.running and self.swing < self.p.stop_v:
                self.stop()
            self._arm_restart()

        if pd_rst and not self.controls["pd_rst"]:
            self.trials += 1
            if self.stop_at_trial is not None and self.trials == self.stop_at_trial:
                self.stop()
        if pd_rst:
            self.vpk = 0.0

        if div_restart and not self.divider_held:
            self.divider_held = True
            if self.fb:
                self.fb = 0
                changes["fb"] = 0
        elif not div_restart and self.divider_held:
            self.divider_held = False
            f = self.chain_frequency()
            self.fb_next = self.psi + N_DIV + self.p.restart_latency_ps * f * 1e-12

        self.controls.update(tdc_sel=tdc_sel, dither=dither, div_restart=div_restart, pd_rst=pd_rst,
                             pd_low=pd_low)
        return changes

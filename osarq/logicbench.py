# ------------------------------------------------------------------------------
# logicbench.py    RTL around the plant model, in cocotb
# ------------------------------------------------------------------------------

import json
import os
import random
import resource
import sys
from dataclasses import asdict, fields, replace
from pathlib import Path

from .plant import F_TARGET, START_BIAS, START_RES, T_REF, Parameters, Plant, Tank

ROOT = Path(__file__).resolve().parents[1]
TOP = "logic_top"
SOURCES = [ROOT / "tests" / "logic" / "logic_top.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
F_REF = 125e6

# Outputs of logic_top, from bit 0 up
OUTPUT_FIELDS = (("coarse", 6), ("fine", 10), ("bias", 3), ("res", 10), ("tdc_sel", 2), ("dither", 2),
                 ("div_restart", 1), ("pd_rst", 1), ("pd_low", 1), ("ckr_sel", 1), ("locked", 1),
                 ("cal_fail", 1), ("dco_dead", 1), ("tdc_clr", 1), ("ckr", 1))
WATCHED = ("coarse", "ckr_sel", "locked", "cal_fail", "dco_dead", "pd_low")

REGISTERS = {
    "control":      0x00,
    "zero":         0x05,
    "period":       0x06,
    "gain":         0x07,
    "status":       0x0A,
    "k":            0x0B,
    "fine_code":    0x0C,
    "sequence":     0x0F,
    "cal_band":     0x10,
    "cal_bias":     0x11,
    "cal_res":      0x12,
    "coarse":       0x13,
    "bias":         0x14,
    "res":          0x15,
    "restarts":     0x16,
    "losses":       0x17,
    "coarse_steps": 0x18,
    "read_skip":    0x2B,
}
SEQUENCE_ADDRESS = REGISTERS["sequence"]

# Cycle limits, counted in CKR edges after reset release. A lock runs on
# past the first low-threshold check, which comes check_interval (256) cycles
# after the lock flag and takes about 14.
TRIAL_LIMIT = 12000
AFTER_LOCK = 320
STALL_LIMIT = 64


class TrialError(RuntimeError):
    pass


def decode(value):
    out = {}
    for name, width in OUTPUT_FIELDS:
        out[name] = value & ((1 << width) - 1)
        value >>= width
    return out


# ------------------------------------------------------------------------------
# Plant loop
# ------------------------------------------------------------------------------

class Bench:
    """Drives the logic's clocks and analog inputs from a Plant, edge by edge."""

    def __init__(self, dut):
        from cocotb.triggers import ReadOnly, Timer
        self.Timer, self.ReadOnly = Timer, ReadOnly
        self.dut = dut
        self.now = 0
        self.inputs = {"ref": dut.reference, "ret": dut.retimed, "fb": dut.fb, "tdc_word": dut.tdc_word,
                       "tdc_sign": dut.tdc_sign, "tdc_done": dut.tdc_done, "comp": dut.comp,
                       "rst_n": dut.rst_n}

    async def start(self, plant, reset_cycles=4):
        """A new plant, the logic held in reset for reset_cycles REF cycles, then released."""
        self.plant = plant
        self.base = self.now + 1000
        self.deferred = {}
        self.writes = []
        self.write_active = False
        self.ckr = 0
        self.cycle = 0
        self.released = None
        self.out = None
        self.history = []
        self.fine_trace = []
        self.dither_trace = []
        self.state = 0
        self.states = []
        self.stalled = False
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = SEQUENCE_ADDRESS
        self.dut.reg_wdata.value = 0
        for name, handle in self.inputs.items():
            handle.value = 0
        await self.Timer(1000, unit="ps")
        self.now += 1000
        refs = 0
        while refs < reset_cycles:
            kinds = await self._step()
            refs += "ref_fall" in kinds
        self.deferred["rst_n"] = 1
        self.released = self.plant.t

    def write(self, name_or_address, value):
        address = REGISTERS.get(name_or_address, name_or_address)
        self.writes.append((address, value))

    async def _step(self):
        t, kinds = self.plant.next_events()
        target = self.base + round(t)
        if target > self.now:
            await self.Timer(target - self.now, unit="ps")
            self.now = target
        changes = self.plant.fire(kinds, t)
        if self.deferred:
            changes = {**self.deferred, **changes}
            self.deferred = {}
        for name, value in changes.items():
            self.inputs[name].value = value

        # register writes are set up half a REF period before the CKR edge
        if "ref_fall" in kinds:
            if self.write_active:
                self.dut.reg_we.value = 0
                self.dut.reg_addr.value = SEQUENCE_ADDRESS
                self.write_active = False
            elif self.writes and self.released is not None:
                address, value = self.writes.pop(0)
                self.dut.reg_addr.value = address
                self.dut.reg_wdata.value = value
                self.dut.reg_we.value = 1
                self.write_active = True

        if "ref_rise" in kinds or "ret_rise" in kinds:
            await self.ReadOnly()
            out = decode(self.dut.outputs.value.to_unsigned())
            rose = out["ckr"] and not self.ckr
            self.ckr = out["ckr"]
            if rose:
                self._edge(out)
        elif "ref_fall" in kinds or "ret_fall" in kinds:
            # ckr_sel can change while the retimed clock is stuck high, so
            # the CKR level is followed at every fall too.
            await self.ReadOnly()
            self.ckr = int(self.dut.ckr.value)
        return kinds

    def _edge(self, out):
        if self.released is not None:
            self.cycle += 1
            self.fine_trace.append(out["fine"])
            self.dither_trace.append(out["dither"])
            if self.out is not None:
                for name in WATCHED:
                    if out[name] != self.out[name]:
                        self.history.append((self.cycle, name, out[name]))
        self.out = out
        if not self.write_active:
            self.state = self.dut.reg_rdata.value.to_unsigned() & 15
            if self.released is not None and (not self.states or self.states[-1][1] != self.state):
                self.states.append((self.cycle, self.state))
        self.deferred.update(self.plant.outputs(out["coarse"], out["fine"], out["bias"], out["res"],
                                                out["tdc_sel"], out["dither"], out["div_restart"],
                                                out["pd_rst"], out["pd_low"]))

    async def run(self, limit, until=None, on_edge=None):
        """CKR edges up to cycle `limit`; True when `until` held first.

        A CKR that stops (ckr_sel held with the divider stopped) ends the run
        after STALL_LIMIT REF cycles without an edge, and sets stalled.
        """
        references = 0
        while self.cycle < limit and references < STALL_LIMIT:
            before = self.cycle
            kinds = await self._step()
            if self.cycle == before:
                references += "ref_rise" in kinds
                self.stalled = references >= STALL_LIMIT
            else:
                references = 0
                if on_edge is not None:
                    on_edge(self)
                if until is not None and until(self):
                    return True
        return False

    async def read(self, names=REGISTERS):
        """Registers with the clocks held; the plant resumes where it stopped."""
        values = {}
        await self.Timer(1, unit="ps")
        self.now += 1
        for name in names:
            self.dut.reg_addr.value = REGISTERS[name]
            await self.Timer(1, unit="ps")
            self.now += 1
            values[name] = self.dut.reg_rdata.value.to_unsigned()
        self.dut.reg_addr.value = SEQUENCE_ADDRESS
        await self.Timer(1, unit="ps")
        self.now += 1
        self.base = self.now - round(self.plant.t)
        return values

    async def sample(self):
        """Outputs of the logic now, whether or not CKR runs."""
        await self.Timer(1, unit="ps")
        self.now += 1
        self.base = self.now - round(self.plant.t)
        return decode(self.dut.outputs.value.to_unsigned())

    def microseconds(self):
        return (self.plant.t - self.released) * 1e-6

    def first(self, name, value=1):
        for cycle, changed, level in self.history:
            if changed == name and level == value:
                return cycle
        return None


# ------------------------------------------------------------------------------
# True values of the plant
# ------------------------------------------------------------------------------

def true_values(parameters, coarse, bias, res):
    """Fine code of 4.0 GHz, fine gain, P and G at a band and amplitude codes."""
    tank = Tank(parameters.checked())
    low, high = -200.0, 1223.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tank.frequency(coarse, middle, bias, res) < F_TARGET:
            low = middle
        else:
            high = middle
    code = 0.5 * (low + high)
    kdco = 0.5 * (tank.frequency(coarse, code + 1, bias, res) - tank.frequency(coarse, code - 1, bias, res))
    period = 1e12 / F_TARGET / parameters.step_ps
    gain = F_REF / kdco
    return {"lock_code": code, "kdco_hz": kdco, "period": period, "gain": gain, "k": gain / period}


def true_zero(parameters):
    plant_tdc = Plant(parameters).tdc
    return sum(plant_tdc.ones(plant_tdc.position(0.0, d)) for d in range(4)) / 4.0


def calibrated_res(parameters, coarse, bias):
    """Lowest res code whose swing is above the target at a band, as the SAR should find it."""
    tank = Tank(parameters.checked())
    f_cap = tank.capacitance_frequency(coarse, 512)
    above = [r for r in range(1024)
             if tank.swing(bias, r, f_cap) > parameters.target_v + 1e-3 * parameters.offset_target_mv]
    return min(above) if above else None


# ------------------------------------------------------------------------------
# One lock from reset
# ------------------------------------------------------------------------------

async def lock_trial(bench, parameters, seed=1, limit=TRIAL_LIMIT, after_lock=AFTER_LOCK, writes=()):
    """One lock from reset; `writes` are (register, value) pairs written after the reset's release."""
    plant = Plant(parameters, seed)
    await bench.start(plant)
    for name, value in writes:
        bench.write(name, value)
    settled = await bench.run(limit, until=lambda b: b.out["locked"] or b.out["cal_fail"])
    lock_cycle = bench.cycle if settled and bench.out["locked"] else None
    lock_us = bench.microseconds() if lock_cycle else None
    if lock_cycle:
        await bench.run(bench.cycle + after_lock)
    registers = await bench.read()
    window = bench.fine_trace[-128:] if lock_cycle else []
    after = [(name, level) for cycle, name, level in bench.history if lock_cycle and cycle > lock_cycle]
    return {
        "ended": bool(settled),
        "lock_cycles": lock_cycle,
        "lock_us": lock_us,
        "locked_at_end": bench.out["locked"],
        "lost_after_lock": bool(lock_cycle) and (("locked", 0) in after or not bench.out["locked"]),
        "checks_after_lock": after.count(("pd_low", 1)),
        "cal_fail": bench.out["cal_fail"],
        "dco_dead": int(bench.first("dco_dead") is not None),
        "restarts": registers["restarts"],
        "band_steps": registers["coarse_steps"],
        "fine_mean": sum(window) / len(window) if window else None,
        "plant_restarts": plant.restarts,
        "registers": registers,
        "cycles": bench.cycle,
        "states": list(bench.states),
    }


def trial_parameters(parameters, generator):
    """Start phase, band residual and restart delay drawn for one trial."""
    band = parameters.band_step_hz
    return replace(parameters,
                   start_phase=generator.random(),
                   offset_hz=parameters.offset_hz + generator.uniform(-0.5, 0.5) * band,
                   restart_latency_ps=generator.uniform(300.0, 1300.0))


# ------------------------------------------------------------------------------
# Simulation runs
# ------------------------------------------------------------------------------

def build(build_dir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in SOURCES], hdl_toplevel=TOP, build_dir=str(build_dir), always=True,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=str(Path(build_dir) / "build.log"))
    return runner


def simulate(build_dir, module, environment, log_file, testcase=None):
    """One Icarus run of a cocotb module; the CPU seconds of the run."""
    runner = build(build_dir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = os.pathsep.join([str(ROOT), str(ROOT / "tests" / "logic")] +
                           [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p])
    runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=str(build_dir), test_dir=str(build_dir),
                testcase=testcase, extra_env={**environment, "PYTHONPATH": path},
                results_xml=str(Path(build_dir) / f"{module.split('.')[-1]}.xml"), log_file=str(log_file))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def lock_trials(params, trials, seed, folder):
    """Locks from reset of the RTL around the plant, one dict a trial.

    params is a Parameters or a dict of its fields. Raises TrialError when the
    simulation crashes or a trial reaches its cycle limit without lock or
    cal_fail.
    """
    if isinstance(params, dict):
        names = {f.name for f in fields(Parameters)}
        unknown = set(params) - names
        if unknown:
            raise TrialError(f"unknown plant parameters {sorted(unknown)}")
        params = Parameters(**params)
    params = params.checked()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "trials_request.json"
    answer = folder / "trials_answer.json"
    answer.unlink(missing_ok=True)
    request.write_text(json.dumps({"parameters": asdict(params), "trials": trials, "seed": seed}))
    cpu = simulate(folder / "sim", "osarq.logictrials", {"LOGIC_TRIALS": str(request), "LOGIC_ANSWER": str(answer)},
                   folder / "trials.log")
    if not answer.is_file():
        raise TrialError(f"the trial run wrote no answer, see {folder / 'trials.log'}")
    results = json.loads(answer.read_text())
    if len(results) != trials:
        raise TrialError(f"{len(results)} of {trials} trials came back, see {folder / 'trials.log'}")
    for index, result in enumerate(results):
        if not result["ended"]:
            raise TrialError(f"trial {index} neither locked nor failed within {TRIAL_LIMIT} cycles")
    for result in results:
        result["cpu_s"] = cpu / trials
    return results


if __name__ == "__main__":
    from .plant import corner_parameters
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    count = int(sys.argv[2]) if len(sys.argv) > 2 else 4
    for row in lock_trials(corner_parameters(corner), count, 1, ROOT / "build" / "logic" / f"trials_{corner}"):
        print(json.dumps({k: v for k, v in row.items() if k != "registers"}), row["registers"])

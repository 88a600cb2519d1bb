# ------------------------------------------------------------------------------
# logic_cases.py    Self-checking cases of the logic bench
# ------------------------------------------------------------------------------

import json
import os
import random
import statistics
from dataclasses import replace

import cocotb

from osarq.codes import STEP1_RES
from osarq.logicbench import Bench, calibrated_res, lock_trial, trial_parameters, true_values, true_zero
from osarq.plant import F_TARGET, START_BIAS, START_RES, Plant, Tank, bias_search, corner_parameters

CORNERS = ("tt", "ss_hot", "ff_cold")
MID = 512

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

LOCK_TIME_US      = 20.0      # lock_time row
FINE_TOLERANCE    = 3.0       # codes, locked mean against the plant
PERIOD_TOLERANCE  = 4.0       # %
GAIN_TOLERANCE    = 5.0       # %
K_TOLERANCE       = 8.0       # %
ZERO_TOLERANCE    = 1.0       # steps
FAIL_LIMIT        = 6000      # CKR cycles to cal_fail
LOCK_LIMIT        = 12000     # CKR cycles to lock
SEARCH_LIMIT      = 4000      # CKR cycles to the end of the band search
HOLD_CYCLES       = 300       # cycles that cal_fail must hold
MONTE_CARLO       = 4         # trials a corner
PHASE_TRIALS      = 8         # start phases a corner
READ_SKIP         = 4         # reset value of read_skip
SEED              = 11

# sequencer states
STATE_BAND        = 3
STATE_RECALIBRATE = 4
STATE_READ        = 5


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def record(case, passed, figures, note=""):
    line = {"case": case, "passed": bool(passed), "figures": figures, "note": note}
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(line) + "\n")
    cocotb.log.info("%s %s %s %s", case, "PASS" if passed else "FAIL", figures, note)


def half_band_codes(parameters):
    return 0.5 * parameters.band_step_hz / parameters.kdco_hz


def band_margin(parameters):
    return half_band_codes(parameters) + 0.1 * MID


def band_code(parameters, coarse, bias, res):
    """Fine code of 4.0 GHz at a band, as the plant has it."""
    return true_values(parameters, coarse, bias, res)["lock_code"]


def offset_for(parameters, coarse, code):
    """Frequency offset that puts 4.0 GHz at `code` of `coarse` with calibrated codes."""
    tank = Tank(replace(parameters, offset_hz=0.0).checked())
    f_cap = tank.capacitance_frequency(coarse, 512)
    walk = {code: tank.swing(code, STEP1_RES, f_cap) for code in range(START_BIAS + 1)}
    # step 1 keeps a lower code at a slower band than at 4.0 GHz
    bias = bias_search(walk, parameters.target_v)
    res = calibrated_res(parameters, coarse, bias)
    return F_TARGET - tank.frequency(coarse, code, bias, res)


def percent(measured, true):
    return 100.0 * (measured - true) / true


def lock_checks(parameters, result):
    """Figures and verdict of a lock from reset against the plant."""
    registers = result["registers"]
    if result["lock_cycles"] is None:
        return False, {"lock_cycles": None, "cal_fail": result["cal_fail"], "state": registers["sequence"] & 15}
    coarse, bias, res = registers["coarse"], registers["bias"], registers["res"]
    truth = true_values(parameters, coarse, bias, res)
    figures = {
        "lock_time_us": round(result["lock_us"], 2),
        "lock_cycles": result["lock_cycles"],
        "band": coarse,
        "band_code_offset": round(truth["lock_code"] - MID, 1),
        "fine_error_codes": round(result["fine_mean"] - truth["lock_code"], 2),
        "period_error_pct": round(percent(registers["period"] / 16.0, truth["period"]), 2),
        "gain_error_pct": round(percent(registers["gain"], truth["gain"]), 2),
        "k_error_pct": round(percent(registers["k"] / 16.0, truth["k"]), 2),
        "zero_error_steps": round(registers["zero"] / 16.0 - true_zero(parameters), 2),
        "band_steps": result["band_steps"],
    }
    passed = (figures["lock_time_us"] <= LOCK_TIME_US
              and abs(figures["band_code_offset"]) <= band_margin(parameters)
              and abs(figures["fine_error_codes"]) <= FINE_TOLERANCE
              and abs(figures["period_error_pct"]) <= PERIOD_TOLERANCE
              and abs(figures["gain_error_pct"]) <= GAIN_TOLERANCE
              and abs(figures["k_error_pct"]) <= K_TOLERANCE
              and abs(figures["zero_error_steps"]) <= ZERO_TOLERANCE
              and not result["cal_fail"])
    return passed, figures


async def run_to_state(bench, parameters, state, limit=SEARCH_LIMIT, seed=1):
    await bench.start(Plant(parameters, seed))
    reached = await bench.run(limit, until=lambda b: b.state >= state or b.out["cal_fail"])
    registers = await bench.read()
    return reached and not bench.out["cal_fail"], registers


# ------------------------------------------------------------------------------
# Lock from reset at each corner, then loss of lock at tt
# ------------------------------------------------------------------------------

@cocotb.test()
async def lock_from_reset(dut):
    bench = Bench(dut)
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        result = await lock_trial(bench, parameters, seed=SEED, limit=LOCK_LIMIT)
        passed, figures = lock_checks(parameters, result)
        record(f"lock_{corner}", passed, figures)
        if corner != "tt" or not result["lock_cycles"]:
            continue

        # A step of 1.5 bands, beyond the fine range left in the band
        locked_at = bench.cycle
        bench.plant.shift_frequency(1.5 * parameters.band_step_hz)
        lost = await bench.run(locked_at + 400, until=lambda b: not b.out["locked"])
        lost_cycle = bench.cycle
        relocked = lost and await bench.run(lost_cycle + LOCK_LIMIT, until=lambda b: b.out["locked"])
        registers = await bench.read()
        figures = {"loss_cycles": lost_cycle - locked_at if lost else None,
                   "relock_cycles": bench.cycle - lost_cycle if relocked else None,
                   "losses": registers["losses"], "band_before": result["registers"]["coarse"],
                   "band_after": registers["coarse"]}
        record("loss_of_lock", lost and relocked and registers["losses"] >= 1
               and registers["coarse"] < result["registers"]["coarse"], figures)


@cocotb.test()
async def late_restart(dut):
    # FB about 2.2 ns late after each divider restart at ss_hot, where the
    # TDC's line loses REF edges from about 2.5 ns of lag
    bench = Bench(dut)
    parameters = replace(corner_parameters("ss_hot"), restart_latency_ps=1700.0)
    result = await lock_trial(bench, parameters, seed=SEED, limit=LOCK_LIMIT)
    passed, figures = lock_checks(parameters, result)
    record("late_restart_ss_hot", passed and not result["band_steps"], figures)


# ------------------------------------------------------------------------------
# Calibration that can't succeed
# ------------------------------------------------------------------------------

@cocotb.test()
async def calibration_fails(dut):
    bench = Bench(dut)
    cases = {"comp_stuck_high": {"comp_stuck": 1}, "comp_stuck_low": {"comp_stuck": 0},
             "weak_tank": {"swing_scale": 0.6}}
    for name, changes in cases.items():
        parameters = corner_parameters("tt", **changes)
        await bench.start(Plant(parameters, SEED))
        ended = await bench.run(FAIL_LIMIT, until=lambda b: b.out["cal_fail"])
        end_cycle = bench.cycle
        await bench.run(bench.cycle + HOLD_CYCLES)
        try:
            registers = await bench.read()
        except ValueError as error:
            record(name, False, {"cycles": end_cycle}, f"registers unreadable: {error}")
            continue
        out = bench.out
        held = out["cal_fail"] and out["bias"] == START_BIAS and out["res"] == START_RES and out["coarse"] == 32
        figures = {"cycles_to_fail": end_cycle if ended else None, "cause": (registers["sequence"] >> 4) & 7,
                   "restarts": registers["restarts"], "dco_dead_seen": int(bench.first("dco_dead") is not None),
                   "start_codes_held": int(held)}
        record(name, ended and held, figures)


# ------------------------------------------------------------------------------
# DCO stops at a trial and after lock
# ------------------------------------------------------------------------------

async def stop_at_trial(bench, trial, corner="tt"):
    """Locks at a corner with the tank stopped at one amplitude trial."""
    plant = Plant(corner_parameters(corner), SEED)
    plant.stop_at_trial = trial
    await bench.start(plant)
    await bench.run(LOCK_LIMIT, until=lambda b: b.out["locked"] or b.out["cal_fail"])
    registers = await bench.read()
    dead = bench.first("dco_dead")
    stop_bias, stop_res = plant.stop_codes[2:] if plant.stop_codes else (None, None)
    figures = {"dead_cycle": dead, "restarts": registers["restarts"], "lock_cycles": bench.cycle,
               "tank_stops": plant.stops, "tank_restarts": plant.restarts,
               "stop_bias": stop_bias, "stop_res": stop_res, "ckr_stalled": int(bench.stalled)}
    return plant, registers, dead, figures


@cocotb.test()
async def dco_stops(dut):
    bench = Bench(dut)

    # A stop in a bias trial counts as below. The next trial opens with the
    # start codes, which restart the tank, so the sequence goes on. Step 1's
    # binary search tries bias 7, 3, 1 and 2 at tt, all at STEP1_RES, so the
    # second trial is at bias 3.
    plant, registers, dead, figures = await stop_at_trial(bench, 2)
    record("stop_at_trial_tt", bench.out["locked"] and dead is None and registers["restarts"] == 0
           and plant.stops == 1 and plant.restarts >= 1
           and (figures["stop_bias"], figures["stop_res"]) == (3, STEP1_RES), figures)

    # At ss_hot the divider does not run on its own, so FB and the retimed CKR
    # stop with the tank. A stop at the resistor search's first trial (bias 3,
    # res 512; step 1 tries bias 7, 3, 1 and 2 there too) is left to amp_cal,
    # which counts it as below and kicks the tank at the next trial: the
    # sequence must go on to lock with no restart.
    plant, registers, dead, figures = await stop_at_trial(bench, 5, "ss_hot")
    record("stop_at_trial_ss_hot", bench.out["locked"] and dead is None and registers["restarts"] == 0
           and plant.stops == 1 and plant.restarts >= 1 and figures["stop_res"] == 512, figures)

    # A stop at the last resistor trial of the first calibration leaves the
    # kept code dead, so the sequence restarts. Step 1 takes four trials at
    # tt, so that trial is the fourteenth.
    plant, registers, dead, figures = await stop_at_trial(bench, 14)
    record("stop_at_last_trial_tt", bench.out["locked"] and dead is not None and registers["restarts"] == 1
           and 0 < figures["stop_bias"] < START_BIAS and figures["stop_res"] != STEP1_RES, figures)

    # stop after lock; at ss_hot FB and the retimed CKR stop with the tank
    # At ss_hot the first Monte Carlo draw is used, because it locks
    for corner in ("tt", "ss_hot"):
        parameters = corner_parameters(corner)
        if corner == "ss_hot":
            parameters = trial_parameters(parameters, random.Random(SEED + CORNERS.index(corner)))
        plant = Plant(parameters, SEED)
        await bench.start(plant)
        locked = await bench.run(LOCK_LIMIT, until=lambda b: b.out["locked"] or b.out["cal_fail"])
        if not (locked and bench.out["locked"]):
            record(f"stop_after_lock_{corner}", False, {"lock_cycles": None})
            continue
        await bench.run(bench.cycle + 100)
        stopped_at = bench.cycle
        plant.stop()
        seen = await bench.run(stopped_at + 2000, until=lambda b: b.out["dco_dead"])
        dead_cycle = bench.cycle
        relocked = seen and await bench.run(dead_cycle + LOCK_LIMIT,
                                            until=lambda b: b.out["locked"] or b.out["cal_fail"])
        registers = await bench.read()
        now = await bench.sample()
        ckr_sel_dropped = any(c > stopped_at and n == "ckr_sel" and v == 0 for c, n, v in bench.history)
        figures = {"detect_cycles": dead_cycle - stopped_at if seen else None,
                   "relock_cycles": bench.cycle - dead_cycle if relocked else None,
                   "restarts": registers["restarts"], "ckr_sel_dropped": int(ckr_sel_dropped),
                   "ckr_stalled": int(bench.stalled), "ckr_sel_now": now["ckr_sel"],
                   "dco_dead_now": now["dco_dead"], "state": registers["sequence"] & 15}
        passed = seen and relocked and bench.out["locked"] and registers["restarts"] == 1
        if corner == "ss_hot":
            passed = passed and ckr_sel_dropped
        record(f"stop_after_lock_{corner}", passed, figures)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

async def band_case(bench, parameters, seed=1):
    """Chosen band and the plant's lock code there, after the search and calibration at the band."""
    reached, registers = await run_to_state(bench, parameters, STATE_READ, seed=seed)
    coarse, bias, res = registers["coarse"], registers["bias"], registers["res"]
    code = band_code(parameters, coarse, bias, res)
    return reached, coarse, code


@cocotb.test()
async def band_ends(dut):
    bench = Bench(dut)
    base = corner_parameters("tt")
    for name, band, code in (("band_end_low", 0, 380.0), ("band_end_high", 63, 640.0)):
        parameters = replace(base, offset_hz=offset_for(base, band, code))
        reached, coarse, found = await band_case(bench, parameters)
        figures = {"band": coarse, "band_code_offset": round(found - MID, 1)}
        record(name, reached and coarse == band and abs(found - MID) <= band_margin(parameters), figures)


@cocotb.test()
async def band_sweep(dut):
    bench = Bench(dut)
    base = corner_parameters("tt")
    centre = offset_for(base, 32, MID)
    steps = int(base.band_step_hz // 0.5e6)
    worst, misses = 0.0, []
    for index in range(steps + 1):
        offset = centre + (index - steps / 2) * 0.5e6
        latency = 300.0 + 1000.0 * (index % 5) / 4
        parameters = replace(base, offset_hz=offset, restart_latency_ps=latency)
        reached, coarse, code = await band_case(bench, parameters)
        deviation = abs(code - MID)
        worst = max(worst, deviation)
        if not reached or deviation > band_margin(base):
            misses.append(f"{(offset - centre) / 1e6:+.1f} MHz band {coarse} code {code:.0f}")
    figures = {"positions": steps + 1, "worst_code_offset": round(worst, 1), "margin": round(band_margin(base), 1),
               "misses": len(misses)}
    record("band_sweep", not misses, figures, "; ".join(misses))


@cocotb.test()
async def band_far(dut):
    # Targets far from the first trial, band 32. A slow trial 8 to 14 bands off
    # drifts a whole reference period late within its pull, where the PFD
    # slips a cycle, and a fast one 24 bands off skips the span.
    bench = Bench(dut)
    for corner in CORNERS:
        base = corner_parameters(corner)
        misses = []
        for distance in (8, 11, 14, -8, -24):
            band = 32 + distance
            parameters = replace(base, offset_hz=offset_for(base, band, MID))
            reached, coarse, found = await band_case(bench, parameters)
            if not reached or abs(found - MID) > band_margin(parameters):
                misses.append(f"band {band}: {coarse} code {found:.0f}" if reached else f"band {band}: no end")
        record(f"band_far_{corner}", not misses, {"targets": 5, "misses": len(misses)}, "; ".join(misses))


@cocotb.test()
async def nearer_band(dut):
    # Final pair 11.2 MHz slow and 1.3 MHz fast with bands 12.5 MHz apart
    bench = Bench(dut)
    base = corner_parameters("tt", band_step_hz=12.5e6)
    band = 40
    slow_code = MID + 11.2e6 / base.kdco_hz
    parameters = replace(base, offset_hz=offset_for(base, band, slow_code))
    reached, coarse, code = await band_case(bench, parameters)
    stop = parameters.bias_stop
    faster = band_code(parameters, band + 1, stop, calibrated_res(parameters, band + 1, stop))
    figures = {"band": coarse, "band_code_offset": round(code - MID, 1),
               "faster_band_mhz": round((MID - faster) * parameters.kdco_hz / 1e6, 2)}
    record("nearer_band", reached and coarse == band + 1, figures)


# ------------------------------------------------------------------------------
# Start phase and band offset (no band step in a correct band)
# ------------------------------------------------------------------------------

@cocotb.test()
async def phase_and_offset(dut):
    bench = Bench(dut)
    base = corner_parameters("tt")
    steps_in_correct, misses = 0, []
    for phase in (0.15, 0.65):
        for fraction in (-0.4, 0.0, 0.4):
            parameters = replace(base, start_phase=phase, offset_hz=fraction * base.band_step_hz)
            result = await lock_trial(bench, parameters, seed=SEED, limit=LOCK_LIMIT)
            registers = result["registers"]
            chosen = band_code(parameters, registers["cal_band"], registers["cal_bias"], registers["cal_res"])
            correct = abs(chosen - MID) <= band_margin(parameters)
            if correct and result["band_steps"]:
                steps_in_correct += result["band_steps"]
                misses.append(f"phase {phase} offset {fraction:+.1f} band: {result['band_steps']} steps")
            if not result["lock_cycles"]:
                misses.append(f"phase {phase} offset {fraction:+.1f} band: no lock")
    record("phase_and_offset", not misses, {"trials": 6, "steps_in_correct_band": steps_in_correct},
           "; ".join(misses))


# ------------------------------------------------------------------------------
# Capacitors 10 % low
# ------------------------------------------------------------------------------

@cocotb.test()
async def low_capacitors(dut):
    bench = Bench(dut)
    parameters = corner_parameters("tt", cap_scale=0.9)
    reset_band = Tank(parameters).capacitance_frequency(32, MID)
    result = await lock_trial(bench, parameters, seed=SEED, limit=LOCK_LIMIT)
    registers = result["registers"]
    tank = Tank(parameters)
    f_cap = tank.capacitance_frequency(registers["coarse"], registers["fine_code"])
    swing = tank.swing(registers["bias"], registers["res"], f_cap)
    figures = {"reset_band_ghz": round(reset_band / 1e9, 3), "band": registers["coarse"],
               "swing_v": round(swing, 3), "target_v": parameters.target_v, "cal_fail": result["cal_fail"],
               "lock_cycles": result["lock_cycles"]}
    record("low_capacitors", result["lock_cycles"] and not result["cal_fail"] and swing > parameters.target_v,
           figures)


# ------------------------------------------------------------------------------
# Lock-time Monte Carlo
# ------------------------------------------------------------------------------

@cocotb.test()
async def lock_monte_carlo(dut):
    bench = Bench(dut)
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        generator = random.Random(SEED + CORNERS.index(corner))
        times, rails, failures, worst_gain = [], 0, 0, 0.0
        for trial in range(MONTE_CARLO):
            drawn = trial_parameters(parameters, generator)
            result = await lock_trial(bench, drawn, seed=SEED + trial, limit=LOCK_LIMIT)
            rails += result["band_steps"]
            if result["lock_us"] is None:
                failures += 1
                continue
            times.append(result["lock_us"])
            registers = result["registers"]
            truth = true_values(drawn, registers["coarse"], registers["bias"], registers["res"])
            error = percent(registers["gain"], truth["gain"])
            worst_gain = error if abs(error) > abs(worst_gain) else worst_gain
        figures = {"trials": MONTE_CARLO, "median_us": round(statistics.median(times), 2) if times else None,
                   "worst_us": round(max(times), 2) if times else None, "rail_steps": rails, "no_lock": failures,
                   "worst_gain_error_pct": round(worst_gain, 2)}
        passed = (not failures and max(times) <= LOCK_TIME_US and abs(worst_gain) <= GAIN_TOLERANCE)
        record(f"monte_carlo_{corner}", passed, figures)


# ------------------------------------------------------------------------------
# Period and gain estimates over start phases
# ------------------------------------------------------------------------------

def worst_signed(values):
    """The value farthest from zero, keeping its sign."""
    return max(values, key=abs)


@cocotb.test()
async def estimate_phases(dut):
    # Each trial starts the plant at its own phase, and read_skip of 4 to 7
    # moves the dither count's phase at the first reading of each set.
    bench = Bench(dut)
    for corner in ("tt", "ss_hot"):
        base = corner_parameters(corner)
        errors = {"period_error_pct": [], "gain_error_pct": [], "k_error_pct": []}
        phases, misses = set(), []
        for trial in range(PHASE_TRIALS):
            parameters = replace(base, start_phase=(trial + 0.5) / PHASE_TRIALS)
            skip = READ_SKIP + trial % 4
            result = await lock_trial(bench, parameters, seed=SEED + trial, limit=LOCK_LIMIT,
                                      writes=(("read_skip", skip),))
            passed, figures = lock_checks(parameters, result)
            if result["registers"]["read_skip"] != skip:
                passed = False
                figures["read_skip"] = result["registers"]["read_skip"]
            read_at = next((cycle for cycle, state in result["states"] if state == STATE_READ), None)
            if read_at is not None and read_at + skip <= len(bench.dither_trace):
                phases.add(bench.dither_trace[read_at + skip - 1])
            for name, values in errors.items():
                if name in figures:
                    values.append(figures[name])
            if not passed:
                misses.append(f"phase {parameters.start_phase:.4f} read_skip {skip}: {figures}")
        figures = {"trials": PHASE_TRIALS, "read_phases": len(phases)}
        for name, values in errors.items():
            figures[f"worst_{name}"] = worst_signed(values) if values else None
            figures[f"spread_{name}"] = round(max(values) - min(values), 2) if values else None
        record(f"estimate_phases_{corner}", not misses and len(phases) == 4, figures, "; ".join(misses))


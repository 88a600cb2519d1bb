# ------------------------------------------------------------------------------
# logictrials.py    cocotb module of the lock-time trials
# ------------------------------------------------------------------------------

import json
import os
import random

import cocotb

from .logicbench import Bench, lock_trial, trial_parameters
from .plant import Parameters


@cocotb.test()
async def trials(dut):
    with open(os.environ["LOGIC_TRIALS"]) as handle:
        request = json.load(handle)
    parameters = Parameters(**request["parameters"]).checked()
    generator = random.Random(request["seed"])
    bench = Bench(dut)
    results = []
    for index in range(request["trials"]):
        drawn = trial_parameters(parameters, generator)
        result = await lock_trial(bench, drawn, seed=request["seed"] * 1000 + index)
        result.update(start_phase=drawn.start_phase, offset_hz=drawn.offset_hz,
                      restart_latency_ps=drawn.restart_latency_ps)
        results.append(result)
    with open(os.environ["LOGIC_ANSWER"], "w") as answer:
        json.dump(results, answer, indent=1)

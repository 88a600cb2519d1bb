#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bench.py    Runs the cocotb logic bench and counts its misses
# ------------------------------------------------------------------------------

import os
import json
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from osarq.logicbench import simulate  # noqa: E402

# a private build folder for a run beside another
BUILD = Path(os.environ.get("LOGIC_BUILD", ROOT / "build" / "logic")).resolve()

# every case the module must report
CASES = ("lock_tt", "loss_of_lock", "lock_ss_hot", "lock_ff_cold", "late_restart_ss_hot", "comp_stuck_high", "comp_stuck_low",
         "weak_tank", "stop_at_trial_tt", "stop_at_trial_ss_hot", "stop_at_last_trial_tt", "stop_after_lock_tt", "stop_after_lock_ss_hot", "band_end_low",
         "band_end_high", "band_sweep", "band_far_tt", "band_far_ss_hot", "band_far_ff_cold", "nearer_band", "phase_and_offset", "low_capacitors",
         "monte_carlo_tt", "monte_carlo_ss_hot", "monte_carlo_ff_cold", "estimate_phases_tt",
         "estimate_phases_ss_hot")


def crashed_tests(xml_path):
    """Names of cocotb tests that raised, from the results file."""
    tree = ElementTree.parse(xml_path)
    return [case.get("name") for case in tree.iter("testcase")
            if case.find("failure") is not None or case.find("error") is not None]


def main(argv):
    testcase = argv[0] if argv else None
    BUILD.mkdir(parents=True, exist_ok=True)
    results = BUILD / "results.jsonl"
    results.unlink(missing_ok=True)
    xml_path = BUILD / "sim" / "logic_cases.xml"
    xml_path.unlink(missing_ok=True)
    start = time.time()
    try:
        cpu = simulate(BUILD / "sim", "logic_cases", {"LOGIC_RESULTS": str(results)}, BUILD / "bench.log",
                       testcase=testcase)
    except Exception as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    if not xml_path.is_file():
        print(f"logic bench wrote no results, see {BUILD / 'bench.log'}", file=sys.stderr)
        return 1

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry

    failures = 0
    for name, entry in records.items():
        for figure, value in entry["figures"].items():
            print(f"{name}.{figure} = {value}")
        print(f"{name}: {'PASS' if entry['passed'] else 'FAIL'}")
    for name, entry in records.items():
        if not entry["passed"]:
            failures += 1
            detail = ", ".join(f"{k} {v}" for k, v in entry["figures"].items())
            print(f"miss: {name} {detail}{'; ' + entry['note'] if entry['note'] else ''}")
    print(f"failures = {failures}")
    print(f"logic_bench_cpu_s = {cpu:.1f}")
    print(f"logic_bench_wall_s = {time.time() - start:.1f}")

    crashed = crashed_tests(xml_path)
    expected = CASES if testcase is None else ()
    missing = [name for name in expected if name not in records]
    if crashed or missing:
        print(f"logic bench crashed in {crashed or 'no test'}, cases without a result: {missing}, "
              f"see {BUILD / 'bench.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

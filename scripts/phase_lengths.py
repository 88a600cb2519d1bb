#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_lengths.py    CKR cycles of each sequencer phase in locks from reset
# ------------------------------------------------------------------------------
"""Locks the RTL from reset around the plant of one corner (osarq.logicbench,
the logic bench's lock trials with their drawn start phase, band residual and
restart delay) and prints the least and the greatest number of CKR cycles
that the sequencer spent in each state up to the lock flag.

    python3 scripts/phase_lengths.py CORNER [TRIALS [SEED]]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osarq.logicbench import lock_trials  # noqa: E402
from osarq.plant import corner_parameters  # noqa: E402

# sequencer states (rtl/sequencer.sv) up to the lock flag
STATES = {1: "start-up", 2: "calibration at the start band", 3: "band search",
          4: "calibration at a band of the search", 5: "zero and period", 6: "acquisition",
          7: "fine gain", 8: "lock"}
CKR_NS = 8.0


def phase_cycles(states, lock_cycle):
    """Cycles spent in each state before lock_cycle, from (cycle, state) changes in order."""
    if not states or lock_cycle is None:
        raise ValueError("a lock with its state changes is needed")
    cycles = {}
    for (start, state), (end, _) in zip(states, states[1:] + [(lock_cycle, None)]):
        if start >= lock_cycle:
            break
        if end < start:
            raise ValueError(f"state changes out of order at cycle {end}")
        cycles[state] = cycles.get(state, 0) + min(end, lock_cycle) - start
    return cycles


def main(argv):
    corner = argv[0] if argv else "tt"
    trials = int(argv[1]) if len(argv) > 1 else 16
    seed = int(argv[2]) if len(argv) > 2 else 1
    results = lock_trials(corner_parameters(corner), trials, seed, ROOT / "build" / "logic" / f"phases_{corner}")
    per_state = {}
    totals = []
    for result in results:
        if result["lock_cycles"] is None:
            print(f"phase_lengths: a trial did not lock at {corner}", file=sys.stderr)
            return 1
        for state, count in phase_cycles(result["states"], result["lock_cycles"]).items():
            per_state.setdefault(state, []).append(count)
        totals.append(result["lock_cycles"])
    for state, name in STATES.items():
        counts = per_state.get(state, [0])
        print(f"{corner} {name}: {min(counts)} to {max(counts)} cycles")
    print(f"{corner} total: {min(totals)} to {max(totals)} cycles, "
          f"{min(totals) * CKR_NS / 1e3:.2f} to {max(totals) * CKR_NS / 1e3:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

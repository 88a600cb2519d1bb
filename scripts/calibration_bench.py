#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration_bench.py    Amplitude calibration bench at one corner and sample
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osarq.calbench import CalibrationError, run  # noqa: E402
from osarq.spice import Environment, SpiceError  # noqa: E402


def main():
    try:
        env = Environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        values = run(env, seed)
    except (CalibrationError, SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_bench.py    Command bench entry: model or loop
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osarq import loopbench, modelbench  # noqa: E402

BENCHES = {"model": modelbench.main, "loop": loopbench.main}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: loop_bench.py model|loop", file=sys.stderr)
        sys.exit(2)
    sys.exit(BENCHES[sys.argv[1]](sys.argv[1:]))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_bench.py    Command bench entry: model or loop
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osarq.loopbench import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

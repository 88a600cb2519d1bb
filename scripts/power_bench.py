#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_bench.py    Command bench entry: power in lock
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from osarq.powerbench import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

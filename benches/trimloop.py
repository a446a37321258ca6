#!/usr/bin/env python3
"""Phase and gain margins of the trim reference loop from the trimref bench's Tian probe runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loopgain import loop_margins  # noqa: E402
from measure import MeasureError  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")) / "trimref_loop.txt"
    print(f"reading {path}", file=sys.stderr)
    try:
        phase_margin, gain_margin, crossover = loop_margins(path)
    except MeasureError as error:
        print(f"Error: trimref_loop.txt: {error}")
        return 1
    print(f"pm_ref_deg = {phase_margin:.4g}")
    print(f"gm_ref_db = {gain_margin:.4g}")
    print(f"f_cross_ref_hz = {crossover:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

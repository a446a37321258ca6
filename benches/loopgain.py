#!/usr/bin/env python3
"""Phase and gain margins, and the reference loop's gain at DC, from the stab bench's Tian probe runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, dc_gain_db, margins, read_columns, tian_loop_gain  # noqa: E402

# file written by the deck: the figures printed from it
LOOPS = {
    "stab_run.txt": ("pm_deg", "gm_db", "f_cross_hz"),
    "stab_run_noload.txt": ("pm_noload_deg", "gm_noload_db", "f_cross_noload_hz"),
    "stab_cal.txt": ("pm_cal_deg", "gm_cal_db", "f_cross_cal_hz"),
}


def loop_gain(path):
    table = read_columns(path, 9)
    frequency = table[:, 0]
    v1, i1 = table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    v2, i2 = table[:, 5] + 1j * table[:, 6], table[:, 7] + 1j * table[:, 8]
    return frequency, tian_loop_gain(v1, i1, v2, i2)


def loop_margins(path):
    return margins(*loop_gain(path))


# the core's own loop, from benches/core_stab.sp
CORE_LOOP = {"stab_core.txt": ("pm_deg", "gm_db", "f_cross_hz")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    loops = LOOPS
    if argv and argv[0] == "--core":
        loops, argv = CORE_LOOP, argv[1:]
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    for name, figures in loops.items():
        print(f"reading {folder / name}", file=sys.stderr)
        try:
            values = loop_margins(folder / name)
        except MeasureError as error:
            print(f"Error: {name}: {error}")
            return 1
        for figure, value in zip(figures, values):
            print(f"{figure} = {value:.4g}")

    # Gain of the reference loop at DC, with the 10 pF load
    reference = next(iter(loops))
    try:
        level = dc_gain_db(*loop_gain(folder / reference))
    except MeasureError as error:
        print(f"Error: {reference}: {error}")
        return 1
    print(f"dc_gain_db = {level:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

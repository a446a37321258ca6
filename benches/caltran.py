#!/usr/bin/env python3
"""Decisions of the calibration transient, judged against the die's DC threshold."""

import math
import os
import re
import sys
from pathlib import Path

# cases of benches/caltran.sp: the DC margin that each lies from the threshold, where it is close
CASES = {"wrong_up_75": None, "wrong_dn_85": None, "wrong_up_05": "margin_c_mv",
         "wrong_dn_05": "margin_c1_mv", "wrong_up_05b": "margin_c_mv"}
STEPS = (40, 50, 60, 70, 80)
NEEDED = ["margin_c_mv", "margin_c1_mv", "wrong_decisions", *CASES] + [f"decision_us_at_{step}" for step in STEPS]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class JudgeError(Exception):
    pass


def read_figures(path, names):
    """The named figures printed as 'name = number' in a bench's log.

    A name that is missing, printed twice with different values, or not a finite number is an
    error; other lines of the log are left alone.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise JudgeError(f"{path}: {error.strerror}") from None
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            found.setdefault(name, set()).add(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise JudgeError("missing from the log: " + ", ".join(missing))
    figures = {}
    for name, values in found.items():
        if len(values) > 1:
            raise JudgeError(f"{name} is printed with {len(values)} values")
        value = values.pop()
        try:
            figures[name] = float(value)
        except ValueError:
            raise JudgeError(f"{name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise JudgeError(f"{name} = {value} is not finite")
    return figures


def judge(figures):
    """Wrong decisions outside the marginal band, the slowest decision and the listed misses.

    A case at code c or c + 1 whose DC margin is under a quarter of the step between them is too
    close to the threshold for the 2 us window to follow the DC replay's sign (design review R11),
    so a wrong decision there is listed and not counted.
    """
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise JudgeError("missing from the log: " + ", ".join(missing))
    for case in CASES:
        if figures[case] not in (0.0, 1.0):
            raise JudgeError(f"{case} = {figures[case]:g} is no flag")
    if figures["wrong_decisions"] != sum(figures[case] for case in CASES):
        raise JudgeError(f"wrong_decisions = {figures['wrong_decisions']:g} is not the sum of its cases")
    times = [figures[f"decision_us_at_{step}"] for step in STEPS]
    if min(times) < 0:
        raise JudgeError("a decision time is negative")

    step = abs(figures["margin_c_mv"] - figures["margin_c1_mv"])
    if step == 0:
        raise JudgeError("the margins at c and c + 1 are equal, so the trim step is unknown")
    judged, misses = 0, []
    for case, margin_name in CASES.items():
        margin = figures[margin_name] if margin_name else None
        if margin is not None and abs(margin) < step / 4:
            if figures[case]:
                misses.append(f"listed miss: {case} at {margin:.3g} mV from the threshold, "
                              f"under a quarter step of {step:.3g} mV")
        else:
            judged += int(figures[case])
    return judged, max(times), misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"reading {log}", file=sys.stderr)
    try:
        judged, slowest, misses = judge(read_figures(log, NEEDED))
    except JudgeError as error:
        print(f"Error: caltran: {error}")
        return 1
    for line in misses:
        print(line)
    print(f"judged_wrong_decisions = {judged}")
    print(f"listed_misses = {len(misses)}")
    print(f"decision_max_us = {slowest:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

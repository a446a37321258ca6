#!/usr/bin/env python3
"""Icarus benches of the calibration logic: the self-checking bench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "ortab_cal.sv"
MODEL = ROOT / "model" / "ortab_model.sv"
PARAMS = ROOT / "tests" / "cases" / "ortab_model_tt.params"

# Each bench: its testbench, whether it runs the model, and the figure it must print
BENCHES = {
    "logic": ("benches/ortab_cal_tb.sv", True, "failures"),
    "reset": ("benches/ortab_cal_reset_tb.sv", False, "unknown_outputs"),
}


def run(command, cwd, log):
    """Run a command, keep its output in a log and return its exit code and output."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(" ".join(str(part) for part in command) + "\n" + output)
    return result.returncode, output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    args = parser.parse_args()
    testbench, with_model, figure = BENCHES[args.bench]

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "icarus" / args.bench))
    work.mkdir(parents=True, exist_ok=True)

    # Check the sources; the testbench goes first, so that its timescale covers the rest
    sources = [ROOT / testbench, LOGIC] + ([args.model.resolve()] if with_model else [])
    plusargs = [f"+ortab_params={args.params.resolve()}"] if with_model else []
    inputs = sources + ([args.params.resolve()] if with_model else [])
    missing = [str(path) for path in inputs if not path.is_file()]
    if missing:
        print(f"error: {args.bench} can't run, missing {', '.join(missing)}")
        return 1

    # Compile
    print(f"{args.bench}: compiling {', '.join(path.name for path in sources)} with iverilog -g2012")
    code, output = run(["iverilog", "-g2012", "-o", "bench.vvp"] + [str(p) for p in sources],
                       work, work / "iverilog.log")
    if code != 0 or not (work / "bench.vvp").is_file():
        print(output)
        print(f"error: {args.bench} did not compile (iverilog exit {code})")
        return 1

    # Simulate and pass the bench's own report on
    print(f"{args.bench}: running vvp")
    code, output = run(["vvp", "-n", "bench.vvp"] + plusargs, work, work / "vvp.log")
    print(output, end="")
    if code != 0:
        print(f"error: {args.bench} stopped with vvp exit {code}")
        return 1
    if re.search(r"^(ERROR|FATAL)\b", output, re.MULTILINE):
        print(f"error: {args.bench} stopped on an error")
        return 1
    if not re.search(rf"^{figure} = \d+$", output, re.MULTILINE):
        print(f"error: {args.bench} printed no {figure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

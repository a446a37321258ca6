#!/usr/bin/env python3
"""The calibration logic through the kit's OpenROAD flow, timed and checked on the routed block."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/ortab_cal/base"
REPORTS = WORK / "reports/ihp-sg13g2/ortab_cal/base"
LOGS = WORK / "logs/ihp-sg13g2/ortab_cal/base"
LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DRC_SCRIPT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# Density and fill coverage, judged only on a finished tile after chip-level fill
LEFT_OUT = ["AFil.g", "AFil.g1", "AFil.g2", "AFil.g3", "GFil.g",
            *(f"M{level}.{rule}" for level in range(1, 6) for rule in "jk"),
            "TM1.c", "TM1.d", "TM2.c", "TM2.d"]


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as output:
        return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options).returncode


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} line")
    return int(found[-1])


def instances(netlist):
    """Every instance of the netlist as (cell, name, {pin: net})."""
    body = re.sub(r"//.*|/\*.*?\*/|\(\*.*?\*\)", "", netlist, flags=re.S)
    for cell, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, flags=re.M | re.S):
        yield cell, name, dict(re.findall(r"\.(\w+)\s*\(\s*(\S+?)\s*\)", pins))


def check_clock_gate():
    """The one clock gate is sg13g2_lgcp_1, fed by clk, and every register's clock comes from it."""
    for stage in ["1_2_yosys.v", "6_final.v"]:
        netlist = read(RESULTS / stage)
        if re.search(r"\bsg13g2_dl[hl]\w*", netlist) or "$_DLATCH" in netlist:
            raise FlowError(f"{stage} holds a latch cell")
        gates = [cell for cell in instances(netlist) if cell[0] == "sg13g2_lgcp_1"]
        if len(gates) != 1:
            raise FlowError(f"{stage} holds {len(gates)} sg13g2_lgcp_1, not one")

    cells = list(instances(netlist))
    gate = gates[0][2]
    drives = {}
    for cell, _, pins in cells:
        if re.match(r"sg13g2_(buf|inv)_\d+$", cell) and "A" in pins and ("X" in pins or "Y" in pins):
            drives.setdefault(pins["A"], []).append(pins.get("X", pins.get("Y")))

    def reach(start):
        nets, queue = set(), [start]
        while queue:
            net = queue.pop()
            nets.add(net)
            queue += [out for out in drives.get(net, []) if out not in nets]
        return nets

    clocked = reach(gate["GCLK"])
    registers = [pins for cell, _, pins in cells if cell.startswith("sg13g2_df")]
    ungated = [pins["CLK"] for pins in registers if pins["CLK"] not in clocked]
    if gate["CLK"] not in reach("clk") or ungated or not registers:
        raise FlowError(f"clock gate: CLK on {gate['CLK']}, {len(ungated)} of {len(registers)} registers not behind it")
    print(f"clock gate: sg13g2_lgcp_1 {gates[0][1]} clocks all {len(registers)} registers")


def routing_violations():
    report = read(REPORTS / "5_route_drc.rpt")
    count = 0
    for line in report.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            count += 1
        elif line and not re.match(r"(srcs:|bbox =|congestion information:|comment:)", line):
            raise FlowError(f"unparsed line in 5_route_drc.rpt: {line}")
    logged = last_count(read(LOGS / "5_2_route.log"), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "DRT-0199")
    if logged != count:
        raise FlowError(f"router log says {logged} violations, its report {count}")
    return count


def antenna_violations():
    report = read(REPORTS / "drt_antennas.log")
    log = read(LOGS / "5_2_route.log")
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "ANT-0002")
    pins = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "ANT-0001")
    if nets == 0 and report.strip():
        raise FlowError(f"unparsed line in drt_antennas.log: {report.strip().splitlines()[0]}")
    return max(nets, pins)


def kit_drc(python):
    """Markers of the kit's deck (main, antenna, density and extra rules) by rule."""
    drc_dir = WORK / "drc"
    shutil.rmtree(drc_dir, ignore_errors=True)
    drc_dir.mkdir(parents=True)
    run([python, DRC_SCRIPT, f"--path={RESULTS / '6_final.gds'}", "--topcell=ortab_cal",
         f"--run_dir={drc_dir}", "--mp=1", "--density_thr=1", "--antenna"], WORK / "drc.log")

    # The deck exits 1 on any marker, so its log shows whether every part ran
    log = read(WORK / "drc.log")
    for part in ["Antenna", "Density", "Sg13g2_maximal"]:
        if f"Completed running {part} checks." not in log:
            raise FlowError(f"kit DRC: the {part} part did not run (build/flow/drc.log)")
    if "Total DRC Run time" not in log:
        raise FlowError("kit DRC did not finish (build/flow/drc.log)")

    database = ElementTree.fromstring(read(drc_dir / "6_final_ortab_cal_full.lyrdb"))
    rules = {category.findtext("name") for category in database.iter("category") if category.findtext("name")}
    markers = {}
    for item in database.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise FlowError(f"kit DRC: marker of unknown rule '{rule}'")
        markers[rule] = markers.get(rule, 0) + 1
    return markers


def timing(corner, liberty):
    environment = dict(os.environ, ORTAB_LIBERTY=str(LIBERTY / liberty), ORTAB_NETLIST=str(RESULTS / "6_final.v"),
                       ORTAB_SDC=str(FLOW / "ortab_cal.sdc"), ORTAB_SPEF=str(RESULTS / "6_final.spef"))
    for name in ["ORTAB_NETLIST", "ORTAB_SPEF"]:
        read(Path(environment[name]))
    log = WORK / f"sta_{corner}.log"
    if run(["sta", "-no_init", "-no_splash", "-exit", FLOW / "sta.tcl"], log, env=environment, stdin=subprocess.DEVNULL):
        raise FlowError(f"OpenSTA failed at {corner} ({log.relative_to(ROOT)})")
    text = read(log)
    for line in text.splitlines():
        if re.match(r"(Warning|Error)", line):
            raise FlowError(f"OpenSTA at {corner}: {line}")

    # Only the tree's dummy loads, which drive no net, may go without parasitics
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", text)
    if not unannotated or not partial or partial.group(1) != "0":
        raise FlowError(f"OpenSTA at {corner}: parasitic annotation not reported clean")
    drivers = unannotated.group(2).split()
    if len(drivers) != int(unannotated.group(1)) or any(not re.match(r"clkload\d+/Y$", pin) for pin in drivers):
        raise FlowError(f"OpenSTA at {corner}: unannotated drivers {' '.join(drivers)}")

    slacks = dict(re.findall(r"^(setup|hold)_slack_ns (-?\d+\.\d+)$", text, flags=re.M))
    if set(slacks) != {"setup", "hold"}:
        raise FlowError(f"OpenSTA at {corner}: no slack printed")
    setup, hold = float(slacks["setup"]), float(slacks["hold"])
    print(f"{corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    return min(setup, hold)


def main():
    python = os.environ.get("PYTHON_EXE", sys.executable)
    if subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode:
        raise FlowError(f"{python} has no klayout module: set PYTHON_EXE")

    # Run the flow from a clean folder
    print("running ORFS on ihp-sg13g2 into build/flow", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_home = os.environ["FLOW_HOME"]
    if run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"], WORK / "make.log"):
        raise FlowError("the flow failed (build/flow/make.log)")
    check_clock_gate()

    # Time the routed block at each Liberty corner
    print("timing the routed block with OpenSTA, 5% derate", flush=True)
    slack = {corner: timing(corner, liberty) for corner, liberty in CORNERS.items()}

    # Count routing, antenna and kit DRC markers
    routing = routing_violations()
    antenna = antenna_violations()
    print(f"router: {routing} violations, antenna checker: {antenna} violations", flush=True)
    print("running the kit's DRC deck on the routed GDS", flush=True)
    markers = kit_drc(python)
    counted = {rule: count for rule, count in markers.items() if rule not in LEFT_OUT}
    for rule, count in sorted(markers.items()):
        print(f"kit DRC: {rule}, {count} marker{'s' if count > 1 else ''}{'' if rule in counted else ', left out'}")
    print("kit DRC leaves out the density and fill coverage rules of a finished tile: " + " ".join(LEFT_OUT))

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {routing + antenna + sum(counted.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}")
        sys.exit(1)

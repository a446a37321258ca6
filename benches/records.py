#!/usr/bin/env python3
"""Records of the calibration: the logic with the model over many dies at each corner."""

import argparse
import csv
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"
TESTBENCH = ROOT / "benches" / "ortab_cal_records_tb.sv"
LOGIC = ROOT / "rtl" / "ortab_cal.sv"
MODEL = ROOT / "model" / "ortab_model.sv"
VALUES = ROOT / "build" / "signoff" / "ortab" / "spec" / "values.csv"
CROSSINGS = ROOT / "build" / "signoff" / "ortab_crossings" / "spec" / "values.csv"
PAGE = ROOT / "doc" / "records.md"
LIMIT_MV = 1.0

# CI's corners: temperature and supply
CORNERS = {"tt": (27.0, 1.2), "ss_cold": (-20.0, 1.08), "ff_hot": (85.0, 1.32)}


def shown(path):
    """A path as the page gives it: from the project's root where it lies inside."""
    path = path.resolve()
    return path.relative_to(ROOT) if ROOT in path.parents else path


def interpreter():
    """The Python that runs this script, from the project's root where it lies inside."""
    path = Path(sys.executable).absolute()
    return path.relative_to(ROOT) if ROOT in path.parents else path


def read_sigmas(path):
    """Untrimmed offset sigma and calibrated Vref sigma, mV, by corner, from a values.csv."""
    figures = {}
    if not path.is_file():
        return figures
    with path.open(newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] not in ("offset_raw_sigma", "vref_sigma_cal", "vref_sigma_raw"):
                continue
            where = row["where"].split(",")[0].strip()
            figures.setdefault(where, {})[row["row"]] = float(row["value"])
    return figures


def simulate(corner, params, draws, label):
    """Run the records bench on a list of (seed, offset_mv, core_mv) and return its table."""
    work = BUILD / corner
    work.mkdir(parents=True, exist_ok=True)
    temp_c, vdd = CORNERS[corner]
    draw_file = work / f"draws_{label}.txt"
    with draw_file.open("w") as out:
        out.write(f"{temp_c} {vdd}\n")
        for seed, offset_mv, core_mv in draws:
            out.write(f"{seed} {offset_mv:.6f} {core_mv:.6f}\n")
    results = work / f"results_{label}.txt"
    if not (work / "records.vvp").is_file():
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-o", "records.vvp", str(TESTBENCH), str(LOGIC), str(MODEL)],
            cwd=work, capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise RuntimeError(f"the records bench did not compile:\n{compile_run.stderr}")
    sim = subprocess.run(["vvp", "-n", "records.vvp", f"+ortab_params={params}",
                          f"+draws={draw_file}", f"+results={results}"],
                         cwd=work, capture_output=True, text=True)
    (work / f"vvp_{label}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or not results.is_file():
        raise RuntimeError(f"the records bench stopped:\n{sim.stdout[-2000:]}{sim.stderr[-2000:]}")
    lines = results.read_text().splitlines()
    nominal = float(lines[0].split()[1])
    names = lines[1].split()
    rows = [dict(zip(names, (float(x) for x in line.split()))) for line in lines[2:]]
    if len(rows) != len(draws):
        raise RuntimeError(f"the records bench returned {len(rows)} of {len(draws)} dies")
    return nominal, rows


def judge(row):
    """What went wrong with one die, or an empty string."""
    faults = []
    if row["ready_edges"] < 0:
        faults.append("no ready")
    if row["code"] != row["ideal"]:
        faults.append(f"code {row['code']:.0f}, ideal {row['ideal']:.0f}")
    if abs(row["error_cal_mv"]) > LIMIT_MV:
        faults.append(f"residual {row['error_cal_mv']:.3f} mV")
    return ", ".join(faults)


def run_corner(corner, seeds, sigmas, stand_in):
    """Both passes at one corner; returns its record, or a plain reason it could not run."""
    params = ROOT / "build" / "model" / f"{corner}.params"
    if not params.is_file():
        return {"corner": corner, "error": f"{params.relative_to(ROOT)} is missing: run the model bench at {corner}"}
    offset_sigma = sigmas["offset_raw_sigma"]
    vref_sigma = sigmas["vref_sigma_cal"]
    start = time.time()

    # Draw each die's offset and core spread from its seed, the same normal pair at every corner
    normals = [np.random.default_rng(seed).standard_normal(2) for seed in seeds]

    # Residual alone: the share of the calibrated Vref sigma that the residual offset leaves
    print(f"records: {corner}, {len(seeds)} dies without core spread")
    _, bare = simulate(corner, params, [(s, z[0] * offset_sigma, 0.0) for s, z in zip(seeds, normals)], "residual")
    residual_share = float(np.std([row["vref_cal_mv"] for row in bare], ddof=1))
    if residual_share >= vref_sigma:
        return {"corner": corner, "error": f"the residual alone gives {residual_share:.3f} mV of Vref sigma, "
                f"not below cal's {vref_sigma:.3f} mV"}
    core_sigma = math.sqrt(vref_sigma ** 2 - residual_share ** 2)

    print(f"records: {corner}, {len(seeds)} dies, core sigma {core_sigma:.3f} mV")
    nominal, rows = simulate(corner, params, [(s, z[0] * offset_sigma, z[1] * core_sigma)
                                              for s, z in zip(seeds, normals)], "dies")
    elapsed = time.time() - start

    with (BUILD / f"{corner}.csv").open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]) + ["fault"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "fault": judge(row)})

    residual = np.array([row["error_cal_mv"] for row in rows])
    worst = max(rows, key=lambda row: abs(row["error_cal_mv"]))
    failures = [(row, judge(row)) for row in rows if judge(row)]
    return {
        "corner": corner, "seeds": seeds, "offset_sigma": offset_sigma, "vref_sigma": vref_sigma,
        "residual_share": residual_share, "core_sigma": core_sigma, "stand_in": stand_in,
        "cal_raw_sigma": sigmas.get("vref_sigma_raw"),
        "nominal": nominal, "rows": rows, "worst": worst, "failures": failures,
        "yield": float(np.mean(np.abs(residual) <= LIMIT_MV)), "seconds": elapsed,
        "residual_sigma": float(np.std(residual, ddof=1)),
        "vref_raw_sigma": float(np.std([row["vref_raw_mv"] for row in rows], ddof=1)),
        "vref_cal_sigma": float(np.std([row["vref_cal_mv"] for row in rows], ddof=1)),
        "vref_worst": max(abs(row["vref_cal_mv"]) for row in rows),
    }


def write_page(records, values, seeds, total):
    """doc/records.md from the records of every corner."""
    done = [r for r in records if "error" not in r]
    lines = [
        "# Calibration records",
        "",
        "The calibration logic (`rtl/ortab_cal.sv`) runs its search on the real-number model",
        f"(`model/ortab_model.sv`) in Icarus, once for each of {len(seeds)} dies (seeds {seeds[0]} to {seeds[-1]})",
        "at each of CI's corners, and the code it reaches is compared with the ideal one, the code whose",
        "error in RUN is smallest. Each seed draws a normal pair with NumPy's `default_rng(seed)`, the same",
        "pair at every corner: the untrimmed op-amp offset, scaled by the sigma of `cal.offset_raw_mv`, and",
        "the core's own Vref spread, scaled by the calibrated Vref sigma of `cal` (`vref_sigma_cal`) with",
        "the residual's share taken out. That share is the Vref sigma that the model gives after calibration",
        "for the same offsets and no core spread. Both figures are from 30 transistor-level samples of",
        "`cal`, read from the files below. Each corner's model parameters are",
        "`build/model/CORNER.params`, written by the model bench (`make model-params`). The run is",
        "`make records`, outside CI.",
        "",
        "| corner | temperature, supply | figures from | offset sigma | Vref sigma, cal | residual's share | core sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in done:
        temp_c, vdd = CORNERS[r["corner"]]
        source = r["stand_in"] or values[r["corner"]]
        lines.append(f"| {r['corner']} | {temp_c:.0f} C, {vdd:.2f} V | {source} | {r['offset_sigma']:.3f} mV | "
                     f"{r['vref_sigma']:.3f} mV | {r['residual_share']:.3f} mV | {r['core_sigma']:.3f} mV |")
    lines += [
        "",
        "## Results",
        "",
        "The residual is the op-amp input error in RUN after `ready`, half-LSB unit included. Vref is",
        "given against the model's nominal die (no offset, no core spread, mid-code), before calibration",
        "at mid-code and after it at the code reached. A failure is a die whose `ready` did not rise, whose",
        "code is not the ideal one, or whose residual exceeds the 1.0 mV limit.",
        "",
        "| corner | dies | yield, residual within 1.0 mV | residual sigma | worst residual | Vref sigma before | Vref sigma after | worst Vref after | failures | time |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in done:
        worst = r["worst"]
        lines.append(
            f"| {r['corner']} | {len(r['rows'])} | {100 * r['yield']:.1f} % | {r['residual_sigma']:.4f} mV | "
            f"{worst['error_cal_mv']:.4f} mV (seed {worst['seed']:.0f}, offset {worst['offset_mv']:.3f} mV, "
            f"code {worst['code']:.0f}) | {r['vref_raw_sigma']:.3f} mV | {r['vref_cal_sigma']:.3f} mV | "
            f"{r['vref_worst']:.3f} mV | {len(r['failures'])} | {r['seconds']:.1f} s |")
    for r in records:
        if "error" in r:
            lines.append(f"| {r['corner']} | not run: {r['error']} | | | | | | | | |")
    lines.append("")
    lines += [
        "The model's Vref sigma before calibration can be set against the one of the same 30 samples of",
        "`cal` (`vref_sigma_raw`), which neither draw uses:",
        "",
        "| corner | cal, 30 samples | model, its dies |",
        "|---|---|---|",
    ]
    for r in done:
        raw = f"{r['cal_raw_sigma']:.3f} mV" if r["cal_raw_sigma"] is not None else "not in the file"
        lines.append(f"| {r['corner']} | {raw} | {r['vref_raw_sigma']:.3f} mV |")
    lines.append("")
    for r in done:
        if r["failures"]:
            lines.append(f"Failures at {r['corner']}:")
            lines.append("")
            for row, fault in r["failures"]:
                lines.append(f"- seed {row['seed']:.0f}, offset {row['offset_mv']:.4f} mV: {fault}")
            lines.append("")
        else:
            lines.append(f"No die failed at {r['corner']}.")
            lines.append("")
    lines += [
        f"The whole run took {total:.1f} s, each corner's time being its two passes in Icarus, with",
        f"`{interpreter()}` running the script and the plots.",
        "",
        "## Histograms",
        "",
        "Each figure holds one corner. The left panel holds the op-amp input error in RUN at mid-code",
        "(before calibration, the untrimmed offset) and after `ready` at the code reached (the residual),",
        "with the 1.0 mV limit dashed. The middle panel holds the residual alone. The right panel holds the",
        "Vref error against the nominal die before and after calibration, in which the core's own spread and",
        "the offset's share (the residual's, after calibration) add up. Plotted by `doc/plot_records.py`.",
        "",
    ]
    for r in done:
        lines.append(f"![Residual and Vref at {r['corner']}](records_{r['corner']}.png)")
        lines.append("")
    PAGE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=1000)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--crossings", type=Path, default=CROSSINGS)
    args = parser.parse_args()
    begin = time.time()
    seeds = list(range(1, args.seeds + 1))

    # Check the sources and the figures of the last sign-off run
    for path in (TESTBENCH, LOGIC, MODEL):
        if not path.is_file():
            print(f"error: {path.relative_to(ROOT)} is missing")
            return 1
    typical = read_sigmas(args.values).get("tt", {})
    if not {"offset_raw_sigma", "vref_sigma_cal"} <= set(typical):
        print(f"error: {args.values} is missing or lacks offset_raw_sigma and vref_sigma_cal at tt: "
              "run signoff run signoff/ortab.toml first")
        return 1
    crossings = read_sigmas(args.crossings)
    values = {"tt": shown(args.values)}

    records = []
    for corner in args.corners:
        if corner not in CORNERS:
            print(f"error: no corner {corner}")
            return 1
        sigmas, stand_in = typical, ""
        if corner != "tt":
            if {"offset_raw_sigma", "vref_sigma_cal"} <= set(crossings.get(corner, {})):
                sigmas = crossings[corner]
                values[corner] = shown(args.crossings)
            else:
                stand_in = f"tt's figures stand in ({shown(args.crossings)} lacks {corner})"
                print(f"records: {stand_in}")
        record = run_corner(corner, seeds, sigmas, stand_in)
        if "error" in record:
            print(f"error: {corner}: {record['error']}")
        else:
            print(f"records: {corner}: yield {100 * record['yield']:.1f} %, worst residual "
                  f"{record['worst']['error_cal_mv']:.4f} mV, {len(record['failures'])} failures, "
                  f"{record['seconds']:.1f} s")
        records.append(record)

    done = [r["corner"] for r in records if "error" not in r]
    if done:
        plot = subprocess.run([sys.executable, str(ROOT / "doc" / "plot_records.py")] + done)
        if plot.returncode != 0:
            print("error: the histograms were not plotted")
            return 1
    write_page(records, values, seeds, time.time() - begin)
    print(f"records: wrote {PAGE.relative_to(ROOT)}")
    return 0 if len(done) == len(records) else 1


if __name__ == "__main__":
    sys.exit(main())

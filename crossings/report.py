#!/usr/bin/env python3
"""Crossings page: doc/crossings.md from the last make crossings."""

import csv
import json
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings/ortab_crossings.toml"
LOCKED = ROOT / "signoff/ortab.limits.toml"
RUN = ROOT / "build/signoff/ortab_crossings"
MARGINS = ROOT / "build/signoff/ortab_crossings.sim.margins/spec/margins"
PAGE = ROOT / "doc/crossings.md"
STAMPS = (ROOT / "build/crossings.start", ROOT / "build/crossings.end")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
VOIDED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I | re.M)

# Columns of the corner table: row, heading
COLUMNS = [
    ("noise", "noise uVrms"), ("tc", "TC ppm/C"), ("line", "line mV/V"), ("headroom", "vdd min V"),
    ("phase_margin", "PM deg"), ("gain_margin", "GM dB"), ("phase_margin_cal", "keeper PM deg"),
    ("dc_gain", "loop gain dB"), ("offset_residual_nominal", "residual mV"), ("startup", "start-up us"),
    ("wake", "wake us"), ("zout", "Zout kOhm"), ("load_max", "max load nA"),
]
DEVICES = [("ma", "source A"), ("mb", "source B"), ("mac", "cascode A"), ("mbc", "cascode B"), ("mt", "tail"),
           ("mpn", "vbn copy"), ("m6", "2nd stage"), ("m6c", "2nd-stage cascode")]


class ReportError(Exception):
    """The run can't be read: the page is not written."""


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None


def check_rows(config, locked):
    """Rows named as a locked row must keep its figure, bound and statistic."""
    mine = {row["name"]: row for row in config.get("spec", [])}
    kept = []
    for row in locked.get("spec", []):
        other = mine.get(row["name"])
        if other is None:
            continue
        for key in ("figure", "min", "max", "statistic", "samples", "stretch"):
            if row.get(key) != other.get(key):
                raise ReportError(f"row {row['name']}: {key} is {other.get(key)!r} here and {row.get(key)!r} in {LOCKED.name}")
        kept.append(row["name"])
    print(f"checked {len(kept)} rows against the locked limits: {', '.join(kept)}")
    return kept


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    if not path.is_file():
        raise ReportError(f"{path}: no such file; run make crossings first")
    values = {}
    with path.open(newline="") as stream:
        for entry in csv.DictReader(stream):
            try:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except (KeyError, ValueError):
                raise ReportError(f"{path}: garbled line {entry}") from None
    return values


def run_folders(corner, row):
    """The folders of a row's runs at a corner, as signoff names them: the corner, then each condition."""
    conditions = [[]]
    for name, setting in row.get("at", {}).items():
        conditions = [done + [f"{name}={value}"] for done in conditions for value in (setting if isinstance(setting, list) else [setting])]
    return [re.sub(r"[^\w.+-]", "_", " ".join([corner, *done])) for done in conditions]


def read_log(folder, quantity):
    """(value, reason) from a run's log: its last printed value of the quantity, or why there is none."""
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        return None, "no run"
    text = logs[0].read_text(errors="replace")
    if match := VOIDED.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        return None, f"the run failed ({line[:160]})"
    found = [float(value) for name, value in PRINTED.findall(text) if name.lower() == quantity.lower()]
    if not found:
        return None, f"the run printed no {quantity}"
    return found[-1], ""


def figures_by_corner(config, values, spec):
    """{row: {corner: (value, reason)}} for every row without samples: the figure that signoff judged
    (values.csv), else the one the corner's run printed, else why it gave none."""
    corners = [corner["name"] for corner in config["corner"]]
    table = {}
    for row in config["spec"]:
        if row.get("samples"):
            continue
        bench, quantity = row["figure"].split(".", 1)
        judged = {}
        for where, value in values.get(row["name"], []):
            judged.setdefault(corner_of(where), []).append(value)
        found = {}
        for corner in row.get("corners", corners):
            if corner in judged:
                found[corner] = (pick(row, judged[corner]), "")
                continue
            readings = [read_log(spec / bench / folder, quantity) for folder in run_folders(corner, row)]
            numbers = [value for value, _ in readings if value is not None]
            reasons = [reason for _, reason in readings if reason]
            found[corner] = (pick(row, numbers), "") if numbers and not reasons else (None, reasons[0])
        table[row["name"]] = found
    return table


def pick(row, numbers):
    """The worst of a row's numbers: the least for a lone min, else the greatest."""
    return min(numbers) if row.get("min") is not None and row.get("max") is None else max(numbers)


def corner_of(where):
    return where.split(",")[0].split()[0]


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def limit_text(row):
    if row.get("stretch") and row.get("min") is None and row.get("max") is None:
        return "reported"
    parts = [f"at least {row['min']:g}" if row.get("min") is not None else "", f"at most {row['max']:g}" if row.get("max") is not None else ""]
    return " and ".join(part for part in parts if part)


def read_margins(corners):
    """{corner: {device: mV}} from the margins runs; a corner with none is left out."""
    found = {}
    for corner in corners:
        log = MARGINS / corner / "run.log"
        if log.is_file():
            figures = {name: float(value) for name, value in PRINTED.findall(log.read_text())}
            margins = {device: figures[f"sat_margin_{device}_mv"] for device, _ in DEVICES if f"sat_margin_{device}_mv" in figures}
            if len(margins) == len(DEVICES):
                found[corner] = margins
    return found


def number(value):
    return f"{value:.4g}"


def read_samples(corners, run=RUN):
    """{corner: {sample: figures or None}} from the cal runs with mismatch. A run is None when its log
    lacks a figure or holds an ngspice error: after a failed analysis a control block goes on printing
    from the last analysis that converged, so its figures are not counted."""
    found = {}
    wanted = ("offset_residual_mv", "vref_cal_mv", "vref_raw_mv", "offset_raw_mv", "trim_half_range_mv")
    for corner in corners:
        for folder in sorted((run / "spec/cal").glob(f"{corner}_sample_*")):
            sample = int(folder.name.rsplit("_", 1)[1])
            log = folder / "run.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            figures = {name: float(value) for name, value in PRINTED.findall(text)}
            good = bool(text) and not VOIDED.search(text) and all(name in figures for name in wanted)
            found.setdefault(corner, {})[sample] = figures if good else None
    return found


def page(config, report, values, figures, margins, samples, faults, kept, minutes):
    rows = {row["name"]: row for row in config["spec"]}
    corners = config["corner"]
    items = {item["name"]: item for check in report.get("checks", {}).values() for item in check.get("items", [])}
    notes = {}
    for check in report.get("checks", {}).values():
        for note in check.get("notes", []):
            if match := re.match(r"stretch row (\w+), (.*)", note):
                notes[match[1]] = match[2]
    lines = ["# ORTAB at the crossings of the ranges", ""]
    lines += [
        "CI signs ORTAB off at three corners (tt at 27 C and 1.2 V, ss at -20 C and 1.08 V with slow passives, ff at",
        "85 C and 1.32 V with fast passives). This page holds the nominal die at the crossings of the specification's",
        "ranges that CI does not run: every MOS section of the kit (tt, ss, ff, sf, fs) at -20 and 85 C at 1.08 V, the",
        "lower supply, with the resistor and capacitor corners at both ends against the transistors, ff at -20 C and",
        "1.32 V with fast passives, and CI's ss_cold and ff_hot for the mismatch samples. Every figure is from the",
        "extracted core with the other blocks as",
        "schematics, except the saturation margins, which are from the schematic. The benches are each block's",
        "shortest: line, the saturation margins, noise, stab, tc, cal, zout, start-up after a 1 us ramp and wake. The",
        "whole-circuit transient is left out; CI runs it at its three corners.",
        "",
        "Run `make crossings` to renew it. It runs `signoff run crossings/ortab_crossings.toml -j 3`, then the",
        "saturation margins with `signoff sim crossings/ortab_crossings.toml margins --schematic -j 2` (that bench",
        "probes devices by name, which an extracted netlist does not keep), then `crossings/report.py`, which writes",
        f"this page from signoff's values.csv and report.json and from each run's own log. The last run took {minutes} and ended SIGNOFF",
        f"{report['verdict']}.",
        "",
        "The configuration includes no locked limits file, so that CI's corners and the rows of the whole-circuit,",
        "model and logic benches stay out. signoff's lock check lets it stand and notes that its limits are its own.",
        "Every row that shares a name with a locked row keeps that row's figure and bound, and the script stops",
        f"before writing if one differs ({', '.join(kept)}).",
        "",
        "## Corners",
        "",
        "| corner | MOS | temperature | supply | res, cap |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']:g} C | {corner['vdd']:g} V | {corner.get('res', 'typ')} |")

    # Rows, worst over the corners
    lines += ["", "## Rows", "", "Worst of every corner, or of the 30 samples at each of ss_cold and ff_hot.", "",
              "| row | limit | worst | unit | where | least | greatest | status |", "|---|---|---|---|---|---|---|---|"]
    misses = []
    for name, row in rows.items():
        if name in figures:
            found = [(corner, value) for corner, (value, _) in figures[name].items() if value is not None]
            absent = [(corner, reason) for corner, (value, reason) in figures[name].items() if value is None]
        else:
            found, absent = values.get(name, []), []
        misses += [f"{name} gave no figure at {corner}: {reason}" for corner, reason in absent]
        if not found:
            reason = items.get(name, {}).get("text") or notes.get(name) or "no value"
            lines.append(f"| {row.get('about', name)} | {limit_text(row)} | | {row.get('unit', '')} | | | | not measured |")
            if not absent:
                misses.append(f"{name}: {reason.removeprefix('not measured: ')}")
            continue
        outside = [(where, value) for where, value in found if not within(row, value)]
        if row.get("max") is not None:
            worst = max(found, key=lambda entry: entry[1])
        elif row.get("min") is not None:
            worst = min(found, key=lambda entry: entry[1])
        else:
            worst = max(found, key=lambda entry: entry[1])
        status = "reported" if row.get("stretch") and not outside else ("missed" if outside else "met")
        if row.get("stretch") and outside:
            status = "missed (stretch)"
        if absent:
            status += f", no figure at {len(absent)} of {len(absent) + len(found)}"
        least, greatest = min(value for _, value in found), max(value for _, value in found)
        if row.get("stretch") and row.get("min") is None and row.get("max") is None:
            worst = ("", None)
        shown = number(worst[1]) if worst[1] is not None else ""
        lines.append(f"| {row.get('about', name)} | {limit_text(row)} | {shown} | {row.get('unit', '')} | {worst[0]} | "
                     f"{number(least)} | {number(greatest)} | {status} |")
        misses += [f"{name} at {where}: {number(value)} {row.get('unit', '')}, {limit_text(row)}" for where, value in outside]
    goals = {name: value for name, value in report.get("figures", {}).items() if name.startswith("goal")}
    for name, value in goals.items():
        lines.append(f"| {name} | at least 4 | {number(value)} | | ss_cold, ff_hot | | | {'met' if value >= 4 else 'missed'} |")

    # Every figure of a row at every corner
    lines += ["", "## Figures by corner", "",
              "Nominal die; start-up after a 1 us supply ramp. Each figure is the one signoff judged, or where signoff",
              "judged none for the row (a run failed elsewhere) the one that the corner's own run printed; \"none\" marks a",
              "corner whose run gave no figure, named under Misses.", "",
              "| corner | " + " | ".join(heading for _, heading in COLUMNS) + " |",
              "|---" * (len(COLUMNS) + 1) + "|"]
    for corner in corners:
        cells = []
        for name, _ in COLUMNS:
            if corner["name"] not in figures.get(name, {}):
                cells.append("")
                continue
            value, _ = figures[name][corner["name"]]
            cells.append(number(value) if value is not None else "none")
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")

    # Mismatch samples, as the runs that converged printed them
    lines += ["", "## Mismatch samples", "",
              "30 fixed seeds at each corner (`cal`). A row with samples is judged only when every run gives a value, so",
              "where a run failed the figures below are those printed by the runs that converged, read from their logs,",
              "and signoff judged none of them.", "",
              "| corner | runs | failed | worst residual mV | sigma Vref after cal mV | sigma Vref before mV | sigma raw offset mV | least trim half-range mV |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, runs in samples.items():
        good = [run for run in runs.values() if run is not None]
        bad = sorted(number for number, run in runs.items() if run is None)
        if len(good) < 2:
            lines.append(f"| {corner} | {len(runs)} | {len(bad)} | | | | | |")
            continue
        cells = [max(run["offset_residual_mv"] for run in good), statistics.stdev(run["vref_cal_mv"] for run in good),
                 statistics.stdev(run["vref_raw_mv"] for run in good), statistics.stdev(run["offset_raw_mv"] for run in good),
                 min(run["trim_half_range_mv"] for run in good)]
        failed = f"{len(bad)} (sample{'s' if len(bad) > 1 else ''} {', '.join(map(str, bad))})" if bad else "0"
        lines.append(f"| {corner} | {len(runs)} | {failed} | " + " | ".join(number(cell) for cell in cells) + " |")
        misses += [f"cal at {corner} sample {sample}: the run failed ({fault})" for sample, fault in
                   ((sample, faults.get((corner, sample), "no value")) for sample in bad)]

    # Saturation margins
    lines += ["", "## Saturation margins", "",
              "Vsd less Vdsat at 1.08 V with vddd and the pins tied high at 1.08 V, in mV (`benches/margins.sp`, schematic).",
              "Every source, cascode and tail must keep 100 mV.", "",
              "| corner | " + " | ".join(heading for _, heading in DEVICES) + " |", "|---" * (len(DEVICES) + 1) + "|"]
    for corner in corners:
        found = margins.get(corner["name"])
        if found is None:
            lines.append(f"| {corner['name']} | " + " | ".join("" for _ in DEVICES) + " |")
            misses.append(f"margins at {corner['name']}: no run")
            continue
        lines.append(f"| {corner['name']} | " + " | ".join(f"{found[device]:.0f}" for device, _ in DEVICES) + " |")
        misses += [f"margin of the {heading} at {corner['name']}: {found[device]:.1f} mV, at least 100"
                   for device, heading in DEVICES if found[device] < 100]
    if margins:
        corner, device = min(((corner, device) for corner in margins for device, _ in DEVICES), key=lambda pair: margins[pair[0]][pair[1]])
        heading = dict(DEVICES)[device]
        lines += ["", f"The least is {margins[corner][device]:.1f} mV, the {heading} at {corner}."]

    # Misses
    lines += ["", "## Misses", ""]
    failed = [item for check in report.get("checks", {}).values() for item in check.get("items", [])
              if item.get("status") not in ("pass", None) and not item.get("name", "").startswith("pending")]
    misses += [f"{item.get('name')}: {item.get('text', '')}" for item in failed if not any(item.get("name", "") in miss for miss in misses)]
    if misses:
        lines += [f"- {miss}" for miss in dict.fromkeys(misses)]
    else:
        lines.append("None: every row is met at every corner, and every margin is 100 mV or more.")
    return "\n".join(lines) + "\n", misses


def failed_runs(samples, run=RUN):
    """{(corner, sample): ngspice's first error line} for the runs that gave no value."""
    faults = {}
    for corner, runs in samples.items():
        for sample, figures in runs.items():
            if figures is None:
                log = run / f"spec/cal/{corner}_sample_{sample}/run.log"
                errors = re.findall(r"^Error: (.*)$", log.read_text(), re.M) if log.is_file() else ["no log"]
                faults[(corner, sample)] = errors[0] if errors else "no value printed"
    return faults


def elapsed():
    """Minutes between the stamps that make crossings leaves."""
    try:
        start, end = (int(path.read_text().split()[0]) for path in STAMPS)
    except (OSError, ValueError, IndexError):
        raise ReportError(f"{STAMPS[0]} and {STAMPS[1]} must hold the run's start and end; run make crossings") from None
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise ReportError("git could not name the commit that was run")
    return f"{(end - start) / 60:.0f} minutes on commit {commit.stdout.strip()},"


def main():
    try:
        minutes = elapsed()
        config, locked = load_toml(CONFIG), load_toml(LOCKED)
        kept = check_rows(config, locked)
        print(f"reading {RUN / 'report.json'} and {RUN / 'spec/values.csv'}")
        report_path = RUN / "report.json"
        if not report_path.is_file():
            raise ReportError(f"{report_path}: no such file; run make crossings first")
        report = json.loads(report_path.read_text())
        values = read_values(RUN / "spec/values.csv")
        print(f"reading the margins in {MARGINS}")
        margins = read_margins([corner["name"] for corner in config["corner"]])
        sampled = sorted({name for row in config["spec"] if row.get("samples") for name in row.get("corners", [])})
        print(f"reading the cal samples at {', '.join(sampled)}")
        samples = read_samples(sampled)
        faults = failed_runs(samples)
        figures = figures_by_corner(config, values, RUN / "spec")
        text, misses = page(config, report, values, figures, margins, samples, faults, kept, minutes)
    except (ReportError, json.JSONDecodeError) as error:
        print(f"Error: {error}")
        return 1
    PAGE.write_text(text)
    print(f"wrote {PAGE} with {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Operating points that ngspice finds only by its transient fallback count only when checked."""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rundeck  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = ROOT / "tests/cases/op_fallback.sp"
CHECKED = ROOT / "tests/cases/op_fallback_checked.sp"
SLOW = ROOT / "tests/cases/op_fallback_slow.sp"

# A running-state deck of a command bench at tt, as ngspice 45 logged it (abridged)
CONVERGED = """
Note: No compatibility mode selected!
Circuit: ORTAB start-up: running state
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
offset_raw_mv = -1.059400e-01
Note: Starting source stepping
Note: Source stepping completed
vref_dc = 4.486700e-01
residual_dc_mv = 3.957400e-02
supply_dc_ua = 2.179000e+01
Note: Simulation executed from .control section
"""

FELL_BACK = CONVERGED.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n"
                              "Note: Transient op started\nNote: Transient op finished successfully\n")


CHECKED_FALLBACK = FELL_BACK.replace("supply_dc_ua = 2.179000e+01\n",
                                     "supply_dc_ua = 2.179000e+01\nop_drift_uv = 7.0e+00\n")


def project_init():
    """The .spiceinit lines that signoff adds for this project."""
    config = tomllib.loads((ROOT / "signoff/ortab.toml").read_text())
    return config["spice"]["init"]


def run_deck(folder, init, deck=DECK):
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set numdgt=10", *init]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "op_fallback.log").write_text(output)
    return done.returncode, output


def true_solution():
    """The node voltage where the deck's currents balance, by bisection on the far branch."""
    def excess(v):
        return 10e-3 * (v / 0.1) * math.exp(1 - v / 0.1) + 20e-3 * (1 + math.tanh((v - 0.8) / 10e-3)) - 15e-3
    low, high = 0.7, 0.9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return low


def test_canned_log_passes_without_fallback():
    rundeck.check_output("running", CONVERGED)


def test_canned_log_with_unchecked_fallback_fails():
    with pytest.raises(MeasureError, match="unchecked"):
        rundeck.check_output("running", FELL_BACK)


def test_canned_log_with_checked_fallback_passes_and_a_large_drift_fails():
    rundeck.check_output("running", CHECKED_FALLBACK)
    with pytest.raises(MeasureError, match="not settled"):
        rundeck.check_output("running", CHECKED_FALLBACK.replace("op_drift_uv = 7.0e+00", "op_drift_uv = 4.0e+01"))
    with pytest.raises(MeasureError, match="not a number"):
        rundeck.check_output("running", CHECKED_FALLBACK.replace("op_drift_uv = 7.0e+00", "op_drift_uv = nan"))


def test_worst_drift_is_taken_in_either_order():
    both = CHECKED_FALLBACK.replace("op_drift_uv = 7.0e+00", "op_drift_uv = 3.0e+00\nop_drift_uv = 3.0e+01")
    with pytest.raises(MeasureError, match="not settled"):
        rundeck.check_output("running", both)
    both = CHECKED_FALLBACK.replace("op_drift_uv = 7.0e+00", "op_drift_uv = 3.0e+01\nop_drift_uv = 3.0e+00")
    with pytest.raises(MeasureError, match="not settled"):
        rundeck.check_output("running", both)


def test_unfinished_source_stepping_fails_unless_checked():
    cut = CONVERGED.replace("Note: Source stepping completed\n", "")
    with pytest.raises(MeasureError, match="unchecked"):
        rundeck.check_output("running", cut)


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        rundeck.check_output("empty", "")
    with pytest.raises(MeasureError):
        rundeck.check_output("garbled", "\x00\x17vref_dc = 0.45\n")
    with pytest.raises(MeasureError):
        rundeck.check_log(tmp_path / "absent.log")
    log = tmp_path / "cut.log"
    log.write_text(CONVERGED[:CONVERGED.index("Doing")])
    with pytest.raises(MeasureError):
        rundeck.check_log(log)


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_project_fallback_is_a_long_power_up():
    found = [re.fullmatch(r"optran\s+1\s+0\s+1\s+(\S+)\s+(\S+)\s+0", line.strip()) for line in project_init()]
    found = [match for match in found if match]
    assert len(found) == 1
    step, total = (seconds(value) for value in found[0].groups())
    assert 0 < step <= 1e-6 and total >= 100e-6


def test_tiny_deck_really_falls_back_and_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for this test")

    # Run the deck as ngspice comes: the fallback prints a figure and no error
    print(f"running {DECK.name} with ngspice's own settings")
    returncode, output = run_deck(tmp_path / "plain", [])
    assert returncode == 0
    assert "Transient op finished successfully" in output
    printed = float(re.search(r"^v\(n\) = (\S+)", output, re.M)[1])
    print(f"fallback printed v(n) = {printed:.6f} V; the operating point is {true_solution():.6f} V")
    with pytest.raises(MeasureError, match="unchecked"):
        rundeck.check_log(tmp_path / "plain/op_fallback.log")

    # Run it with the project's settings: the fallback runs, and an unchecked point still fails
    print(f"running {DECK.name} with the project's .spiceinit lines {project_init()}")
    returncode, output = run_deck(tmp_path / "project", project_init())
    assert "Transient op finished successfully" in output
    with pytest.raises(MeasureError, match="unchecked"):
        rundeck.check_log(tmp_path / "project/op_fallback.log")


def bounded_solution():
    """Where the checked decks' currents balance: 15 mA against the tanh branch near 0.8 V."""
    def excess(v):
        return 10e-3 * math.exp(-((v - 0.1) / 0.05) ** 2) + 20e-3 * (1 + math.tanh((v - 0.8) / 50e-3)) - 15e-3
    low, high = 0.6, 0.9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return low


def test_checked_fallback_lands_on_the_solution_and_an_unsettled_one_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for this test")

    print(f"running {CHECKED.name}: a settled fallback, repeated")
    returncode, output = run_deck(tmp_path / "checked", project_init(), CHECKED)
    assert returncode == 0 and "Transient op finished successfully" in output
    printed = float(re.search(r"^v\(n\) = (\S+)", output, re.M)[1])
    print(f"checked fallback printed v(n) = {printed:.6f} V; the operating point is {bounded_solution():.6f} V")
    assert abs(printed - bounded_solution()) < 10e-6
    rundeck.check_log(tmp_path / "checked/op_fallback.log")

    print(f"running {SLOW.name}: a fallback that has not settled in 200 us")
    returncode, output = run_deck(tmp_path / "slow", project_init(), SLOW)
    with pytest.raises(MeasureError, match="not settled"):
        rundeck.check_log(tmp_path / "slow/op_fallback.log")

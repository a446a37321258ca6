"""Operating points that ngspice finds only by its transient fallback must fail every DC bench."""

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


def project_init():
    """The .spiceinit lines that signoff adds for this project."""
    config = tomllib.loads((ROOT / "signoff/ortab.toml").read_text())
    return config["spice"]["init"]


def run_deck(folder, init):
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=120)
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


def test_canned_log_with_fallback_fails():
    with pytest.raises(MeasureError, match="Transient op|stepping failed"):
        rundeck.check_output("running", FELL_BACK)


def test_unfinished_source_stepping_fails():
    cut = CONVERGED.replace("Note: Source stepping completed\n", "")
    with pytest.raises(MeasureError, match="source stepping"):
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


def test_project_switches_the_fallback_off():
    assert any(re.fullmatch(r"optran\s+1\s+0\s+1\s+0(\.0*)?\s+\S+\s+0", line.strip()) for line in project_init())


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
    with pytest.raises(MeasureError, match="stepping failed|Transient op"):
        rundeck.check_log(tmp_path / "plain/op_fallback.log")

    # Run it with the project's settings: ngspice stops on the failed operating point
    print(f"running {DECK.name} with the project's .spiceinit lines {project_init()}")
    returncode, output = run_deck(tmp_path / "project", project_init())
    assert "Transient op" not in output
    assert re.search(r"^Error: The operating point could not be simulated", output, re.M)
    assert not re.search(r"^v\(n\) = ", output, re.M)
    with pytest.raises(MeasureError):
        rundeck.check_log(tmp_path / "project/op_fallback.log")

"""The calibration logic in ngspice through d_cosim: two searches of known answer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_logic_lands_on_known_codes_and_stops_its_clock():
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is needed for this test")
    if not (ROOT / "build/logic/ortab_cal_cosim.so").is_file():
        pytest.fail("build/logic/ortab_cal_cosim.so is missing: run make logic first")
    print("running signoff sim signoff/ortab.toml logic_cosim --corner tt")
    done = subprocess.run(["signoff", "sim", "signoff/ortab.toml", "logic_cosim", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])
    assert done.returncode == 0
    line = next((text for text in done.stdout.splitlines() if text.startswith("logic_cosim tt:")), None)
    assert line, "the bench printed no figures"
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", line)}
    assert figures["trim_code"] == 45
    assert figures["trim_code_rerun"] == 18
    assert figures["toggles_after_ready"] == 0
    assert figures["clock_edges_after_ready"] == 0
    assert figures["eq_pulses"] == 6
    assert figures["cal_width_us"] == pytest.approx(24, abs=0.1)
    assert figures["settle_us"] == pytest.approx(32, abs=0.1)

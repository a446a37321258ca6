"""The calibration transient at the three corners: every decision right and inside its window.

A case at code c or c + 1 whose DC margin is under a quarter of the step between them is too close
to the threshold for the 2 us window to be held to the DC replay's sign (design review R11); a wrong
decision there is printed as a listed miss and does not fail the test.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_decisions_are_right_and_in_time(corner):
    if not shutil.which("signoff"):
        pytest.fail("signoff is needed for this test")
    print(f"running signoff sim signoff/ortab.toml caltran --corner {corner}")
    done = subprocess.run(["signoff", "sim", "signoff/ortab.toml", "caltran", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    log = ROOT / "build/signoff/ortab.sim.caltran/spec/caltran" / corner / "run.log"
    figures = {name: float(value) for name, value in
               re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.e]+)\s*$", log.read_text(), re.MULTILINE)}
    shown = ("trim_code", "wrong_decisions", "s2in_ld1_mv", "ld1_at_c", "s2in_at_c", "ld2_at_c",
             "ld1_at_c1", "s2in_at_c1", "ld2_at_c1")
    print(", ".join(f"{name} = {figures[name]:.5g}" for name in shown if name in figures))
    decisions = {name: value for name, value in figures.items() if name.startswith("decision_us_at_")}
    print(", ".join(f"{name} = {value:.3g}" for name, value in sorted(decisions.items())))
    step = abs(figures["margin_c_mv"] - figures["margin_c1_mv"])
    margins = {"wrong_up_75": None, "wrong_dn_85": None, "wrong_up_05": figures["margin_c_mv"],
               "wrong_dn_05": figures["margin_c1_mv"], "wrong_up_05b": figures["margin_c_mv"]}
    print(f"margin_c_mv = {figures['margin_c_mv']:.4g}, margin_c1_mv = {figures['margin_c1_mv']:.4g}")
    judged = []
    for case, margin in margins.items():
        marginal = margin is not None and abs(margin) < step / 4
        if marginal and figures[case]:
            print(f"listed miss: {case} at {margin:.3g} mV from the threshold, under a quarter step of {step:.3g} mV")
        elif not marginal:
            judged.append(figures[case])
    assert sum(judged) == 0
    assert figures["wrong_decisions"] == sum(figures[case] for case in margins)
    assert len(decisions) == 5
    # The comparator is read 2 us after the equaliser lets go
    assert max(decisions.values()) < 2.0
    assert abs(figures["s2in_ld1_mv"]) <= 10

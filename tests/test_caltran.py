"""The calibration transient's judge on logs of known answer."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import caltran  # noqa: E402


def judged(name):
    print(f"judging {name}")
    return caltran.judge(caltran.read_figures(CASES / name, caltran.NEEDED))


def edited(tmp_path, name, changes):
    """A copy of a case log with some figures given new values."""
    lines = []
    for line in (CASES / name).read_text().splitlines():
        figure = line.split("=")[0].strip()
        lines.append(f"{figure} = {changes[figure]}" if figure in changes else line)
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_right_decisions_give_zero_and_the_slowest_time():
    wrong, slowest, misses = judged("caltran_right.log")
    assert (wrong, misses) == (0, [])
    assert slowest == pytest.approx(1.62)


def test_slowest_decision_is_found_in_either_order(tmp_path):
    path = edited(tmp_path, "caltran_right.log", {"decision_us_at_40": "0.02", "decision_us_at_80": "1.62"})
    assert caltran.judge(caltran.read_figures(path, caltran.NEEDED))[1] == pytest.approx(1.62)


def test_case_within_a_quarter_step_is_a_listed_miss():
    # margin 0.03 mV of a 0.15 mV step: inside a quarter step (0.0375), outside an eighth
    wrong, slowest, misses = judged("caltran_listed_miss.log")
    assert wrong == 0
    assert len(misses) == 1 and "wrong_up_05" in misses[0]


def test_wrong_decisions_outside_the_band_count():
    # wrong_dn_85 has no margin, wrong_up_05b lies 0.06 mV out on a 0.18 mV step: outside a
    # quarter step (0.045), inside half of one
    wrong, slowest, misses = judged("caltran_wrong.log")
    assert (wrong, misses) == (2, [])


def test_margins_of_either_sign_give_the_same_band(tmp_path):
    path = edited(tmp_path, "caltran_listed_miss.log", {"margin_c_mv": "-0.03", "margin_c1_mv": "0.12"})
    wrong, slowest, misses = caltran.judge(caltran.read_figures(path, caltran.NEEDED))
    assert wrong == 0 and len(misses) == 1


def test_garbled_figure_fails():
    with pytest.raises(caltran.JudgeError, match="not finite"):
        judged("caltran_garbled.log")


@pytest.mark.parametrize("changes, message", [
    ({"wrong_decisions": "0"}, "not the sum"),
    ({"wrong_up_75": "2"}, "no flag"),
    ({"decision_us_at_50": "-1"}, "negative"),
    ({"margin_c1_mv": "0.06"}, "equal"),
    ({"margin_c_mv": "4.2.1"}, "not a number"),
])
def test_inconsistent_log_fails(tmp_path, changes, message):
    path = edited(tmp_path, "caltran_wrong.log", changes)
    with pytest.raises(caltran.JudgeError, match=message):
        caltran.judge(caltran.read_figures(path, caltran.NEEDED))


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in (CASES / "caltran_right.log").read_text().splitlines()
                              if not line.startswith("decision_us_at_60")) + "\n")
    with pytest.raises(caltran.JudgeError, match="decision_us_at_60"):
        caltran.read_figures(path, caltran.NEEDED)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "caltran_right.log").read_text() + "wrong_up_75 = 1.000000e+00\n")
    with pytest.raises(caltran.JudgeError, match="printed with 2 values"):
        caltran.read_figures(path, caltran.NEEDED)


def test_missing_log_fails_the_run(tmp_path, capsys):
    assert caltran.main([str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_run_prints_the_judged_figures(tmp_path, capsys):
    shutil.copy(CASES / "caltran_listed_miss.log", tmp_path / "run.log")
    assert caltran.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "listed miss: wrong_up_05" in out
    assert "judged_wrong_decisions = 0" in out
    assert "decision_max_us = 1.62" in out

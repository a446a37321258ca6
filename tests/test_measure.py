"""Tests of the bench measurements."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
import measure as m  # noqa: E402


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.45 * (1 - np.exp(-time / 10e-6))
    settle = m.settle_time(time, value, 0.45, 0.01)
    print(f"settle {settle * 1e6:.2f} us, expected {10 * math.log(100):.2f} us")
    assert settle == pytest.approx(10e-6 * math.log(100), rel=0.01)


def test_settle_time_fails_on_dead_output():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(m.MeasureError):
        m.settle_time(time, np.zeros_like(time), 0.45)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 100e-6, 101)
    value = np.full_like(time, 0.45)
    value[60] = 0.40
    assert m.settle_time(time, value, 0.45) == pytest.approx(61e-6)


def test_end_error_pct_known_answer_and_both_signs():
    # 4.5 mV off a 0.45 V running state is 1 %, above or below it
    assert m.end_error_pct(0.4545, 0.45) == pytest.approx(1.0)
    assert m.end_error_pct(0.4455, 0.45) == pytest.approx(1.0)
    # a dead reference at 0 V is 100 % off, not near zero
    assert m.end_error_pct(0.0, 0.45) == pytest.approx(100.0)


def test_end_error_pct_refuses_a_missing_running_state():
    with pytest.raises(m.MeasureError):
        m.end_error_pct(0.45, 0.0)
    with pytest.raises(m.MeasureError):
        m.end_error_pct(0.45, -0.45)
    with pytest.raises(m.MeasureError):
        m.end_error_pct(float("nan"), 0.45)


def test_core_share_known_answer_and_sign():
    # 1.2 mV across R2 against 24 mV running is 5 %; a reversed drop keeps its sign
    assert m.core_share_pct(1.2, 24.0) == pytest.approx(5.0)
    assert m.core_share_pct(-1.2, 24.0) == pytest.approx(-5.0)
    assert m.core_share_pct(24.0, 1.2) == pytest.approx(2000.0)


def test_core_share_refuses_a_dead_or_missing_running_state():
    for running in (0.0, -24.0, float("nan")):
        with pytest.raises(m.MeasureError):
            m.core_share_pct(1.2, running)
    with pytest.raises(m.MeasureError):
        m.core_share_pct(float("nan"), 24.0)


def test_settled_gives_the_time_or_none_with_a_reason(capsys):
    time = np.linspace(0, 100e-6, 10001)
    value = 0.45 * (1 - np.exp(-time / 10e-6))
    assert m.settled(time, value, 0.45) == pytest.approx(10e-6 * math.log(100), rel=0.01)
    assert m.settled(time, np.zeros_like(time), 0.45) is None
    assert "never reached" in capsys.readouterr().out


def test_rise_time_interpolates_and_catches_a_missing_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert m.rise_time(time, [0, 0, 1.2, 1.2], 0.6) == pytest.approx(1.5)
    assert m.rise_time(time, [0, 0, 0, 1.2], 0.6) == pytest.approx(2.5)
    with pytest.raises(m.MeasureError):
        m.rise_time(time, [0, 0.1, 0.2, 0.3], 0.6)


def test_average_of_a_ramp_and_a_window_outside():
    time = np.linspace(0, 10, 11)
    assert m.average(time, 2 * time, 2, 4) == pytest.approx(6.0)
    with pytest.raises(m.MeasureError):
        m.average(time, time, 5, 12)


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(1, 8, 561)
    gain = m.two_pole(frequency, 2000, 1e3, 300e3)
    phase_margin, gain_margin, crossover = m.margins(frequency, gain)
    expected = m.two_pole_phase_margin(2000, 1e3, 300e3)
    print(f"PM {phase_margin:.2f} deg, expected {expected:.2f}; crossover {crossover:.4g} Hz")
    assert phase_margin == pytest.approx(expected, abs=0.5)
    # by hand: |T| = 1 near 746 kHz, PM = 90 - atan(746/300) = 21.9 deg
    assert 21 < phase_margin < 23
    assert crossover == pytest.approx(746e3, rel=0.02)
    assert gain_margin > 60


def test_margins_of_a_three_pole_loop_has_finite_gain_margin():
    frequency = np.logspace(1, 9, 801)
    gain = np.array(m.two_pole(frequency, 1000, 1e3, 1e6)) / (1 + 1j * frequency / 2e6)
    phase_margin, gain_margin, _ = m.margins(frequency, gain)
    # -180 deg where f^2 = p2 p3 + p1 (p2 + p3); |T| there is A0 p1 (p2 + p3) / (p2 p3 + ...)
    f180 = math.sqrt(1e6 * 2e6 + 1e3 * 3e6)
    level = abs(1000 / ((1 + 1j * f180 / 1e3) * (1 + 1j * f180 / 1e6) * (1 + 1j * f180 / 2e6)))
    assert gain_margin == pytest.approx(-20 * math.log10(level), abs=0.2)
    assert phase_margin < 90


def test_margins_refuses_a_positive_loop_and_a_short_sweep():
    frequency = np.logspace(1, 8, 101)
    gain = -np.array(m.two_pole(frequency, 2000, 1e3, 300e3))
    with pytest.raises(m.MeasureError):
        m.margins(frequency, gain)
    with pytest.raises(m.MeasureError):
        m.margins(frequency[:40], m.two_pole(frequency[:40], 2000, 1e3, 300e3))


def test_dc_gain_of_a_two_pole_loop():
    frequency = np.logspace(1, 8, 561)
    # 2000 is 66.02 dB; 500 (a factor of 4 lower) is 53.98 dB
    assert m.dc_gain_db(frequency, m.two_pole(frequency, 2000, 1e3, 300e3)) == pytest.approx(66.02, abs=0.01)
    assert m.dc_gain_db(frequency, m.two_pole(frequency, 500, 1e3, 300e3)) == pytest.approx(53.98, abs=0.01)


def test_dc_gain_refuses_a_sweep_above_the_first_pole_and_a_positive_loop():
    frequency = np.logspace(1, 8, 561)
    with pytest.raises(m.MeasureError):
        m.dc_gain_db(frequency, m.two_pole(frequency, 2000, 20.0, 300e3))
    with pytest.raises(m.MeasureError):
        m.dc_gain_db(frequency, -np.array(m.two_pole(frequency, 2000, 1e3, 300e3)))
    with pytest.raises(m.MeasureError):
        m.dc_gain_db(frequency[:20], m.two_pole(frequency[:20], 2000, 1e3, 300e3))


def test_tian_probe_on_a_known_loop(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for this test")
    deck = ROOT / "tests/cases/loop_two_pole.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    phase_margin, gain_margin, crossover = loopgain.loop_margins(tmp_path / "loop_two_pole.txt")
    expected = m.two_pole_phase_margin(2000, 1e3, 300e3)
    print(f"Tian PM {phase_margin:.2f} deg, expected {expected:.2f}; crossover {crossover:.4g} Hz")
    assert phase_margin == pytest.approx(expected, abs=1.0)
    assert crossover == pytest.approx(746e3, rel=0.02)
    # A0 = 100 * 20 * 1 = 2000, 66.02 dB
    level = m.dc_gain_db(*loopgain.loop_gain(tmp_path / "loop_two_pole.txt"))
    print(f"Tian DC gain {level:.3f} dB, expected 66.02 dB")
    assert level == pytest.approx(66.02, abs=0.05)


def test_garbled_loop_file_fails(tmp_path):
    bad = tmp_path / "stab_run.txt"
    bad.write_text(" 1e1 1 0 0 0 1 0 0 0\n 1e2 1 0 0 0 x 0 0 0\n")
    with pytest.raises(m.MeasureError):
        loopgain.loop_margins(bad)
    with pytest.raises(m.MeasureError):
        loopgain.loop_margins(tmp_path / "absent.txt")


def test_post_script_fails_without_its_files(tmp_path, capsys):
    assert loopgain.main([str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out

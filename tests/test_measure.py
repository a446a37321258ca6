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


# Supply step: two edges, each a dip or bump that decays back to the level before it
def step_wave(first_mv, second_mv, tau=2e-6):
    time = np.linspace(0, 60e-6, 60001)
    value = np.full_like(time, 0.45)
    for start, peak in ((10e-6, first_mv), (35e-6, second_mv)):
        after = time >= start
        value[after] += peak * 1e-3 * np.exp(-(time[after] - start) / tau)
    return time, value


def test_step_response_known_peak_sign_and_settling():
    time, value = step_wave(-60, 0)
    peak, settle = m.step_response(time, value, 10e-6, 35e-6, 1e-3)
    # -60 mV decaying with 2 us reaches 1 mV after 2 us * ln 60
    print(f"peak {peak * 1e3:.3f} mV, settle {settle * 1e6:.3f} us")
    assert peak == pytest.approx(-60e-3, rel=1e-3)
    assert settle == pytest.approx(2e-6 * math.log(60), rel=1e-2)


def test_worst_step_picks_the_worse_edge_in_either_order():
    for first, second in ((-60, 20), (20, -60)):
        time, value = step_wave(first, second)
        peak, settle = m.worst_step(time, value, [(10e-6, 35e-6), (35e-6, 60e-6)], 1e-3)
        assert peak == pytest.approx(60e-3, rel=1e-3)
        assert settle == pytest.approx(2e-6 * math.log(60), rel=1e-2)
    # different time constants: the slower edge sets the settling, the larger one the peak
    time, value = step_wave(-10, 0)
    value[time >= 35e-6] += 5e-3 * np.exp(-(time[time >= 35e-6] - 35e-6) / 4e-6)
    peak, settle = m.worst_step(time, value, [(10e-6, 35e-6), (35e-6, 60e-6)], 1e-3)
    assert peak == pytest.approx(10e-3, rel=1e-3)
    assert settle == pytest.approx(4e-6 * math.log(5), rel=1e-2)


def test_step_response_fails_when_it_never_settles_or_has_no_data():
    time, value = step_wave(-60, 0, tau=50e-6)
    with pytest.raises(m.MeasureError):
        m.step_response(time, value, 10e-6, 35e-6, 1e-3)
    with pytest.raises(m.MeasureError):
        m.step_response(time, value, 50e-6, 80e-6, 1e-3)
    with pytest.raises(m.MeasureError):
        m.step_response(time[:10], value[:5], 0, 1e-9, 1e-3)
    garbled = value.copy()
    garbled[20000] = np.nan
    with pytest.raises(m.MeasureError):
        m.step_response(time, garbled, 10e-6, 35e-6, 1e-3)
    with pytest.raises(m.MeasureError):
        m.worst_step(time, value, [], 1e-3)


# A flag on a supply that dips: high is above half of the instantaneous supply
def flag_wave():
    time = np.linspace(0, 100e-6, 10001)
    supply = np.where((time > 40e-6) & (time < 60e-6), 0.7, 1.2)
    flag = np.zeros_like(time)
    flag[(time > 10e-6) & (time < 20e-6)] = 1
    flag[(time > 30e-6) & (time < 70e-6)] = 1
    flag[time > 80e-6] = 1
    return time, flag * supply, supply


def test_crossings_counts_rises_and_falls_against_a_moving_threshold():
    time, flag, supply = flag_wave()
    # the flag follows the dipping supply, so against half of it there is no edge in the dip
    assert m.crossings(time, flag, supply / 2, 0, 100e-6) == (3, 2)
    assert m.crossings(time, flag, supply / 2, 35e-6, 65e-6) == (0, 0)
    # against a fixed 0.8 V the dip reads as a fall and a rise
    assert m.crossings(time, flag, 0.8, 35e-6, 65e-6) == (1, 1)
    # an inverted flag swaps them
    assert m.crossings(time, supply - flag, supply / 2, 0, 100e-6) == (2, 3)


def test_extra_edges_counts_every_fall_and_each_rise_after_the_first():
    time, flag, supply = flag_wave()
    assert m.extra_edges(time, flag, supply / 2, 0, 25e-6) == 1
    assert m.extra_edges(time, flag, supply / 2, 0, 100e-6) == 4
    assert m.extra_edges(time, flag, supply / 2, 15e-6, 100e-6) == 3
    assert m.extra_edges(time, flag, supply / 2, 25e-6, 100e-6) == 2
    one_rise = (time > 50e-6).astype(float) * supply
    assert m.extra_edges(time, one_rise, supply / 2, 0, 100e-6) == 0


def test_first_crossing_known_times_in_both_directions():
    time, flag, supply = flag_wave()
    assert m.first_crossing(time, flag, supply / 2, 25e-6, rising=True) == pytest.approx(30e-6, abs=0.02e-6)
    assert m.first_crossing(time, flag, supply / 2, 25e-6, rising=False) == pytest.approx(70e-6, abs=0.02e-6)
    ramp = np.linspace(0, 1, time.size)
    assert m.first_crossing(time, ramp, 0.25, 0, rising=True) == pytest.approx(25e-6, rel=1e-6)
    assert m.first_crossing(time, 1 - ramp, 0.25, 0, rising=False) == pytest.approx(75e-6, rel=1e-6)


def test_crossing_measures_fail_on_missing_or_garbled_input():
    time, flag, supply = flag_wave()
    with pytest.raises(m.MeasureError):
        m.first_crossing(time, flag, supply / 2, 85e-6, rising=False)
    with pytest.raises(m.MeasureError):
        m.crossings(time, flag, supply / 2, 50e-6, 150e-6)
    with pytest.raises(m.MeasureError):
        m.crossings(time, flag[:-1], supply / 2, 0, 50e-6)
    with pytest.raises(m.MeasureError):
        m.crossings(time, flag, np.full_like(time, np.nan), 0, 50e-6)
    with pytest.raises(m.MeasureError):
        m.extra_edges([], [], 0.6, 0, 1e-6)


def test_ready_while_lost_counts_only_the_overlap():
    # Vref 0.45 V leaves its 1 % band from 10 to 30 us; ready is high up to 17 us
    time = np.linspace(0, 50e-6, 5001)
    vref = np.where((time > 10e-6) & (time < 30e-6), 0.40, 0.45)
    ready = np.where(time < 17e-6, 1.2, 0.0)
    lost = m.ready_while_lost(time, vref, ready, 0.6, 0.45, 0.01, 0, 50e-6)
    assert lost == pytest.approx(7e-6, abs=2e-8)


def test_ready_while_lost_is_zero_when_ready_falls_first_or_vref_holds():
    time = np.linspace(0, 50e-6, 5001)
    vref = np.where((time > 10e-6) & (time < 30e-6), 0.40, 0.45)
    ready_low = np.where(time < 5e-6, 1.2, 0.0)
    assert m.ready_while_lost(time, vref, ready_low, 0.6, 0.45, 0.01, 0, 50e-6) == 0
    # 0.5 % off is inside the band: ready high throughout is right
    held = np.full_like(time, 0.45 * 0.995)
    assert m.ready_while_lost(time, held, np.full_like(time, 1.2), 0.6, 0.45, 0.01, 0, 50e-6) == 0


def test_ready_while_lost_reads_a_moving_threshold_and_either_sign():
    # Vref 2 % high from 0 to 20 us; ready at 0.4 V is high against half of a 0.4 V supply
    time = np.linspace(0, 40e-6, 4001)
    vref = np.where(time < 20e-6, 0.459, 0.45)
    supply = np.where(time < 20e-6, 0.4, 1.2)
    ready = supply.copy()
    lost = m.ready_while_lost(time, vref, ready, supply / 2, 0.45, 0.01, 0, 40e-6)
    assert lost == pytest.approx(20e-6, abs=2e-8)
    # against a fixed 0.6 V threshold the same ready reads low in the dip
    assert m.ready_while_lost(time, vref, ready, 0.6, 0.45, 0.01, 0, 40e-6) == 0


def test_ready_while_lost_refuses_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasureError):
        m.ready_while_lost(time, np.full(11, 0.45), np.ones(10), 0.6, 0.45, 0.01, 0, 1e-6)
    with pytest.raises(m.MeasureError):
        m.ready_while_lost(time, np.full(11, np.nan), np.ones(11), 0.6, 0.45, 0.01, 0, 1e-6)
    with pytest.raises(m.MeasureError):
        m.ready_while_lost(time, np.full(11, 0.45), np.ones(11), 0.6, 0.0, 0.01, 0, 1e-6)
    with pytest.raises(m.MeasureError):
        m.ready_while_lost(time, np.full(11, 0.45), np.ones(11), 0.6, 0.45, 0.01, 0, 2e-6)

"""Tests of the command benches' deck running and reading."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rundeck  # noqa: E402
import whole  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_printed_reads_names_and_refuses_missing_ones():
    output = "vref_dc = 4.4812e-01\nresidual_dc_mv = 1.2e-02\nsupply_dc_ua = 21.5\n"
    assert rundeck.printed(output, "supply_dc_ua", "vref_dc") == [21.5, 0.44812]
    with pytest.raises(MeasureError):
        rundeck.printed(output, "offset_raw_mv")


def test_code_bits_both_ends_and_out_of_range():
    assert rundeck.code_bits(45) == [1, 0, 1, 1, 0, 1]
    assert rundeck.code_bits(18) == [0, 1, 0, 0, 1, 0]
    with pytest.raises(MeasureError):
        rundeck.code_bits(64)


def test_final_code_reads_levels_msb_first():
    assert whole.final_code([1.2, 0.0, 1.2, 1.2, 0.0, 1.2], 1.2) == 45
    assert whole.final_code([0.0, 1.2, 0.0, 0.0, 1.2, 0.0], 1.2) == 18
    assert whole.final_code([0.5, 0.7, 0.0, 0.0, 0.0, 0.0], 1.2) == 16


def test_check_output_catches_errors():
    rundeck.check_output("ok", "Doing analysis at TEMP = 27\nvref_dc = 0.45\n")
    with pytest.raises(MeasureError):
        rundeck.check_output("bad", "Error: no such vector v(x)\n")
    with pytest.raises(MeasureError):
        rundeck.check_output("bad", "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(MeasureError):
        rundeck.check_output("bad", "fine\n", returncode=1)


def test_running_state_check_refuses_a_dead_core():
    rundeck.check_running(0.448, 21.0)
    with pytest.raises(MeasureError):
        rundeck.check_running(0.003, 21.0)
    with pytest.raises(MeasureError):
        rundeck.check_running(0.448, 0.2)


def test_setting_needs_signoff_environment():
    with pytest.raises(MeasureError):
        rundeck.Setting({})
    setting = rundeck.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp",
                               "SIGNOFF_VDD": "1.08", "SIGNOFF_TRAMP": "1e-06"})
    assert setting.vddd == pytest.approx(1.08)
    assert float(setting.get("tramp")) == pytest.approx(1e-6)


def test_static_inputs_and_held_code():
    lines = rundeck.static_inputs(63)
    assert "rt5 lt5 vddd 1k" in lines and "rt0 lt0 vddd 1k" in lines
    assert "rt5 lt5 0 1k" in rundeck.static_inputs(0)
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.2"}
    assert rundeck.held_code(rundeck.Setting(environment)) == 32
    assert rundeck.held_code(rundeck.Setting(environment | {"SIGNOFF_TRIM": "63"})) == 63
    with pytest.raises(MeasureError):
        rundeck.held_code(rundeck.Setting(environment | {"SIGNOFF_TRIM": "64"}))

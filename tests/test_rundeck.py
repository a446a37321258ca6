"""Tests of the command benches' deck running and reading."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rundeck  # noqa: E402
import whole  # noqa: E402
from measure import MeasureError  # noqa: E402

TRACE = ROOT / "tests/cases/whole_trace.log"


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


def test_progress_from_a_trace_every_five_microseconds(capsys, monkeypatch):
    # The trace was recorded from a run that stopped at 200 us
    monkeypatch.setattr(whole, "STOP", 200e-6)
    progress = whole.Progress(1.2)
    lines = TRACE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not progress(line)]
    assert progress.shown == 6
    assert capsys.readouterr().out.splitlines() == [
        "whole:   5.0 us of 200 us, ramp   trim 100000",
        "whole:  10.0 us of 200 us, ramp   trim 100000",
        "whole:  85.0 us of 200 us, CAL    trim 010000",
        "whole: 110.0 us of 200 us, SETTLE trim 011111",
        "whole: 140.0 us of 200 us, READY  trim 011111",
        "whole: 200.0 us of 200 us, READY  trim 011111",
    ]

    # The log keeps every line but the trace: the warning, the garbled point and the end
    assert [line.strip() for line in kept] == [
        "Warning: node lcal non-existent in Transient Analysis.",
        "lt2:   1.2.3\x1b[K", "lt1:   1.3906e-09\x1b[K", "lt0:   1.3906e-09\x1b[K", "", "No. of Data Rows : 14478"]


def test_progress_phase_and_code_at_another_supply(capsys):
    # At 1.08 V a level of 0.6 V is above half the logic supply, and a low cal after reset is WAIT
    progress = whole.Progress(1.08)
    block = ["\tExecution trace", "time: 1.2e-04", "lcal: 0.5", "ready: 0.6",
             "lt5: 0.6", "lt4: 0.5", "lt3: 0", "lt2: 1.08", "lt1: 0", "lt0: 0.55"]
    assert all(progress(line) for line in block)
    assert capsys.readouterr().out.strip() == "whole: 120.0 us of 170 us, READY  trim 100101"
    progress = whole.Progress(1.08)
    assert all(progress(line.replace("ready: 0.6", "ready: 0.5")) for line in block)
    assert "WAIT" in capsys.readouterr().out

    # A log without the trace shows nothing and passes every line to the log
    progress = whole.Progress(1.2)
    assert not any(progress(line) for line in ["time: 1e-04", "lcal: 1.2", "No. of Data Rows : 14478"])
    assert progress.shown == 0 and capsys.readouterr().out == ""


def test_progress_phase_after_ready_falls(capsys):
    # READY, then ready low in the brown-out is WAIT again, then CAL and SETTLE of the new search
    progress = whole.Progress(1.2, whole.END)

    def point(time, cal, ready):
        block = ["\tExecution trace", f"time: {time}", f"lcal: {cal}", f"ready: {ready}",
                 "lt5: 1.2", "lt4: 0", "lt3: 0", "lt2: 0", "lt1: 0", "lt0: 0"]
        assert all(progress(line) for line in block)

    point(9e-5, 1.2, 0)
    point(1.6e-4, 0, 1.2)
    point(2.3e-4, 0, 0)
    point(3.2e-4, 1.2, 0)
    point(3.4e-4, 0, 0)
    phases = [line.split(",")[1].split()[0] for line in capsys.readouterr().out.splitlines()]
    assert phases == ["CAL", "READY", "WAIT", "CAL", "SETTLE"]


def test_trace_lines_of_the_deck():
    body = whole.transient_body(rundeck.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".",
                                                  "SIGNOFF_VDD": "1.2"}), whole.STOP)
    lines = body.splitlines()
    trace = lines.index("trace v(lcal) v(ready) v(lt5) v(lt4) v(lt3) v(lt2) v(lt1) v(lt0)")
    assert lines[trace + 1] == "tran 10n 0.00017 0 3e-08"
    assert not any(line.startswith(("stop", "resume")) for line in lines)
    saved = next(line for line in lines if line.startswith("save ")).split()
    assert all(f"v({node})" in saved for node in whole.TRACED)


def test_supplies_step_inside_the_range_on_the_nominal_die_only():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2"}
    assert whole.stepped(rundeck.Setting(environment))
    assert whole.stepped(rundeck.Setting(environment | {"SIGNOFF_SEED": "0"}))
    assert not whole.stepped(rundeck.Setting(environment | {"SIGNOFF_SEED": "3"}))
    with pytest.raises(MeasureError):
        whole.stepped(rundeck.Setting(environment | {"SIGNOFF_SEED": "three"}))

    # 0.12 V toward the middle: down from 1.2 and 1.32 V, up from 1.08 V
    assert whole.step_level(1.2) == pytest.approx(1.08)
    assert whole.step_level(1.32) == pytest.approx(1.2)
    assert whole.step_level(1.08) == pytest.approx(1.2)

    # The stepped deck runs to END with both supplies on the same wave; a sample's deck stops at STOP
    body = whole.transient_body(rundeck.Setting(environment | {"SIGNOFF_VDD": "1.08"}), whole.END)
    lines = body.splitlines()
    assert f"tran 10n {whole.END:g} 0 2e-08" in lines
    vdd = next(line for line in lines if line.startswith("vdd vdd 0 pwl("))
    vddd = next(line for line in lines if line.startswith("vddd vddd 0 pwl("))
    assert vdd[len("vdd vdd"):] == vddd[len("vddd vddd"):]
    levels = [float(word) for word in vdd.split("(")[1].rstrip(")").split()[1::2]]
    assert levels == pytest.approx([0, 1.08, 1.08, 1.2, 1.2, 1.08, 1.08, 0.7, 0.7, 1.08, 1.08, 0, 0, 1.08])
    assert "pwl(0 0 1e-05 1.2)" in whole.transient_body(rundeck.Setting(environment), whole.STOP)


def test_cut_ends_the_measuring_window_on_a_row_at_stop():
    table = np.array([[0, 0.0, 1], [1e-6, 1.0, 1], [3e-6, 3.0, 0], [4e-6, 4.0, 0]])
    window = whole.cut(table, 2e-6)
    assert window[:, 0] == pytest.approx([0, 1e-6, 2e-6])
    assert window[-1, 1:] == pytest.approx([2.0, 0.5])
    assert whole.cut(table, 3e-6)[-1, 1] == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        whole.cut(table, 5e-6)


def test_cpu_seconds_of_a_process():
    assert whole.cpu_seconds(os.getpid()) >= 0
    assert whole.cpu_seconds(None) is None
    assert whole.cpu_seconds(2 ** 30) is None


def fake_ngspice(tmp_path, text, code=0):
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(0o755)
    return binary


def test_run_passes_each_line_to_progress_and_keeps_the_log(tmp_path, monkeypatch, capsys):
    text = "Doing analysis at TEMP = 27\n" + TRACE.read_text() + "vref_dc = 0.448"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, text)}:{os.environ['PATH']}")
    setting = rundeck.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": "1.2"})
    seen = []
    output = rundeck.run(setting, "fake", "title\n.end\n", progress=whole.Progress(1.2))
    printed = capsys.readouterr().out
    assert printed.count("whole: ") == 6 and "fake.sp: ngspice took" in printed
    assert "Execution trace" not in output and "Warning: node lcal" in output
    assert rundeck.printed(output, "vref_dc") == [0.448]
    assert (tmp_path / "fake.log").read_text() == output

    rundeck.run(setting, "fake", "title\n.end\n", progress=lambda line, pid: seen.append(line.strip()))
    assert seen[0] == "Doing analysis at TEMP = 27" and seen[-1] == "vref_dc = 0.448"
    assert "Execution trace" in (tmp_path / "fake.log").read_text()


def test_run_fails_on_an_exit_code_or_a_missing_analysis(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'Doing analysis at TEMP = 27', code=3)}:{os.environ['PATH']}")
    setting = rundeck.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": "1.2"})
    with pytest.raises(MeasureError, match="exited with 3"):
        rundeck.run(setting, "fake", "title\n.end\n")
    (tmp_path / "bin/ngspice").write_text("#!/bin/sh\necho half a log\n")
    with pytest.raises(MeasureError, match="no analysis"):
        rundeck.run(setting, "fake", "title\n.end\n")


def test_traced_deck_runs_without_a_terminal_type(tmp_path, monkeypatch):
    # ngspice's trace crashed (exit 139) with TERM unset before run() gave it one
    monkeypatch.delenv("TERM", raising=False)
    setting = rundeck.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                               "SIGNOFF_VDD": "1.2"})
    traced = []

    def progress(line, pid):
        traced.append(line)
        return "Execution trace" in line

    output = rundeck.run(setting, "trace_rc", (ROOT / "tests/cases/trace_rc.sp").read_text(), progress=progress)
    assert any("Execution trace" in line for line in traced)
    # RC of 1 us driven by a 1 V ramp over 1 us, then held for 2 us: 1 - (e - 1) e^-3 = 0.9145 V
    assert rundeck.printed(output, "b_end")[0] == pytest.approx(0.9145, abs=0.002)

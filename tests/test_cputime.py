"""Tests of CI's CPU table."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("cputime", ROOT / ".ci/cputime.py")
cputime = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cputime)


def test_stat_line_with_spaces_in_the_command():
    # pid (comm) state ppid ... utime=14th stime=15th ... starttime=22nd field
    fields = ["S", "41"] + ["0"] * 9 + ["300", "25"] + ["0"] * 6 + ["777", "0"]
    assert cputime.read_stat("123 (ng spice) x) " + " ".join(fields)) == (41, 777, 325, "ng spice) x")
    with pytest.raises(cputime.TableError):
        cputime.read_stat("123 (ngspice) S 41")


def test_labels_by_run_folder_then_step():
    assert cputime.run_folder("/w/p/build/signoff/ortab/spec/whole/tt") == "ortab/spec/whole/tt"
    assert cputime.run_folder("/w/p/build/signoff") is None
    assert cputime.label({"SIGNOFF_DIR": "/w/p/build/signoff/ortab/spec/whole/ff_hot"}, "/w/p") == \
        "run:ortab/spec/whole/ff_hot"
    assert cputime.label({}, "/w/p/build/signoff/ortab/spec/cal/tt_sample_3") == "run:ortab/spec/cal/tt_sample_3"
    assert cputime.label({"CPU_STEP": "pytest"}, "/w/p") == "step:pytest"
    assert cputime.label({}, "/w/p") == "other"
    nested = ["signoff", "run", "signoff/ortab.toml", "--out", "/w/p/build/signoff/ortab/faults/msb/run", "-j", "2"]
    assert cputime.label({"CPU_STEP": "signoff"}, "/var/tmp/copy", nested) == "run:ortab/faults/msb/run"
    # A fault's build runs in signoff's copy, with its output in the fault's build log
    assert cputime.label({"CPU_STEP": "signoff"}, "/var/tmp/copy", ["make", "layout"],
                         "/w/p/build/signoff/ortab_core/faults/well/build.log") == "run:ortab_core/faults/well/build.log"
    assert cputime.label({"CPU_STEP": "signoff"}, "/var/tmp/copy", [], "pipe:[4711]") == "step:signoff"


def test_places_benches_faults_and_steps():
    assert cputime.place("run:ortab/spec/whole/tt_sample_2") == ("bench", "ortab:whole", "tt_sample_2")
    assert cputime.place("run:ortab/faults/msb_swapped/run/spec/cal/tt") == \
        ("fault", "ortab:msb_swapped", "spec/cal/tt")
    assert cputime.place("run:ortab/faults/msb_swapped/run") == ("fault", "ortab:msb_swapped", "-")
    assert cputime.place("run:ortab_core/faults/well/build.log") == ("fault", "ortab_core:well", "build.log")
    assert cputime.place("run:ortab_core/cells/ortab_core") == ("signoff", "ortab_core:cells", "ortab_core")
    assert cputime.place("step:char") == ("step", "char", "-")
    assert [cputime.corner(point) for point in ["tt", "ss_cold", "tt_sample_12", "ff_hot_temp=-20_vdd=1.32",
                                                "ss_cold_vdd=1.08_sample_3"]] == \
        ["tt", "ss_cold", "tt", "ff_hot", "ss_cold"]


def test_known_table():
    rows = cputime.read_samples(CASES / "ci_cpu.tsv")
    table = cputime.summarise(rows)
    assert table["bench"] == [("ortab:whole", 840.0, 2, "ss_cold", 480.0),
                              ("ortab:cal", 165.0, 4, "ss_cold_temp=-20_vdd=1.08", 50.0)]
    assert table["corner"] == [("ortab:whole ss_cold", 480.0, 1, "ss_cold", 480.0),
                               ("ortab:whole tt", 360.0, 1, "tt", 360.0),
                               ("ortab:cal tt", 115.0, 3, "tt_sample_1", 45.0),
                               ("ortab:cal ss_cold", 50.0, 1, "ss_cold_temp=-20_vdd=1.08", 50.0)]
    assert table["fault"] == [("ortab:trimdac_msb_swapped", 160.0, 2, "spec/cal/tt_sample_1", 90.0)]
    assert table["signoff"] == [("ortab_core:cells", 12.0, 1, "ortab_core", 12.0)]
    assert [entry[:2] for entry in table["step"]] == [("pytest", 120.0), ("char", 20.0), ("build", 14.0)]
    assert [entry[:2] for entry in table["other"]] == [("other", 3.0), ("sampler", 0.5)]

    shell = cputime.shell_cpu((CASES / "ci_times.txt").read_text())
    assert shell == pytest.approx((0.6, 1470.0))
    text = cputime.report(rows, shell, wall=1800.0)
    assert "| bench | ortab:whole | 14.0 | 840 | 2 | ss_cold | 480 |" in text
    assert "| bench at corner | ortab:cal tt | 1.9 | 115 | 3 | tt_sample_1 | 45 |" in text
    assert "| fault | ortab:trimdac_msb_swapped | 2.7 | 160 | 2 | spec/cal/tt_sample_1 | 90 |" in text
    assert "sampled: 22.2 CPU min" in text
    assert "CI shell: 0.6 CPU s; its children (bash times): 24.5 CPU min, of which 2.3 not sampled" in text
    assert "wall: 30.0 min" in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_run_and_bench_in_both_orders(tmp_path, order):
    lines = (CASES / "ci_cpu.tsv").read_text().splitlines()
    path = tmp_path / "samples.tsv"
    path.write_text("\n".join([lines[0], *lines[1:][::order]]) + "\n")
    table = cputime.summarise(cputime.read_samples(path))
    assert [entry[0] for entry in table["bench"]] == ["ortab:whole", "ortab:cal"]
    assert table["bench"][0][3:] == ("ss_cold", 480.0)
    assert table["corner"][2][3:] == ("tt_sample_1", 45.0)
    assert table["fault"][0][3:] == ("spec/cal/tt_sample_1", 90.0)


def test_times_of_bash():
    assert cputime.shell_cpu("0m0.010s 0m0.004s\n12m30.500s 1m2.250s\n") == pytest.approx((0.014, 812.75))
    for garbled in ["", "0m0.010s 0m0.004s", "0m0.01s 0m0.00s\n12:30 1:02"]:
        with pytest.raises(cputime.TableError):
            cputime.shell_cpu(garbled)


def test_missing_or_garbled_samples_fail(tmp_path):
    for name in ["none.tsv", "ci_cpu_garbled.tsv", "ci_cpu_unfinished.tsv", "ci_times.txt"]:
        with pytest.raises(cputime.TableError):
            cputime.read_samples(CASES / name)
    only_sampler = tmp_path / "samples.tsv"
    only_sampler.write_text("\t".join(cputime.COLUMNS) + "\nsampler\t1\t0\t0.50\tcputime.py\n")
    with pytest.raises(cputime.TableError):
        cputime.read_samples(only_sampler)

    # More sampled than bash's times saw
    with pytest.raises(cputime.TableError):
        cputime.report(cputime.read_samples(CASES / "ci_cpu.tsv"), (0.6, 600.0))

    # The command fails too, and prints no table
    table = ["table", str(CASES / "ci_cpu.tsv"), "--times"]
    assert cputime.main(["table", str(CASES / "ci_cpu_garbled.tsv")]) == 1
    assert cputime.main([*table, str(CASES / "none.txt")]) == 1
    assert cputime.main([*table, str(CASES / "ci_cpu.tsv")]) == 1
    assert cputime.main([*table, str(CASES / "ci_times.txt"), "--wall", "1800"]) == 0


def test_sampler_sees_a_busy_child_under_its_run_folder(tmp_path):
    folder = tmp_path / "build/signoff/ortab/spec/whole/tt"
    folder.mkdir(parents=True)
    output = tmp_path / "samples.tsv"
    busy = "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass\ntime.sleep(0.3)\n"
    shell = subprocess.Popen(["bash", "-c", f"{sys.executable} -c '{busy}'; true"], cwd=folder,
                             env={**os.environ, "SIGNOFF_DIR": str(folder)})
    sampler = subprocess.Popen([sys.executable, str(ROOT / ".ci/cputime.py"), "sample", str(output),
                                "--ancestor", str(shell.pid), "--interval", "0.1"])
    shell.wait()
    assert sampler.wait() == 0
    table = cputime.summarise(cputime.read_samples(output))
    key, total, runs, worst, _ = table["bench"][0]
    assert (key, runs, worst) == ("ortab:whole", 1, "tt")
    assert 0.7 < total < 1.5

"""The crossings page: every row's figure at every crossing that gave one, and the crossings that gave none."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"

spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


@pytest.fixture
def config():
    return tomllib.loads((CASES / "config.toml").read_text())


@pytest.fixture
def figures(config):
    values = report.read_values(CASES / "values.csv")
    return report.figures_by_corner(config, values, CASES / "spec")


def test_judged_figure_comes_from_values(figures):
    print("phase margin at both crossings, from values.csv")
    assert figures["phase_margin"] == {"a_cold": (52.5, ""), "b_hot": (61.25, "")}


def test_figure_of_a_row_that_failed_elsewhere_comes_from_its_log(figures):
    print("noise at a_cold from its own run, though signoff judged the row nowhere")
    assert figures["noise"]["a_cold"] == (pytest.approx(74.405), "")


def test_crossing_without_a_figure_is_named(figures):
    print("noise at b_hot: the run failed, so its printed value does not count")
    value, reason = figures["noise"]["b_hot"]
    assert value is None
    assert "timestep too small" in reason


def test_run_folder_carries_the_row_conditions(figures):
    print("start-up at b_hot from the folder with tramp=1e-06; none at a_cold")
    assert figures["startup"]["b_hot"] == (3.5, "")
    assert figures["startup"]["a_cold"] == (None, "no run")


def test_sampled_rows_stay_out(figures):
    assert "offset_residual" not in figures


def test_page_names_every_missing_crossing(config, figures):
    values = report.read_values(CASES / "values.csv")
    text, misses = report.page(config, {"verdict": "FAIL"}, values, figures, {}, {}, {}, [], "1 minute")
    print("\n".join(misses))
    assert any(miss.startswith("noise gave no figure at b_hot") for miss in misses)
    assert "startup gave no figure at a_cold: no run" in misses
    assert "| a_cold | 74.41 |" in text
    assert "| b_hot | none |" in text


def test_worst_of_unequal_values_in_both_orders():
    low_bound, high_bound = {"min": 45}, {"max": 100}
    for numbers in ([50.0, 60.0], [60.0, 50.0]):
        assert report.pick(low_bound, numbers) == 50.0
        assert report.pick(high_bound, numbers) == 60.0


def test_garbled_values_fail():
    with pytest.raises(report.ReportError, match="garbled"):
        report.read_values(CASES / "values_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no such file"):
        report.read_values(tmp_path / "values.csv")


def test_log_without_the_figure_gives_none(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\nother_figure = 1.0\n")
    assert report.read_log(tmp_path, "vn_out_uv") == (None, "the run printed no vn_out_uv")


def test_sample_that_prints_every_figure_and_then_an_error_counts_as_failed(config):
    print("sample 2 prints all five figures after a failed operating point; samples 1 and 3 converged")
    samples = report.read_samples(["a_cold"], CASES)
    assert samples["a_cold"][2] is None
    assert samples["a_cold"][1]["offset_residual_mv"] == 0.05
    assert samples["a_cold"][3]["vref_cal_mv"] == 402.0
    faults = report.failed_runs(samples, CASES)
    assert faults == {("a_cold", 2): "Transient op failed, timestep too small"}
    text, misses = report.page(config, {"verdict": "FAIL"}, {}, {}, {}, samples, faults, [], "1 minute")
    print([line for line in text.splitlines() if line.startswith("| a_cold | 3 |")])
    # worst residual 0.08 of samples 1 and 3 (not sample 2's 2.0); sigma of 400 and 402 mV is 1.414
    assert "| a_cold | 3 | 1 (sample 2) | 0.08 | 1.414 |" in text
    assert "cal at a_cold sample 2: the run failed (Transient op failed, timestep too small)" in misses


def test_sample_without_a_log_counts_as_failed(tmp_path):
    (tmp_path / "spec/cal/a_cold_sample_4").mkdir(parents=True)
    samples = report.read_samples(["a_cold"], tmp_path)
    assert samples == {"a_cold": {4: None}}
    assert report.failed_runs(samples, tmp_path) == {("a_cold", 4): "no log"}

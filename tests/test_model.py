"""The real-number model against a hand calculation from its parameters."""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAMS = ROOT / "tests/cases/ortab_model_tt.params"
KELVIN = 273.15
VT_PER_K = 8.617333262e-5


def read(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def hand(p, temp, vdd, code, ptat, offset_mv, core_mv):
    """Vref and the RUN error, worked from the parameters with a plain loop."""
    dt = temp - 27
    vt = VT_PER_K * (temp + KELVIN)
    ratio = (temp + KELVIN) / (27 + KELVIN)
    unit = p["r_unit"] * (1 + p["r_tc1"] * dt + p["r_tc2"] * dt * dt)
    step = p["step_mv"] * (1 + p["step_tc"] * dt) * (1 + p["step_line"] * (vdd - p["vdd_nom"]))
    error = offset_mv + p["error_line"] * (vdd - p["vdd_nom"]) + step * (code - 32)
    amps = p["i_ref"]
    for _ in range(50):
        x = math.log(amps / p["i_ref"])
        d1 = vt * ((p["n1_ref"] + p["n1_tc"] * dt) * x + p["q1"] * x * x)
        d2 = vt * ((p["n2_ref"] + p["n2_tc"] * dt) * x + p["q2"] * x * x)
        delta = (p["ndelta_ref"] + p["ndelta_tc"] * dt) * vt * math.log(8) + d1 - d2
        amps = (delta + error * 1e-3) / (25 * unit)
    vd1 = p["vgap"] * (1 - ratio) + p["vd1_ref"] * ratio - p["eta"] * vt * math.log(ratio) + d1
    vref = vd1 + (54 + ptat) * unit * amps + (p["core_line"] * (vdd - p["vdd_nom"]) + core_mv) * 1e-3
    return vref, error, step


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is needed for this test")


def test_model_matches_hand_calculation(tmp_path):
    need_icarus()
    p = read(PARAMS)
    point = (85.0, 1.32, 45, 21, 0.6, 1.5)
    print(f"running the model at {point}")
    (vref, error, cmp), = model.run_model(tmp_path, PARAMS, [(*point[:4], 0, *point[4:])])
    hand_vref, hand_error, _ = hand(p, *point)
    assert vref == pytest.approx(hand_vref, abs=2e-6)
    assert error == pytest.approx(hand_error, abs=1e-6)
    assert cmp == 0


def test_offset_gain_ptat_tap_and_half_lsb(tmp_path):
    need_icarus()
    p = read(PARAMS)
    points = [(27.0, 1.2, 32, 16, 0, 1.0, 0.0), (27.0, 1.2, 32, 16, 0, -1.0, 0.0),
              (27.0, 1.2, 32, 20, 0, 0.0, 0.0), (27.0, 1.2, 32, 16, 0, 0.0, 0.0),
              (27.0, 1.2, 32, 16, 1, 0.0, 0.0), (27.0, 1.2, 40, 16, 1, 0.0, 0.0)]
    print("running the model at six points about 27 C")
    results = model.run_model(tmp_path, PARAMS, points)

    # Offset gain (R2 + r_D1) / (R1 - r_D1 + r_D2) at the default tap, worked by hand
    amps = p["ndelta_ref"] * VT_PER_K * 300.15 * math.log(8) / (25 * p["r_unit"])
    r_d1 = p["n1_ref"] * VT_PER_K * 300.15 / amps
    r_d2 = p["n2_ref"] * VT_PER_K * 300.15 / amps
    gain = (70 * p["r_unit"] + r_d1) / (25 * p["r_unit"] - r_d1 + r_d2)
    measured_gain = (results[0][0] - results[1][0]) / 2e-3
    print(f"offset gain: model {measured_gain:.4f}, hand {gain:.4f}")
    assert measured_gain == pytest.approx(gain, rel=0.03)
    assert 3 < measured_gain < 5

    # Four taps up add 4 units of I R
    rise = results[2][0] - results[3][0]
    print(f"four taps up: {rise * 1e3:.3f} mV")
    assert rise == pytest.approx(4 * p["r_unit"] * amps, rel=0.02)

    # CAL drops the half-LSB unit; the slicer keeps a trial that leaves the error of the offset's sign
    assert results[4][1] - results[3][1] == pytest.approx(-0.5 * p["step_mv"], abs=1e-6)
    assert results[4][1] > 0 and results[4][2] == 1
    assert results[5][1] < 0 and results[5][2] == 0
    assert results[3][2] == 0


@pytest.mark.parametrize("damage", ["missing", "no_line", "garbled", "unknown"])
def test_missing_or_garbled_params_fail(tmp_path, damage):
    need_icarus()
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / "damaged.params"
    if damage == "no_line":
        path.write_text("\n".join(line for line in lines if not line.startswith("vgap ")) + "\n")
    elif damage == "garbled":
        path.write_text("\n".join("eta seven" if line.startswith("eta ") else line for line in lines) + "\n")
    elif damage == "unknown":
        path.write_text("\n".join(lines + ["beta 1"]) + "\n")
    print(f"running the model with a {damage} parameter file")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, [(27.0, 1.2, 32, 16, 0, 0.0, 0.0)])

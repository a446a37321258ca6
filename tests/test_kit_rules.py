"""Tests of the latch-up and wide-metal spacing check."""

import json
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# Layer, rule prefix, width above which a line is wide, least space
METALS = [
    ((8, 0), "m1", 0.3, 0.22),
    ((10, 0), "m2", 0.39, 0.24),
    ((30, 0), "m3", 0.39, 0.24),
    ((50, 0), "m4", 0.39, 0.24),
    ((67, 0), "m5", 0.39, 0.24),
]

# The test process need not have klayout, so the layouts are written by the kit's Python
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
for layer, datatype, left, bottom, right, top_edge in json.loads(sys.argv[3]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
layout.write(sys.argv[1])
"""


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it must name a Python with the klayout module"
    return python


def write_gds(path, shapes, top="t"):
    rows = [[*layer, *box] for layer, box in shapes]
    done = subprocess.run([python_exe(), "-c", WRITER, str(path), top, json.dumps(rows)],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"cannot write {path} with klayout:\n{done.stderr}"
    return path


def run_check(path, *extra):
    done = subprocess.run([python_exe(), str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if found:
            figures[found[1]] = float(found[2])
    return done.returncode, figures


def check_layout(tmp_path, shapes, name="case"):
    return run_check(write_gds(tmp_path / f"{name}.gds", shapes))


def nmos_area(left, right):
    return [(ACTIV, (left, 0, right, 1))]


def ptap(left):
    return [(ACTIV, (left, 0, left + 1, 1)), (PSD, (left - 0.1, -0.1, left + 1.1, 1.1))]


def lines(layer, width, space, length, offset=0.0, left=0.0, upper_width=None):
    upper_width = width if upper_width is None else upper_width
    return [(layer, (left, 0, left + length, width)),
            (layer, (left + offset, width + space, left + offset + length,
                     width + space + upper_width))]


# LU.b: distance from every N+ point to a substrate tie

def test_latchup_passes_at_19_5_um(tmp_path):
    print("N+ area whose far end is 19.5 um from a tie, and a PMOS area in a well 60 um away")
    shapes = ptap(0) + nmos_area(3, 20.5)
    shapes += [(ACTIV, (60, 0, 62, 1)), (PSD, (59.9, -0.1, 62.1, 1.1)), (NWELL, (59, -1, 63, 2))]
    code, figures = check_layout(tmp_path, shapes)
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_worst_distance"] == pytest.approx(19.5, abs=0.005)
    assert figures["lu_b_worst_x"] == pytest.approx(20.5, abs=0.01)


def test_latchup_fails_at_20_5_um(tmp_path):
    print("N+ area whose far end is 20.5 um from a tie")
    code, figures = check_layout(tmp_path, ptap(0) + nmos_area(3, 21.5))
    assert code == 1
    assert figures["lu_b_worst_distance"] == pytest.approx(20.5, abs=0.005)


def test_latchup_fails_without_a_tie(tmp_path):
    print("N+ area outside a well and no substrate tie at all")
    code, figures = check_layout(tmp_path, nmos_area(0, 2))
    assert code == 1
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_worst_distance"] == float("inf")


def test_latchup_n_plus_inside_a_well_is_not_judged(tmp_path):
    print("N+ (n-well tap) inside NWell with no tie passes")
    code, figures = check_layout(tmp_path, nmos_area(0, 2) + [(NWELL, (-1, -1, 3, 2))])
    assert code == 0
    assert figures["lu_b_nplus_areas"] == 0


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_latchup_finds_the_farther_area_in_either_order(tmp_path, far_side):
    print(f"N+ areas 12 um and 17 um from one tie, the farther on the {far_side}")
    near, far = nmos_area(3, 13), nmos_area(3, 18)
    if far_side == "left":
        far = nmos_area(-17, -2)
    else:
        near = nmos_area(-11, -2)
    code, figures = check_layout(tmp_path, ptap(0) + near + far)
    assert code == 0
    assert figures["lu_b_worst_distance"] == pytest.approx(17, abs=0.005)
    assert figures["lu_b_worst_x"] == pytest.approx(-17 if far_side == "left" else 18, abs=0.01)


# Wide-metal spacing over a parallel run above 1 um

@pytest.mark.parametrize("layer, rule, width, limit", METALS)
def test_wide_lines_just_under_and_just_over_the_space(tmp_path, layer, rule, width, limit):
    print(f"{rule}: two lines {width + 0.1:.2f} um wide, 5 um run, at {limit} -/+ 0.005 um")
    code, figures = check_layout(tmp_path, lines(layer, width + 0.1, limit - 0.005, 5), "under")
    assert code == 1
    assert figures[f"{rule}_e_space"] == pytest.approx(limit - 0.005, abs=1e-6)
    assert figures[f"{rule}_e_violations"] == 1

    code, figures = check_layout(tmp_path, lines(layer, width + 0.1, limit + 0.005, 5), "over")
    assert code == 0
    assert figures[f"{rule}_e_space"] == pytest.approx(limit + 0.005, abs=1e-6)
    assert figures[f"{rule}_e_violations"] == 0


@pytest.mark.parametrize("layer, rule, width, limit", METALS)
def test_run_under_1_um_is_not_judged(tmp_path, layer, rule, width, limit):
    print(f"{rule}: wide lines at {limit - 0.02:.2f} um facing over 0.9 um, then over 1.1 um")
    code, figures = check_layout(tmp_path, lines(layer, width + 0.1, limit - 0.02, 5, 4.1),
                                 "short")
    assert code == 0
    assert figures[f"{rule}_e_space"] == float("inf")

    code, figures = check_layout(tmp_path, lines(layer, width + 0.1, limit - 0.02, 5, 3.9),
                                 "long")
    assert code == 1
    assert figures[f"{rule}_e_violations"] == 1


@pytest.mark.parametrize("layer, rule, width, limit", METALS)
def test_narrow_line_beside_a_wide_one(tmp_path, layer, rule, width, limit):
    print(f"{rule}: a {width - 0.1:.2f} um line at {limit - 0.02:.2f} um from a wide one "
          f"is judged, two such narrow lines are not, nor two lines exactly {width} um wide")
    code, figures = check_layout(tmp_path, lines(layer, width + 0.1, limit - 0.02, 5,
                                                 upper_width=width - 0.1), "mixed")
    assert code == 1
    assert figures[f"{rule}_e_violations"] == 1

    code, figures = check_layout(tmp_path, lines(layer, width - 0.1, limit - 0.02, 5), "narrow")
    assert code == 0
    assert figures[f"{rule}_e_space"] == float("inf")

    code, figures = check_layout(tmp_path, lines(layer, width, limit - 0.02, 5), "edge")
    assert code == 0
    assert figures[f"{rule}_e_space"] == float("inf")


@pytest.mark.parametrize("layer, rule, width, limit", METALS)
def test_10_um_lines_need_0_6_um(tmp_path, layer, rule, width, limit):
    print(f"{rule}: lines 10.5 um wide over a 12 um run at 0.55 and 0.65 um, "
          "and at 0.55 um over a 9 um run")
    code, figures = check_layout(tmp_path, lines(layer, 10.5, 0.55, 12), "close")
    assert code == 1
    assert figures[f"{rule}_f_space"] == pytest.approx(0.55, abs=1e-6)
    assert figures[f"{rule}_f_violations"] == 1
    assert figures[f"{rule}_e_violations"] == 0

    code, figures = check_layout(tmp_path, lines(layer, 10.5, 0.65, 12), "clear")
    assert code == 0
    assert figures[f"{rule}_f_space"] == pytest.approx(0.65, abs=1e-6)

    code, figures = check_layout(tmp_path, lines(layer, 10.5, 0.55, 12, 3), "short")
    assert code == 0
    assert figures[f"{rule}_f_space"] == float("inf")


def test_topmetal2_wide_lines(tmp_path):
    print("TopMetal2: 5.5 um lines over a 55 um run at 4.9 and 5.1 um, a 45 um run at 4.9 um, "
          "and 4.9 um lines at 4.9 um")
    code, figures = check_layout(tmp_path, lines(TOPMETAL2, 5.5, 4.9, 55), "close")
    assert code == 1
    assert figures["tm2_br_space"] == pytest.approx(4.9, abs=1e-6)
    assert figures["tm2_br_violations"] == 1

    code, figures = check_layout(tmp_path, lines(TOPMETAL2, 5.5, 5.1, 55), "clear")
    assert code == 0
    assert figures["tm2_br_space"] == pytest.approx(5.1, abs=1e-6)

    code, figures = check_layout(tmp_path, lines(TOPMETAL2, 5.5, 4.9, 55, 10), "short")
    assert code == 0
    assert figures["tm2_br_space"] == float("inf")

    code, figures = check_layout(tmp_path, lines(TOPMETAL2, 4.9, 4.9, 55), "narrow")
    assert code == 0
    assert figures["tm2_br_space"] == float("inf")


@pytest.mark.parametrize("closer_first", [True, False])
def test_smallest_space_is_found_in_either_order(tmp_path, closer_first):
    order = "0.25 um pair, then 0.30 um pair" if closer_first else "0.30 um pair, then 0.25 um"
    print(f"M1.e: two passing pairs of wide lines, {order}")
    first, second = (0.25, 0.30) if closer_first else (0.30, 0.25)
    layer = METALS[0][0]
    shapes = lines(layer, 0.5, first, 5) + lines(layer, 0.5, second, 5, left=20)
    code, figures = check_layout(tmp_path, shapes)
    assert code == 0
    assert figures["m1_e_space"] == pytest.approx(0.25, abs=1e-6)
    assert figures["m1_e_x"] == pytest.approx(2.5 if closer_first else 22.5, abs=0.01)


@pytest.mark.parametrize("closer_first", [True, False])
def test_every_violation_is_counted_in_either_order(tmp_path, closer_first):
    print("M2.e: pairs at 0.20 and 0.23 um, both violations, the closer "
          + ("first" if closer_first else "second"))
    first, second = (0.20, 0.23) if closer_first else (0.23, 0.20)
    layer = METALS[1][0]
    shapes = lines(layer, 0.5, first, 5) + lines(layer, 0.5, second, 5, left=20)
    code, figures = check_layout(tmp_path, shapes)
    assert code == 1
    assert figures["m2_e_violations"] == 2
    assert figures["m2_e_space"] == pytest.approx(0.20, abs=1e-6)
    assert figures["m2_e_x"] == pytest.approx(2.5 if closer_first else 22.5, abs=0.01)


# Inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    print("a GDS that does not exist")
    code, _ = run_check(tmp_path / "absent.gds")
    assert code == 2


def test_garbled_gds_fails(tmp_path):
    print("a GDS of 4096 random bytes")
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, _ = run_check(path)
    assert code == 2


def test_truncated_gds_fails(tmp_path):
    print("a good GDS cut off halfway")
    whole = write_gds(tmp_path / "whole.gds", ptap(0) + nmos_area(3, 5)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, _ = run_check(path)
    assert code == 2


def test_missing_top_cell_fails(tmp_path):
    print("a top cell name that is not in the GDS")
    path = write_gds(tmp_path / "named.gds", ptap(0) + nmos_area(3, 5))
    code, _ = run_check(path, "ortab_core")
    assert code == 2


def test_empty_layout_fails(tmp_path):
    print("a GDS whose top cell holds no shapes")
    code, _ = run_check(write_gds(tmp_path / "empty.gds", []))
    assert code == 2

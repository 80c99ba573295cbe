"""Cases with known answers for layout/rules.py."""

import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("sonzero_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# A tie with Metal1 on it, far from every case, so each layout holds Activ and Metal1.
BASE = tie(-60, -60, -59, -59) + [(METAL1, (-60, -60, -59, -59))]


def write(path, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, capsys):
    path = write(tmp_path / "case.gds", shapes)
    code = rules.main(["rules.py", str(path)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values


def mirror(shapes, side):
    if side > 0:
        return shapes
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


def ordered(first, second, order):
    return first + second if order == "first" else second + first


# LU.b

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("order", ["first", "second"])
def test_tie_at_19_um_passes(tmp_path, capsys, side, order):
    shapes = ordered(mirror(tie(-1, 0, 0, 1), side), mirror(nplus(18, 0, 19, 1), side), order)
    code, values = measure(tmp_path, BASE + shapes, capsys)
    assert code == 0
    assert values["lu_b_far_pieces"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("order", ["first", "second"])
def test_tie_at_21_um_fails(tmp_path, capsys, side, order):
    shapes = ordered(mirror(tie(-1, 0, 0, 1), side), mirror(nplus(20, 0, 21, 1), side), order)
    code, values = measure(tmp_path, BASE + shapes, capsys)
    assert code == 1
    assert values["lu_b_far_pieces"] == 1
    assert values["lu_b_far_area_um2"] == pytest.approx(1.0, abs=0.01)
    assert values["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)


def test_reach_is_euclidean(tmp_path, capsys):
    # 15 um along each axis is 21.2 um away
    code, values = measure(tmp_path, BASE + tie(-1, -1, 0, 0) + nplus(14.9, 14.9, 15, 15), capsys)
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(21.21, abs=0.02)


def test_ring_tie_far_from_centre_fails(tmp_path, capsys):
    ring = tie(-40, -40, 40, -30) + tie(-40, 30, 40, 40) + tie(-40, -30, -30, 30) + tie(30, -30, 40, 30)
    code, values = measure(tmp_path, BASE + ring + nplus(-1, -1, 1, 1), capsys)
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    pmos = tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))]
    code, values = measure(tmp_path, BASE + tie(-1, 0, 0, 1) + pmos + nplus(24, 0, 25, 1), capsys)
    assert code == 1
    assert values["lu_b_far_pieces"] == 1


def test_nplus_in_nwell_is_not_checked(tmp_path, capsys):
    ntap = nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    code, values = measure(tmp_path, BASE + tie(-1, 0, 0, 1) + ntap, capsys)
    assert code == 0
    assert values["lu_b_far_pieces"] == 0


def test_no_tie_at_all_fails(tmp_path, capsys):
    code, values = measure(tmp_path, nplus(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))], capsys)
    assert code == 1
    assert values["lu_b_ties"] == 0
    assert values["lu_b_worst_um"] == float("inf")


# wide-metal spacing

def pair(layer, wide_width, space, narrow_width, wide_run, narrow_run, side, order):
    wide = [(layer, (0, 0, wide_width, wide_run))]
    left = wide_width + space
    narrow = [(layer, (left, 0, left + narrow_width, narrow_run))]
    return ordered(mirror(wide, side), mirror(narrow, side), order)


both = pytest.mark.parametrize("side, order", [(1, "first"), (1, "second"), (-1, "first"), (-1, "second")])


@both
def test_m1_space_023_beside_031_passes(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL1, 0.31, 0.23, 0.16, 5, 5, side, order), capsys)
    assert code == 0
    assert values["m1_wide_space_violations"] == 0


@both
def test_m1_space_021_beside_031_fails(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL1, 0.31, 0.21, 0.16, 5, 5, side, order), capsys)
    assert code == 1
    assert values["m1_wide_space_violations"] == 1


@both
def test_m1_space_021_beside_029_is_not_wide(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL1, 0.29, 0.21, 0.16, 5, 5, side, order), capsys)
    assert code == 0
    assert values["m1_wide_space_violations"] == 0


@both
def test_m2_space_023_beside_040_over_long_run_fails(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL2, 0.40, 0.23, 0.2, 5, 1.2, side, order), capsys)
    assert code == 1
    assert values["m2_wide_space_violations"] == 1


@both
@pytest.mark.parametrize("wide_run, narrow_run", [(5, 0.8), (0.8, 5)])
def test_m2_space_023_beside_040_over_short_run_passes(tmp_path, capsys, side, order, wide_run, narrow_run):
    shapes = pair(METAL2, 0.40, 0.23, 0.2, wide_run, narrow_run, side, order)
    code, values = measure(tmp_path, BASE + shapes, capsys)
    assert code == 0
    assert values["m2_wide_space_violations"] == 0


@both
def test_m3_space_05_beside_10_um_line_fails(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL3, 10.5, 0.5, 0.3, 12, 12, side, order), capsys)
    assert code == 1
    assert values["m3_wide10_space_violations"] == 1
    assert values["m3_wide_space_violations"] == 0


@both
def test_m3_space_061_beside_10_um_line_passes(tmp_path, capsys, side, order):
    code, values = measure(tmp_path, BASE + pair(METAL3, 10.5, 0.61, 0.3, 12, 12, side, order), capsys)
    assert code == 0
    assert values["m3_wide10_space_violations"] == 0


def test_tm2_space_4_beside_6_um_line_fails(tmp_path, capsys):
    code, values = measure(tmp_path, BASE + pair(TOPMETAL2, 6, 4, 2, 60, 60, 1, "first"), capsys)
    assert code == 1
    assert values["tm2_wide_space_violations"] == 1


def test_notch_beside_wide_arm_fails(tmp_path, capsys):
    # one polygon, a U whose wide arm faces the other arm across 0.2 um
    u = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0, 0, 0.9, 0.5)), (METAL2, (0.7, 0, 0.9, 5))]
    code, values = measure(tmp_path, BASE + u, capsys)
    assert code == 1
    assert values["m2_wide_space_violations"] == 1


# inputs a check cannot run on

def test_missing_file_fails(tmp_path):
    assert rules.main(["rules.py", str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert rules.main(["rules.py", str(path)]) == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main(["rules.py", str(path)]) == 2


def test_gds_without_kit_layers_fails(tmp_path):
    path = write(tmp_path / "other.gds", [((99, 0), (0, 0, 1, 1))])
    assert rules.main(["rules.py", str(path)]) == 2


def test_gds_without_metal1_fails(tmp_path):
    path = write(tmp_path / "nometal.gds", tie(0, 0, 1, 1))
    assert rules.main(["rules.py", str(path)]) == 2


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "case.gds", BASE)
    assert rules.main(["rules.py", str(path), "ota_core"]) == 2


def test_two_top_cells_without_a_name_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for layer, datatype in (ACTIV, METAL1):
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert rules.main(["rules.py", str(path)]) == 2
    assert rules.main(["rules.py", str(path), "first"]) == 1


def test_command_line_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", BASE + tie(-1, 0, 0, 1) + nplus(5, 0, 6, 1))
    run = subprocess.run([sys.executable, str(SCRIPT), str(clean), "core"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "lu_b_far_pieces = 0" in run.stdout

    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert run.returncode != 0

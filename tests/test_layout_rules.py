import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2, IND = (134, 0), (27, 0)


def write(path, shapes, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, offsets in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(path, top="ota", environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True, env=environment)
    violations, figures = [], {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        else:
            violations.append(line)
    return result.returncode, violations, figures, result.stderr


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5))]


def metal_pair(layer, width, gap, run, neighbour_width=0.2, x=0.0, y=0.0):
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + gap, y, x + width + gap + neighbour_width, y + run))]


# LU.b

def test_nplus_19um_from_tie_passes(tmp_path):
    code, violations, figures, _ = run(write(tmp_path / "a.gds", tie(0, 0, 2, 2) + [(ACTIV, (10, 0, 21, 2))]))
    assert code == 0 and violations == []
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_nplus_areas"] == 1 and figures["lu_b_ties"] == 1


def test_nplus_21um_from_tie_fails_at_its_far_end(tmp_path):
    code, violations, figures, _ = run(write(tmp_path / "a.gds", tie(0, 0, 2, 2) + [(ACTIV, (10, 0, 23, 2))]))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)
    assert figures["lu_b_violations"] == 1
    assert violations == ["LU.b Activ N+ beyond 20.00 um of a substrate tie at 22.000,0.000 23.000,2.000"]


def test_nplus_exactly_20um_from_tie_passes(tmp_path):
    code, violations, figures, _ = run(write(tmp_path / "a.gds", tie(0, 0, 2, 2) + [(ACTIV, (10, 0, 22, 2))]))
    assert code == 0 and violations == []
    assert figures["lu_b_worst_um"] == pytest.approx(20.0, abs=0.002)


def test_distance_is_euclidean(tmp_path):
    shapes = tie(0, 0, 2, 2) + [(ACTIV, (16, 16, 17, 17))]
    code, _, figures, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(15 * 2 ** 0.5, abs=0.005)


@pytest.mark.parametrize("right, left", [((5, 17), (5, 19)), ((5, 19), (5, 17))])
def test_worst_distance_in_either_order(tmp_path, right, left):
    def areas(right, left):
        return [(ACTIV, (1 + right[0], 0, 1 + right[1], 2)), (ACTIV, (-1 - left[1], 0, -1 - left[0], 2))]

    code, _, figures, _ = run(write(tmp_path / "pass.gds", tie(-1, 0, 1, 2) + areas(right, left)))
    assert code == 0 and figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)

    wider = [(near, far + 4) for near, far in (right, left)]
    code, violations, figures, _ = run(write(tmp_path / "fail.gds", tie(-1, 0, 1, 2) + areas(*wider)))
    assert code == 1 and figures["lu_b_worst_um"] == pytest.approx(23.0, abs=0.002)
    assert figures["lu_b_violations"] == 2 and len(violations) == 2


def test_only_substrate_ties_and_nplus_in_pwell_count(tmp_path):
    shapes = tie(0, 0, 2, 2) + [(ACTIV, (10, 0, 21, 2))]
    shapes += [(NWELL, (21.5, -3, 40, 5)), (ACTIV, (23, 0, 25, 2)), (PSD, (22.5, -0.5, 25.5, 2.5))]
    shapes += [(ACTIV, (35, 0, 37, 2))]
    shapes += [(ACTIV, (50, 0, 52, 2)), (NSD_BLOCK, (49, -1, 53, 3))]
    shapes += [(PWELL_BLOCK, (60, -2, 70, 4)), (ACTIV, (62, 0, 64, 2))]
    code, violations, figures, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == 0 and violations == []
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert figures["lu_b_nplus_areas"] == 1 and figures["lu_b_ties"] == 1


def test_subcells_are_flattened(tmp_path):
    child = ("finger", [(ACTIV, (0, 0, 2, 2))], [(10, 0), (19, 0)])
    code, _, figures, _ = run(write(tmp_path / "a.gds", tie(0, 0, 2, 2), [child]))
    assert code == 0 and figures["lu_b_nplus_areas"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)


def test_nplus_without_any_tie_fails(tmp_path):
    code, violations, figures, _ = run(write(tmp_path / "a.gds", [(ACTIV, (0, 0, 2, 2))]))
    assert code == 1 and len(violations) == 1
    assert figures["lu_b_worst_um"] == float("inf")


# wide-metal spacing

@pytest.mark.parametrize("gap, margin, code", [(0.23, -0.01, 1), (0.24, 0.0, 0), (0.25, 0.01, 0)])
def test_metal2_gap_beside_wide_line(tmp_path, gap, margin, code):
    result, violations, figures, _ = run(write(tmp_path / "a.gds", metal_pair(METAL2, 0.5, gap, 2)))
    assert result == code
    assert figures["m2_e_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["metal_space_violations"] == (1 if code else 0)
    if code:
        assert violations == ["M2.e Metal2 space 0.230 below 0.24 um at 0.500,0.000 0.730,2.000"]


@pytest.mark.parametrize("run_length, counted", [(0.8, False), (1.0, False), (1.1, True)])
def test_parallel_run_must_exceed_one_micron(tmp_path, run_length, counted):
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.7, 1, 0.9, 1 + run_length))]
    code, _, figures, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == (1 if counted else 0)
    assert figures["m2_e_margin_um"] == (pytest.approx(-0.04, abs=1e-6) if counted else float("inf"))


@pytest.mark.parametrize("width, counted", [(0.39, False), (0.4, True)])
def test_line_must_be_wider_than_limit(tmp_path, width, counted):
    code, _, figures, _ = run(write(tmp_path / "a.gds", metal_pair(METAL3, width, 0.23, 2, neighbour_width=width)))
    assert code == (1 if counted else 0)
    assert figures["metal_space_violations"] == (1 if counted else 0)


def test_metal1_has_its_own_width_and_space(tmp_path):
    shapes = metal_pair(METAL1, 0.31, 0.21, 2) + metal_pair(METAL2, 0.31, 0.21, 2)
    code, violations, figures, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["m1_e_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["m2_e_margin_um"] == float("inf")
    assert [line.split()[:2] for line in violations] == [["M1.e", "Metal1"]]


@pytest.mark.parametrize("width, run_length, f_margin, code", [
    (12, 12, -0.1, 1),
    (12, 9, float("inf"), 0),
    (9.5, 12, float("inf"), 0),
])
def test_ten_micron_rule(tmp_path, width, run_length, f_margin, code):
    result, violations, figures, _ = run(write(tmp_path / "a.gds", metal_pair(METAL3, width, 0.5, run_length)))
    assert result == code
    assert figures["m3_e_margin_um"] == pytest.approx(0.26, abs=1e-6)
    assert figures["m3_f_margin_um"] == pytest.approx(f_margin, abs=1e-6)
    if code:
        assert violations == [f"M3.f Metal3 space 0.500 below 0.60 um at {width:.3f},0.000 {width + 0.5:.3f},12.000"]


@pytest.mark.parametrize("order", [(0.20, 0.23), (0.23, 0.20)])
def test_worst_margin_in_either_order(tmp_path, order):
    shapes = metal_pair(METAL4, 0.5, order[0], 2) + metal_pair(METAL4, 0.5, order[1], 2, y=10)
    code, violations, figures, _ = run(write(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["m4_e_margin_um"] == pytest.approx(-0.04, abs=1e-6)
    assert figures["metal_space_violations"] == 2
    assert violations[0].startswith("M4.e Metal4 space 0.200")


def test_topmetal2_uses_its_own_widths(tmp_path):
    code, violations, figures, _ = run(write(tmp_path / "wide.gds", metal_pair(TOPMETAL2, 6, 4, 60, 1)))
    assert code == 1 and figures["tm2_br_margin_um"] == pytest.approx(-1.0, abs=1e-6)
    assert [line.split()[:2] for line in violations] == [["TM2.bR", "TopMetal2"]]

    shapes = metal_pair(TOPMETAL2, 4, 4, 60, 1) + metal_pair(TOPMETAL2, 6, 4, 40, 1, y=100)
    shapes += metal_pair(TOPMETAL2, 0.5, 0.23, 2, x=50)
    shapes += metal_pair(TOPMETAL2, 6, 4, 60, 1, x=100) + [(IND, (99, -1, 112, 61))]
    shapes += metal_pair(METAL5, 6, 4, 60, 1)
    code, violations, figures, _ = run(write(tmp_path / "narrow.gds", shapes))
    assert code == 0 and violations == []
    assert figures["tm2_br_margin_um"] == float("inf")
    assert figures["m5_e_margin_um"] == float("inf")


# inputs that must fail

def test_missing_input_fails(tmp_path):
    code, _, figures, error = run(tmp_path / "absent.gds")
    assert code == 2 and figures == {} and "error" in error


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_garbled_input_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    if content == "truncated":
        data = write(tmp_path / "good.gds", metal_pair(METAL2, 0.5, 0.25, 2)).read_bytes()
        content = data[:len(data) // 2]
    path.write_bytes(content)
    code, _, figures, error = run(path)
    assert code == 2 and figures == {} and "error" in error


def test_missing_or_nested_top_cell_fails(tmp_path):
    child = ("finger", [(ACTIV, (0, 0, 2, 2))], [(10, 0)])
    path = write(tmp_path / "a.gds", tie(0, 0, 2, 2), [child])
    for name in ("nosuch", "finger"):
        code, _, figures, error = run(path, name)
        assert code == 2 and figures == {} and "no top cell" in error


def test_layout_without_checked_shapes_fails(tmp_path):
    code, _, figures, error = run(write(tmp_path / "a.gds", [((63, 0), (0, 0, 5, 5))]))
    assert code == 2 and figures == {} and "no shapes" in error


def test_missing_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, _, figures, error = run(write(tmp_path / "a.gds", metal_pair(METAL2, 0.5, 0.25, 2)), environment=environment)
    assert code == 2 and figures == {} and "error" in error


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""

# -----------------------------------------------------------------------------
# test_layout_rules.py    LU.b and wide-metal spacing on drawn cases
# -----------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO  = Path(__file__).resolve().parents[1]
TOOL  = REPO / "tools" / "layout_rules.py"
CASES = tomllib.loads((REPO / "tests" / "cases" / "layout_rules" / "cases.toml").read_text())
sys.path.insert(0, str(REPO))

from tools import layout_rules  # noqa: E402
from tools.layout_rules import LayoutError  # noqa: E402


RULES = ["LU.b"] + [rule[0] for rule in layout_rules.WIDE_RULES]


def draw(path, shapes, mirror=False, reverse=False, cells=("busq_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*layout_rules.LAYERS[layer])
            for left, bottom, right, top in (reversed(boxes) if reverse else boxes):
                box = db.DBox(-right, bottom, -left, top) if mirror else db.DBox(left, bottom, right, top)
                cell.shapes(index).insert(box)
    layout.write(str(path))
    return path


def results(tmp_path, shapes, **order):
    return {result.rule: result for result in layout_rules.check(draw(tmp_path / "case.gds", shapes, **order))}


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def relayered(shapes, layer):
    return {layer: boxes for boxes in shapes.values()}


# -----------------------------------------------------------------------------
# Drawn cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CASES))
def test_case(tmp_path, name):
    case = CASES[name]
    result = results(tmp_path, case["shapes"])[case["rule"]]
    if case.get("undecided"):
        assert result.violations is None
        assert not result.passed
        return
    assert result.violations == case["violations"]
    assert result.passed == (case["violations"] == 0)
    if "worst" in case:
        assert result.worst == pytest.approx(case["worst"], abs=0.01)
    else:
        assert result.worst is None


@pytest.mark.parametrize("name", ["lu_b_two_far", "m1_two_gaps"])
@pytest.mark.parametrize("mirror, reverse", [(False, True), (True, False), (True, True)])
def test_worst_in_any_order(tmp_path, name, mirror, reverse):
    case = CASES[name]
    result = results(tmp_path, case["shapes"], mirror=mirror, reverse=reverse)[case["rule"]]
    assert result.violations == case["violations"]
    assert result.worst == pytest.approx(case["worst"], abs=0.01)


def test_wide_pair_is_held_to_both_rules(tmp_path):
    found = results(tmp_path, CASES["m3_wide_close"]["shapes"])
    assert (found["M3.e"].violations, found["M3.f"].violations) == (0, 1)


@pytest.mark.parametrize("metal", [1, 2, 3, 4, 5])
def test_every_metal_has_its_own_rules(tmp_path, metal):
    found = results(tmp_path, relayered(CASES["m3_wide_close"]["shapes"], f"Metal{metal}"))
    failed = {rule for rule, result in found.items() if result.violations}
    assert failed == {f"M{metal}.f"}
    assert found["LU.b"].violations is None


def test_narrow_lines_keep_the_plain_space(tmp_path):
    found = results(tmp_path, relayered(CASES["m2_close"]["shapes"], "Metal1"))
    assert found["M1.e"].violations == 0
    assert found["M1.e"].worst == pytest.approx(0.22, abs=0.001)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    finished = run(draw(tmp_path / "clean.gds", CASES["lu_b_near"]["shapes"]))
    lines = finished.stdout.splitlines()
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert [line.split()[0] for line in lines[:-1]] == RULES
    assert "15.000 um" in lines[0]
    assert lines[-1] == "layout rules: PASS"


def test_one_violation_fails(tmp_path):
    shapes = CASES["lu_b_near"]["shapes"] | CASES["m1_close"]["shapes"]
    finished = run(draw(tmp_path / "m1.gds", shapes))
    lines = finished.stdout.splitlines()
    assert finished.returncode == 1
    assert "1 violations" in lines[RULES.index("M1.e")]
    assert "0.200 um" in lines[RULES.index("M1.e")]
    assert lines[-1] == "layout rules: FAIL"


def test_undecided_rule_fails(tmp_path):
    finished = run(draw(tmp_path / "metal.gds", CASES["m1_clear"]["shapes"]))
    assert finished.returncode == 1
    assert "undecided" in finished.stdout.splitlines()[0]
    assert finished.stdout.splitlines()[-1] == "layout rules: FAIL"


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def clean(tmp_path):
    return draw(tmp_path / "clean.gds", CASES["lu_b_near"]["shapes"])


def truncated(tmp_path):
    path = clean(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


@pytest.mark.parametrize("make, says", [
    (lambda tmp_path: tmp_path / "no_such.gds", "no such file"),
    (lambda tmp_path: tmp_path / "empty.gds", "empty file"),
    (lambda tmp_path: REPO / "tests" / "cases" / "garbled.txt", "not a GDS file"),
    (truncated, "unreadable GDS"),
])
def test_bad_file_fails(tmp_path, make, says):
    (tmp_path / "empty.gds").touch()
    path = make(tmp_path)
    with pytest.raises(LayoutError, match=says):
        layout_rules.check(path)
    finished = run(path)
    assert finished.returncode == 2
    assert says in finished.stderr
    assert finished.stdout.splitlines() == ["layout rules: FAIL"]


def test_top_cell_must_be_found(tmp_path):
    path = clean(tmp_path)
    with pytest.raises(LayoutError, match="no cell no_such_cell"):
        layout_rules.check(path, "no_such_cell")
    assert run(path, "--top", "no_such_cell").returncode == 2
    assert run(path, "--top", "busq_core").returncode == 0


def test_two_top_cells_need_a_choice(tmp_path):
    path = draw(tmp_path / "two.gds", CASES["lu_b_near"]["shapes"], cells=("busq_core", "spare"))
    with pytest.raises(LayoutError, match="2 top cells"):
        layout_rules.check(path)
    assert [result.rule for result in layout_rules.check(path, "busq_core")] == RULES


def test_cell_without_shapes_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", {})
    with pytest.raises(LayoutError, match="holds no shapes"):
        layout_rules.check(path)
    assert run(path).returncode == 2

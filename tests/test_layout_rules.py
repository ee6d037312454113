# ==============================================================================
# test_layout_rules.py    Known geometries for the own layout rules
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

klayout_db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CASES = json.loads((Path(__file__).resolve().parent / "cases/layout_rules.json").read_text())
SCRIPT = ROOT / "layout/rules.py"


def write_case(folder, shapes, name="case"):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*CASES["layers"][layer])
        cell.shapes(index).insert(klayout_db.DBox(left, bottom, right, top))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def finding(path, rule):
    found = [item for item in rules.check(path) if item.rule == rule]
    assert len(found) == 1
    return found[0]


def assert_figure(item, figure):
    if figure is None:
        assert item.figure is None or math.isinf(item.figure), item.line()
    else:
        assert item.figure == pytest.approx(figure, abs=0.006), item.line()


def marks(case):
    return [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [pytest.param(case, id=case["name"], marks=marks(case)) for case in CASES["tie"]])
def test_tie_distance(case, tmp_path):
    item = finding(write_case(tmp_path, case["shapes"]), "LU.b")
    assert item.passed is case["passes"], item.line()
    assert_figure(item, case["figure"])


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", [pytest.param(case, id=case["name"], marks=marks(case)) for case in CASES["spacing"]])
def test_wide_spacing(case, tmp_path):
    path = write_case(tmp_path, case["shapes"])
    item = finding(path, case["rule"])
    assert item.passed is case["passes"], item.line()
    assert_figure(item, case["figure"])
    others = [other for other in rules.check(path) if other.rule != case["rule"] and not other.passed]
    assert not others, [other.line() for other in others]


# ------------------------------------------------------------------------------
# Cases on both sides of every limit
# ------------------------------------------------------------------------------

def test_every_limit_has_cases():
    ties = [case for case in CASES["tie"] if "miss" not in case and case["figure"] is not None]
    assert any(case["passes"] and rules.TIE_REACH - 0.5 < case["figure"] <= rules.TIE_REACH for case in ties)
    assert any(not case["passes"] and rules.TIE_REACH < case["figure"] < rules.TIE_REACH + 0.5 for case in ties)
    for rule, _, _, _, space in rules.WIDE_RULES:
        cases = [case for case in CASES["spacing"] if case["rule"] == rule and "miss" not in case]
        assert any(case["passes"] and case["figure"] is not None and space <= case["figure"] <= 1.1 * space
                   for case in cases), f"{rule} has no pass just above its space"
        assert any(not case["passes"] and 0.9 * space <= case["figure"] < space
                   for case in cases), f"{rule} has no fail just below its space"
        assert any(case["passes"] and "run" in case["name"] and case["figure"] is None
                   for case in cases), f"{rule} has no run just under its limit"


# ------------------------------------------------------------------------------
# Command and its exit codes
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_passes_and_fails(tmp_path):
    passing = write_case(tmp_path, CASES["tie"][0]["shapes"], "near")
    failing = write_case(tmp_path, CASES["tie"][1]["shapes"], "far")
    result = run(passing)
    assert result.returncode == 0, result.stdout
    assert "near LU.b pass" in result.stdout
    assert len([line for line in result.stdout.splitlines() if line.startswith("near ")]) == 1 + len(rules.WIDE_RULES)
    result = run(passing, failing)
    assert result.returncode == 1
    assert "far LU.b violated" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = run(garbled)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_truncated_file_fails(tmp_path):
    whole = write_case(tmp_path, CASES["tie"][0]["shapes"], "whole")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:200])
    result = run(truncated, "--top", "whole")
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = write_case(tmp_path, CASES["tie"][0]["shapes"], "present")
    result = run(path, "--top", "absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stderr

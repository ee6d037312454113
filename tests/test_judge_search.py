# ==============================================================================
# test_judge_search.py    Known answers for the main-run verdict
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import judge_search  # noqa: E402
import measure  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "search_command_good.log"


def variant(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(old, new))
    return path


def test_good_run_passes():
    shown, failures = judge_search.judge(GOOD)
    assert failures == []
    assert "converged_code = 63" in shown
    assert any(line.startswith("raw bits after the search: 0100") for line in shown)


@pytest.mark.parametrize("old,new", [
    ("residual_codes = 2", "residual_codes = 3"),
    ("stream_faults = 0", "stream_faults = 1"),
    ("raw_rate_mbps = 200", "raw_rate_mbps = 193.75"),
])
def test_figure_past_its_limit_fails(tmp_path, old, new):
    _, failures = judge_search.judge(variant(tmp_path, old, new))
    assert len(failures) == 1
    assert new.split()[0] in failures[0]


@pytest.mark.parametrize("name", judge_search.FIGURES)
def test_missing_figure_fails(tmp_path, name):
    text = GOOD.read_text()
    line = next(line for line in text.splitlines() if line.startswith(name + " ="))
    _, failures = judge_search.judge(variant(tmp_path, line + "\n", ""))
    assert any(name in failure for failure in failures)


def test_missing_raw_bits_fail(tmp_path):
    _, failures = judge_search.judge(variant(tmp_path, "raw bits after the search:", "raw bits:"))
    assert failures


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        judge_search.judge(variant(tmp_path, "stream_faults = 0", "stream_faults = none"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        judge_search.judge(tmp_path / "command.log")


def test_limits_come_from_the_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "entropy.limits.toml").read_text()
    limits.write_text(text.replace('figure = "search.residual_codes"\nmax    = 2',
                                   'figure = "search.residual_codes"\nmax    = 1'))
    _, failures = judge_search.judge(GOOD, limits)
    assert len(failures) == 1 and "residual_codes" in failures[0]
    limits.write_text(text.replace('name   = "search_residual"', 'name   = "search_other"'))
    with pytest.raises(measure.MeasureError):
        judge_search.judge(GOOD, limits)


def test_exit_codes(tmp_path):
    script = ROOT / "benches" / "judge_search.py"
    good = subprocess.run([sys.executable, str(script), str(GOOD)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "converged_code = 63" in good.stdout
    bad = variant(tmp_path, "stream_faults = 0", "stream_faults = 2")
    failed = subprocess.run([sys.executable, str(script), str(bad)], capture_output=True, text=True)
    assert failed.returncode == 1
    absent = subprocess.run([sys.executable, str(script), str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert absent.returncode == 1

# ==============================================================================
# test_logic.py    Logic bench logs and model_search runs
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

MODEL_SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "entropy_model.sv",
                 ROOT / "model" / "model_loop.sv", ROOT / "model" / "model_search.sv"]
MODEL_LINES = ["model_code", "model_peak_code", "model_search_cycles", "model_misses",
               "model_ones", "model_p1", "model_min_entropy"]
STARTUP_CYCLES = 4096
SEARCH_CYCLES = 133
STREAM = 1001


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def test_good_log_gives_zero():
    assert logic.logic_failures(case("logic_good.log")) == 0


def test_two_failures_are_counted():
    assert logic.logic_failures(case("logic_two_failures.log")) == 2


def test_reset_log_gives_its_count():
    assert logic.read_count(case("reset_good.log"), "reset_unknowns") == 0


@pytest.mark.parametrize("name", ["logic_missing.log", "logic_garbled.log"])
def test_missing_or_garbled_line_raises(name):
    with pytest.raises(logic.LogicError):
        logic.logic_failures(case(name))


@pytest.mark.parametrize("old,new", [
    ("failures = 0", "failures = 0\nfailures = 0"),
    ("failures = 0", "failures = -1"),
    ("failures = 0", "failures ="),
    ("failures = 0", "failures = 1"),
])
def test_doubtful_count_raises(old, new):
    with pytest.raises(logic.LogicError):
        logic.logic_failures(case("logic_good.log").replace(old, new))


def test_count_disagreeing_with_fail_lines_raises():
    text = case("logic_two_failures.log").replace("failures = 2", "failures = 0")
    with pytest.raises(logic.LogicError):
        logic.logic_failures(text)


def test_reset_log_without_its_line_raises():
    with pytest.raises(logic.LogicError):
        logic.read_count(case("logic_good.log"), "reset_unknowns")


def test_broken_source_fails_the_build(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.build("broken_tb", source, tmp_path)


# ------------------------------------------------------------------------------
# model_search
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path_factory.mktemp("model_search") / "model_search.vvp"
    models = logic.cell_models()
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_search", "-o", str(image)]
                           + [str(source) for source in MODEL_SOURCES + models],
                           capture_output=True, text=True, timeout=60)
    messages = build.stdout + build.stderr
    assert build.returncode == 0, messages
    assert not any("warning" in line.lower() for line in logic.own_messages(messages, models)), messages
    return image


def run_model(image, folder, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs, *logic.model_plusargs()], capture_output=True,
                            text=True, timeout=60, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_noiseless_search_lands_within_one_code_of_its_peak(model_image, tmp_path):
    text = run_model(model_image, tmp_path, "+sigma_ps=0", "+offset_ps=-30", "+stream=64")
    names = [line.split(" = ")[0] for line in text.splitlines()
             if line.strip() and not line.startswith("model parameter ")]
    assert names == MODEL_LINES
    code = logic.read_count(text, "model_code")
    peak = logic.read_count(text, "model_peak_code")
    assert abs(code - peak) <= 1
    assert logic.read_count(text, "model_search_cycles") == STARTUP_CYCLES + SEARCH_CYCLES
    assert logic.read_count(text, "model_misses") == 0
    p1 = logic.read_value(text, "model_p1", float)
    assert p1 in (0.0, 1.0)
    assert logic.read_count(text, "model_ones") == 64 * p1
    assert logic.read_value(text, "model_min_entropy", float) == 0.0


@pytest.mark.parametrize("sigma", ["0", "1.0"])
def test_raw_file_size_follows_its_header(model_image, tmp_path, sigma):
    path = tmp_path / "stream.bin"
    text = run_model(model_image, tmp_path, f"+sigma_ps={sigma}", f"+stream={STREAM}",
                     f"+rawfile={path}")
    data = path.read_bytes()
    header, newline, payload = data.partition(b"\n")
    match = re.fullmatch(rb"RAWBITS 1 count=(\d+)", header)
    assert newline and match
    count = int(match.group(1))
    assert count == STREAM
    assert len(payload) == math.ceil(count / 8)

    bits = [(byte >> (7 - index)) & 1 for byte in payload for index in range(8)]
    assert sum(bits[:count]) == logic.read_count(text, "model_ones")
    assert not any(bits[count:])

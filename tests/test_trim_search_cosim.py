# ============================================================================
# test_trim_search_cosim.py
# ngspice and Icarus run of the trim_search_cosim wrapper
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

DECK = ROOT / "tests" / "cases" / "trim_search_cosim.sp"
WRAPPER = ROOT / "benches" / "lib" / "trim_search_cosim.spice"
RTL = ROOT / "rtl" / "trim_search.sv"

PERIOD = 5e-9
RELEASE = 15e-9
SEARCH_CYCLES = 133
STARTUP = 6
FIGURES = (
    "supply", "high_level", "async_code", "reset_code", "wait_code", "wait_done",
    "step_one_code", "t_done", "final_code", "done_final", "undefined_ns",
)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILURES = re.compile(
    r"error|unable to open|mismatched xspice|failed!|time reversal|shim failed",
    re.IGNORECASE,
)

RUNS = [
    (37, 1.2),
    (90, 1.08),
    (90, 1.32),
    (37, 1.32),
]


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def substitute(text, pattern, line):
    result, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise AssertionError(f"pattern {pattern!r} matched {count} times in the deck")
    return result


def write_deck(folder, target, vdd, vvp_path):
    text = DECK.read_text()
    text = substitute(text, r"^\.param vdd=.*$", f".param vdd={vdd}")
    text = substitute(text, r"^\.param target=.*$", f".param target={target}")
    text = substitute(text, r"^\.param startup=.*$", f".param startup={STARTUP}")
    text = substitute(text, r"^\.param rtl_vvp=.*$", f'.param rtl_vvp="{vvp_path}"')
    text = substitute(text, r"^\.include .*trim_search_cosim\.spice$", f".include {WRAPPER}")
    deck = folder / "trim_search_cosim.sp"
    deck.write_text(text)
    return deck


def parse_log(text):
    problems = [line for line in text.splitlines() if FAILURES.search(line)]
    if problems:
        raise AssertionError("simulator reported: " + " | ".join(problems[:5]))
    if "cosim_end" not in text:
        raise AssertionError("control block did not complete")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise AssertionError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise AssertionError(f"missing figures {missing}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise AssertionError("non-finite figure")
    return figures


@pytest.fixture(scope="module")
def vvp_path(tmp_path_factory):
    """trim_search built with a short start-up wait, at a lowercase path."""
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    folder = tmp_path_factory.mktemp("vvp")
    image = folder / "trim_search.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", f"-Ptrim_search.STARTUP_CYCLES={STARTUP}",
         "-s", "trim_search", "-o", str(image), str(RTL)]
        + [str(path) for path in logic.cell_models()],
        capture_output=True, text=True, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert image.is_file()
    assert str(image) == str(image).lower(), "ngspice 45 lowercases the vvp path; use a lowercase TMPDIR"
    return image


def simulate(folder, target, vdd, vvp):
    deck = write_deck(folder, target, vdd, vvp)
    run = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return parse_log(run.stdout + run.stderr)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target,vdd", RUNS)
def test_search_converges(tmp_path, vvp_path, target, vdd):
    figures = simulate(tmp_path, target, vdd, vvp_path)

    assert figures["supply"] == pytest.approx(vdd, abs=1e-6)
    assert figures["high_level"] == pytest.approx(vdd, abs=1e-3)
    assert figures["async_code"] == pytest.approx(64, abs=1e-3)
    assert figures["reset_code"] == pytest.approx(64, abs=1e-3)
    assert figures["wait_code"] == pytest.approx(64, abs=1e-3)
    assert figures["wait_done"] == pytest.approx(0, abs=1e-3)
    assert figures["step_one_code"] == pytest.approx(32 if target < 64 else 96, abs=1e-3)
    assert figures["final_code"] == pytest.approx(target, abs=1e-3)
    assert figures["done_final"] == pytest.approx(1.0, abs=1e-3)
    assert figures["undefined_ns"] < 0.5

    first_edge = RELEASE + PERIOD / 2
    cycles = (figures["t_done"] - first_edge) / PERIOD + 1
    assert cycles == pytest.approx(STARTUP + SEARCH_CYCLES, abs=0.1)


def test_parser_rejects_bad_output():
    good = "\n".join(
        [f"{name}              =  1.000000e+00" for name in FIGURES] + ["cosim_end"]
    )
    parse_log(good)
    with pytest.raises(AssertionError):
        parse_log(good.replace("cosim_end", ""))
    with pytest.raises(AssertionError):
        parse_log(good.replace("final_code", "final_cod"))
    with pytest.raises(AssertionError):
        parse_log(good + "\n meas tran final_code find code at=745n failed!")
    with pytest.raises(AssertionError):
        parse_log(good + "\n/x/trim_search.vvp: Unable to open input file.")
    with pytest.raises(AssertionError):
        parse_log("")

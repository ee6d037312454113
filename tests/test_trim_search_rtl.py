# ============================================================================
# test_trim_search_rtl.py
# Icarus self-check of trim_search against a reference search
# ============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_search_rtl.cases"
SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "tb" / "trim_search_tb.sv"]
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

SEARCH_CYCLES = 133
STARTUP_CYCLES = 4096
SHORT_STARTUP = 3
STEP_CYCLES = 19
SETTLE_CYCLES = 2
WINDOW = 16
ABORT_CYCLES = 40

RESULT = re.compile(
    r"^RESULT mode=(?P<mode>\w+) param=(?P<param>\d+) reset_code=(?P<reset_code>-?\d+) "
    r"reset_held=(?P<reset_held>[01]) wait_held=(?P<wait_held>[01]) "
    r"done_cycle=(?P<done_cycle>-?\d+) final=(?P<final>-?\d+) "
    r"held=(?P<held>[01]) known=(?P<known>[01]) done_early=(?P<done_early>[01])$"
)
ABORT = re.compile(
    r"^ABORT cycles=(\d+) code_before=(-?\d+) code_after=(-?\d+) done_after=(-?\d+)$"
)
POWERUP = re.compile(r"^POWERUP code=(\d+) done=(\d+) known=([01])$")
WAIT = re.compile(r"^WAIT cycles=(\d+)$")
RESTART = re.compile(r"^RESTART after=(\d+) done_cycle=(-?\d+)$")
SUMMARY = re.compile(r"^SUMMARY cases=(\d+)$")


# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

def lfsr_bits(seed, count):
    state = seed & 0xFFFF
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (feedback << 15)
    return bits


# A bit driven for an edge is registered there and counted on the next edge,
# so a step counts the bits driven for its positions 2 to 17 of 0 to 18.
def stand_in(mode, param, edge, code, lfsr):
    sample = (edge - 1) % STEP_CYCLES - SETTLE_CYCLES
    if mode == "threshold":
        return int(code > param)
    if mode == "head":
        return int(sample < 0 or sample < param)
    if mode == "tail":
        return int(sample < 0 or sample >= WINDOW - param)
    if mode == "lfsr":
        return lfsr[edge - 1]
    raise ValueError(f"unknown mode {mode}")


def reference_search(mode, param, edges=SEARCH_CYCLES):
    """Return the final code, the ones count of every step and the code after edges."""
    lfsr = lfsr_bits(param, SEARCH_CYCLES)
    code = 0x40
    counts = []
    edge = 0
    for bit in range(6, -1, -1):
        trial = 1 << bit
        ones = 0
        for position in range(STEP_CYCLES):
            edge += 1
            value = stand_in(mode, param, edge, code, lfsr)
            if SETTLE_CYCLES <= position < SETTLE_CYCLES + WINDOW:
                ones += value
            if position == STEP_CYCLES - 1:
                counts.append(ones)
                if ones > 8:
                    code &= ~trial
                if bit:
                    code |= trial >> 1
            if edge == edges:
                return code, counts
    return code, counts


def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        if line.strip():
            mode, param = line.split()
            cases.append((mode, int(param)))
    return cases


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def parse_log(text, cases):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if any(line.startswith("FATAL") for line in lines):
        raise AssertionError("testbench reported FATAL")
    single = {}
    for name, pattern in (("POWERUP", POWERUP), ("WAIT", WAIT), ("ABORT", ABORT),
                          ("RESTART", RESTART), ("SUMMARY", SUMMARY)):
        group = [pattern.match(line) for line in lines if line.startswith(name + " ")]
        if len(group) != 1 or group[0] is None:
            raise AssertionError(f"missing or garbled {name} line")
        single[name] = group[0]
    results = [RESULT.match(line) for line in lines if line.startswith("RESULT")]
    if len(results) != len(cases) or any(match is None for match in results):
        raise AssertionError(f"expected {len(cases)} RESULT lines, got {len(results)}")
    if int(single["SUMMARY"].group(1)) != len(cases):
        raise AssertionError("case count disagrees with SUMMARY")
    return single, results


@pytest.fixture(scope="module", params=[None, SHORT_STARTUP], ids=["default_wait", "short_wait"])
def simulation(request, tmp_path_factory):
    """Log of the testbench, and the start-up wait that the build must show."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    work = tmp_path_factory.mktemp("trim_search_rtl")
    image = work / "trim_search_tb.vvp"
    defines = [] if request.param is None else [f"-DSTARTUP={request.param}"]
    models = logic.cell_models()
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", *defines, "-s", "trim_search_tb", "-o", str(image)]
        + [str(source) for source in SOURCES + models],
        capture_output=True, text=True, timeout=60,
    )
    messages = build.stdout + build.stderr
    assert build.returncode == 0, messages
    assert not any("warning" in line.lower() for line in logic.own_messages(messages, models)), messages
    run = subprocess.run(
        ["vvp", "-n", str(image), f"+cases={CASES}"],
        capture_output=True, text=True, timeout=120, cwd=work,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    cases = read_cases()
    expected_wait = STARTUP_CYCLES if request.param is None else request.param
    return cases, parse_log(run.stdout, cases), expected_wait


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_reset_from_power_up(simulation):
    _, (single, _), _ = simulation
    powerup = single["POWERUP"]
    assert powerup.group(3) == "1"
    assert int(powerup.group(1)) == 64
    assert int(powerup.group(2)) == 0


def test_code_after_reset(simulation):
    cases, (_, results), _ = simulation
    for (mode, param), match in zip(cases, results):
        assert (match["mode"], int(match["param"])) == (mode, param)
        assert int(match["reset_code"]) == 64, f"{mode} {param}"
        assert match["reset_held"] == "1", f"code or done moved in reset, {mode} {param}"


def test_wait_holds_mid_code(simulation):
    cases, (single, results), wait = simulation
    assert int(single["WAIT"].group(1)) == wait
    for (mode, param), match in zip(cases, results):
        assert match["wait_held"] == "1", f"code or done moved during the wait, {mode} {param}"


def test_done_after_the_wait_and_the_search(simulation):
    cases, (_, results), wait = simulation
    for (mode, param), match in zip(cases, results):
        assert int(match["done_cycle"]) == wait + SEARCH_CYCLES, f"{mode} {param}"
        assert match["done_early"] == "0", f"done rose early in {mode} {param}"
        assert match["held"] == "1", f"code or done not held in {mode} {param}"


def test_no_unknown_outputs(simulation):
    cases, (_, results), _ = simulation
    for (mode, param), match in zip(cases, results):
        assert match["known"] == "1", f"X on outputs in {mode} {param}"


def test_final_codes(simulation):
    cases, (_, results), _ = simulation
    for (mode, param), match in zip(cases, results):
        expected, _ = reference_search(mode, param)
        assert int(match["final"]) == expected, f"{mode} {param}"


@pytest.mark.parametrize("threshold", [0, 1, 63, 64, 126, 127])
def test_threshold_lands_on_target(simulation, threshold):
    cases, (_, results), _ = simulation
    found = {(mode, param): match for (mode, param), match in zip(cases, results)}
    assert ("threshold", threshold) in found
    assert int(found[("threshold", threshold)]["final"]) == threshold


def test_tie_keeps_the_bit(simulation):
    cases, (_, results), _ = simulation
    found = {(mode, param): int(match["final"]) for (mode, param), match in zip(cases, results)}
    assert found[("head", 8)] == 127
    assert found[("tail", 8)] == 127
    assert found[("head", 9)] == 0
    assert found[("tail", 9)] == 0
    ties = [
        count
        for mode, param in cases if mode == "lfsr"
        for count in reference_search(mode, param)[1]
        if count == 8
    ]
    assert ties, "no lfsr case exercises a tie"


def test_reset_in_the_middle_of_a_search(simulation):
    _, (single, _), _ = simulation
    abort = single["ABORT"]
    expected, _ = reference_search("head", WINDOW, edges=ABORT_CYCLES)
    assert int(abort.group(1)) == ABORT_CYCLES
    assert int(abort.group(2)) == expected
    assert int(abort.group(3)) == 64
    assert int(abort.group(4)) == 0


def test_reset_during_the_wait_restarts_it(simulation):
    _, (single, _), wait = simulation
    restart = single["RESTART"]
    assert int(restart.group(1)) == (wait + 1) // 2
    assert int(restart.group(2)) == wait + SEARCH_CYCLES


def test_parser_rejects_truncated_output():
    cases = read_cases()
    good = ["POWERUP code=64 done=0 known=1", "WAIT cycles=3"]
    good += [
        f"RESULT mode={mode} param={param} reset_code=64 reset_held=1 wait_held=1 done_cycle=136 "
        f"final=0 held=1 known=1 done_early=0"
        for mode, param in cases
    ]
    good += ["ABORT cycles=40 code_before=16 code_after=64 done_after=0",
             "RESTART after=2 done_cycle=136", f"SUMMARY cases={len(cases)}"]
    parse_log("\n".join(good), cases)
    with pytest.raises(AssertionError):
        parse_log("\n".join(good[:-4]), cases)
    with pytest.raises(AssertionError):
        parse_log("\n".join(good).replace("final=0", "final=x", 1), cases)
    with pytest.raises(AssertionError):
        parse_log("\n".join(line for line in good if not line.startswith("WAIT")), cases)
    with pytest.raises(AssertionError):
        parse_log("\n".join(good).replace("RESTART after=2", "RESTART after=", 1), cases)
    with pytest.raises(AssertionError):
        parse_log("", cases)

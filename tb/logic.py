#!/usr/bin/env python3
# ==============================================================================
# logic.py    Logic bench and reset test in Icarus
# ==============================================================================
"""Command bench: builds and runs the logic bench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "entropy_model.sv",
           ROOT / "model" / "model_loop.sv"]
KIT_VERILOG = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
BENCHES = {"logic_tb": ROOT / "tb" / "logic_tb.sv", "reset_tb": ROOT / "tb" / "reset_tb.sv"}
MODEL_POINT = ROOT / "model" / "typical.args"
BUILD_LIMIT = 120                     # seconds
RUN_LIMIT = 600                       # seconds; a hung bench is a failed run
FAILURE_PREFIX = "FAIL "


class LogicError(Exception):
    """A build, run or log that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def read_value(text, name, convert=int):
    """The value of the single `name = value` line of a log."""
    named = re.compile(rf"^\s*{re.escape(name)}\s*=")
    lines = [line.strip() for line in text.splitlines() if named.match(line)]
    if not lines:
        raise LogicError(f"no line '{name} = ...'")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines '{name} = ...'")
    value = lines[0].partition("=")[2].strip()
    try:
        return convert(value)
    except ValueError as error:
        raise LogicError(f"garbled line '{lines[0]}'") from error


def read_count(text, name):
    """A count of the log, a whole number of at least zero."""
    value = read_value(text, name, str)
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"garbled line '{name} = {value}'")
    return int(value)


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith(FAILURE_PREFIX)]


def logic_failures(text):
    """The failure count of the logic bench, which must match its FAIL lines."""
    count = read_count(text, "failures")
    listed = len(failure_lines(text))
    if listed != count:
        raise LogicError(f"failures = {count} but {listed} FAIL lines")
    return count


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def cell_models():
    """The kit's Verilog models of the standard cells, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    paths = [Path(root) / KIT_VERILOG / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return paths


def own_messages(text, models):
    """Compiler lines about our sources, without those about the kit's models."""
    prefixes = tuple(str(path) for path in models)
    return [line for line in text.strip().splitlines() if not line.startswith(prefixes)]


def build(bench, source, folder):
    image = folder / f"{bench}.vvp"
    models = cell_models()
    command = ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image)]
    command += [str(path) for path in SOURCES + [source] + models]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"iverilog did not run on {bench}: {error}") from error
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        first = messages.splitlines()[0] if messages else f"exit {result.returncode}"
        raise LogicError(f"iverilog failed on {bench}: {first}")
    ours = own_messages(messages, models)
    if any("warning" in line.lower() for line in ours):
        raise LogicError(f"iverilog warned on {bench}: {ours[0]}")
    return image


def model_plusargs(path=MODEL_POINT):
    """The model's parameters, one plusarg a line; the model stops on a missing one."""
    return [line.strip() for line in Path(path).read_text().splitlines() if line.startswith("+")]


def run(bench, image, folder):
    log = folder / f"{bench}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + model_plusargs(), capture_output=True, text=True,
                                timeout=RUN_LIMIT, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"vvp did not finish {bench}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode} on {bench}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        logs = {}
        for bench, source in BENCHES.items():
            logs[bench] = run(bench, build(bench, source, folder), folder)
        failures = logic_failures(logs["logic_tb"])
        unknowns = read_count(logs["reset_tb"], "reset_unknowns")
    except (OSError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failure_lines(logs["logic_tb"]):
        print(f"logic: {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

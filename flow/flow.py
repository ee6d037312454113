#!/usr/bin/env python3
# ==============================================================================
# flow.py    Stock OpenROAD flow and corner timing of trim_search
# ==============================================================================
"""Run the stock OpenROAD flow on trim_search and print its slack and violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT           = Path(__file__).resolve().parents[1]
FLOW_DIR       = ROOT / "flow"
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

WORK_HOME      = ROOT / "build" / "flow"
PLATFORM       = "ihp-sg13g2"
DESIGN         = "trim_search"
VARIANT        = "base"
NUM_CORES      = 2

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE         = {"early": 0.95, "late": 1.05}
POWER_LIBERTY  = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_SOURCES  = [ROOT / "model" / "entropy_model.sv", ROOT / "tb" / "power_tb.sv"]
POWER_SCOPE    = "power_tb/search"
STREAM_LINES   = ("power_done_cycles", "power_code", "power_stream_cycles", "power_raw_bit_toggles")
SIMULATION_LIMIT = 600                # seconds; a hung power run is a failed run

# OpenSTA reports a slack of about 1e39 ns when no path is timed.
UNTIMED_NS     = 1e6

NUMBER         = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_KEYS     = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DRC_LINE       = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_LINE   = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.M)
SLACK_LINE     = re.compile(r"^worst_(setup|hold)_slack_ns = (.*)$", re.M)
ANNOTATION     = re.compile(r"^\s*(vcd|unannotated)\s+(\S+)\s*$", re.M)
DERATE_LINE    = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$", re.M)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def read_text(path):
    """Text of a report, which must exist and hold something."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def number(word, what):
    """A finite float, or a FlowError naming what it was meant to be."""
    if not re.fullmatch(NUMBER, word.strip()):
        raise FlowError(f"{what} is not a number: {word.strip()!r}")
    value = float(word)
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {word.strip()!r}")
    return value


def count(word, what):
    """A whole number of zero or more."""
    value = number(str(word), what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what} is not a count: {word!r}")
    return int(value)


def route_counts(text, source="route json"):
    """DRC errors and antenna-violating nets from the detailed-route json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not json: {error.msg}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{source} holds no metrics")

    found = []
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise FlowError(f"{source} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{key} in {source} is not a count: {value!r}")
        found.append(count(value, f"{key} in {source}"))
    return tuple(found)


def route_log_counts(text, source="route log"):
    """Final DRC count and final antenna-violating nets as the route log reports them."""
    drc = DRC_LINE.findall(text)
    antenna = ANTENNA_LINE.findall(text)
    if not drc:
        raise FlowError(f"{source} reports no DRC count (DRT-0199)")
    if not antenna:
        raise FlowError(f"{source} reports no antenna check (ANT-0002)")
    return (count(drc[-1], f"DRC count in {source}"),
            count(antenna[-1], f"antenna nets in {source}"))


def corner_slacks(text, source="STA log"):
    """Worst setup and hold slack in ns, each printed exactly once."""
    found = {}
    for kind, word in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"{source} prints the {kind} slack twice")
        found[kind] = number(word, f"{kind} slack in {source}")
        if abs(found[kind]) >= UNTIMED_NS:
            raise FlowError(f"{source} times no {kind} path")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{source} prints no {kind} slack")
    return found["setup"], found["hold"]


def derates(text, source="SDC"):
    """Early and late timing derates, each set exactly once."""
    found = {}
    for kind, word in DERATE_LINE.findall(text):
        if kind in found:
            raise FlowError(f"{source} sets the {kind} derate twice")
        found[kind] = number(word, f"{kind} derate in {source}")
    for kind in ("early", "late"):
        if kind not in found:
            raise FlowError(f"{source} sets no {kind} derate")
    return found["early"], found["late"]


def power_total_uw(text, source="power json"):
    """Total power of the design in uW from OpenSTA's json power report."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not json: {error.msg}") from error
    total = report.get("Total") if isinstance(report, dict) else None
    if not isinstance(total, dict) or "total" not in total:
        raise FlowError(f"{source} has no total power")
    value = total["total"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"total power in {source} is not a number: {value!r}")
    watts = number(str(value), f"total power in {source}")
    if watts <= 0:
        raise FlowError(f"total power in {source} is not positive: {value!r}")
    return watts * 1e6


def annotated_pins(text, source="power log"):
    """Pins that the VCD annotates. Every pin must be annotated."""
    found = {}
    for kind, word in ANNOTATION.findall(text):
        if kind in found:
            raise FlowError(f"{source} reports {kind} pins twice")
        found[kind] = count(word, f"{kind} pins in {source}")
    for kind in ("vcd", "unannotated"):
        if kind not in found:
            raise FlowError(f"{source} reports no {kind} pin count")
    if found["vcd"] == 0:
        raise FlowError(f"{source}: the VCD annotates no pin")
    if found["unannotated"] != 0:
        raise FlowError(f"{source}: {found['unannotated']} pins have no activity from the VCD")
    return found["vcd"]


def stream_figures(text, source="power run"):
    """Cycles to done, final code, stream length and raw-bit toggles of the power run."""
    found = {}
    for name in STREAM_LINES:
        try:
            found[name] = logic.read_count(text, name)
        except logic.LogicError as error:
            raise FlowError(f"{source}: {error}") from error
    if found["power_stream_cycles"] == 0:
        raise FlowError(f"{source} streamed no cycle")
    if found["power_raw_bit_toggles"] > found["power_stream_cycles"]:
        raise FlowError(f"{source} toggles raw_bit more often than once a cycle")
    return found


def worst(*values):
    return min(values)


def figures(slacks, drc_errors, antenna_nets, power=None):
    """Printed lines from {corner: (setup, hold)}, the route counts and the power run."""
    lines = []
    for kind, index in (("setup", 0), ("hold", 1)):
        for corner in CORNER_LIBERTY:
            lines.append((f"{kind}_slack_{corner}_ns", slacks[corner][index]))
    for kind, index in (("setup", 0), ("hold", 1)):
        lines.append((f"{kind}_slack_ns", worst(*(slacks[corner][index] for corner in CORNER_LIBERTY))))
    lines += [("route_drc_errors", drc_errors), ("antenna_violations", antenna_nets),
              ("route_violations", drc_errors + antenna_nets)]
    if power is not None:
        total_uw, stream = power
        activity = stream["power_raw_bit_toggles"] / stream["power_stream_cycles"]
        lines += [("logic_power_uw", float(total_uw)),
                  ("logic_power_stream_cycles", stream["power_stream_cycles"]),
                  ("logic_power_raw_bit_activity", float(activity))]
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in lines]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, environment):
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}") from error
    return done.returncode


def run_flow(flow_home, log_dir):
    environment = os.environ | {"OMP_WAIT_POLICY": "PASSIVE"}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", f"NUM_CORES={NUM_CORES}", "finish"]
    log = log_dir / "flow.log"
    if (code := run(command, log, environment)) != 0:
        raise FlowError(f"the flow stopped with exit {code}; see {log}")


def time_corner(flow_home, log_dir, corner, results):
    environment = os.environ | {
        "SLACK_LIBERTY": str(Path(flow_home) / "platforms" / PLATFORM / "lib" / CORNER_LIBERTY[corner]),
        "SLACK_ODB":     str(results / "6_final.odb"),
        "SLACK_SDC":     str(results / "6_final.sdc"),
        "SLACK_SPEF":    str(results / "6_final.spef"),
    }
    for key in ("SLACK_LIBERTY", "SLACK_ODB", "SLACK_SPEF"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"{environment[key]} is missing")

    openroad = os.environ.get("OPENROAD_EXE", "openroad")
    command = [openroad, "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW_DIR / "slack.tcl")]
    log = log_dir / f"sta_{corner}.log"
    if (code := run(command, log, environment)) != 0:
        raise FlowError(f"OpenSTA at the {corner} corner stopped with exit {code}; see {log}")
    return corner_slacks(read_text(log), str(log))


def stream_activity(log_dir, results):
    """VCD of the routed netlist streaming after done, around the model at tt."""
    folder = log_dir / "power"
    folder.mkdir(exist_ok=True)
    image = folder / "power_tb.vvp"
    vcd = folder / "stream.vcd"
    try:
        models = logic.cell_models()
        plusargs = logic.model_plusargs()
    except (OSError, logic.LogicError) as error:
        raise FlowError(f"the power run cannot start: {error}") from error
    sources = [results / "6_final.v"] + POWER_SOURCES + models
    build = [os.environ.get("IVERILOG", "iverilog"), "-g2012", "-s", "power_tb", "-o", str(image)]
    if (code := run(build + [str(path) for path in sources], folder / "build.log", os.environ)) != 0:
        raise FlowError(f"iverilog failed on the power run with exit {code}; see {folder / 'build.log'}")

    log = folder / "power_tb.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}"] + plusargs, cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=SIMULATION_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"the power run did not finish: {error}") from error
    if done.returncode != 0:
        raise FlowError(f"the power run stopped with exit {done.returncode}; see {log}")
    return vcd, stream_figures(read_text(log), str(log))


def logic_power(flow_home, log_dir, results, vcd):
    """Total power in uW at the typical Liberty with the activity of the VCD."""
    json_path = log_dir / "power" / "power.json"
    environment = os.environ | {
        "POWER_LIBERTY": str(Path(flow_home) / "platforms" / PLATFORM / "lib" / POWER_LIBERTY),
        "POWER_ODB":     str(results / "6_final.odb"),
        "POWER_SDC":     str(results / "6_final.sdc"),
        "POWER_SPEF":    str(results / "6_final.spef"),
        "POWER_VCD":     str(vcd),
        "POWER_SCOPE":   POWER_SCOPE,
        "POWER_JSON":    str(json_path),
    }
    for key in ("POWER_LIBERTY", "POWER_ODB", "POWER_SPEF", "POWER_VCD"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"{environment[key]} is missing")
    if json_path.exists():
        json_path.unlink()

    openroad = os.environ.get("OPENROAD_EXE", "openroad")
    command = [openroad, "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW_DIR / "power.tcl")]
    log = log_dir / "power" / "power.log"
    if (code := run(command, log, environment)) != 0:
        raise FlowError(f"OpenSTA's power report stopped with exit {code}; see {log}")
    annotated_pins(read_text(log), str(log))
    return power_total_uw(read_text(json_path), str(json_path))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")

    # Empty the work folder first. A failed run must not hand on the results of an older one.
    log_dir = Path(os.environ.get("SIGNOFF_DIR") or WORK_HOME).resolve()
    try:
        if WORK_HOME.exists():
            shutil.rmtree(WORK_HOME)
        WORK_HOME.mkdir(parents=True)
        log_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FlowError(f"cannot prepare the work folders: {error}") from error

    run_flow(flow_home, log_dir)

    results = WORK_HOME / "results" / PLATFORM / DESIGN / VARIANT
    logs = WORK_HOME / "logs" / PLATFORM / DESIGN / VARIANT
    sdc = results / "6_final.sdc"
    if derates(read_text(sdc), str(sdc)) != (DERATE["early"], DERATE["late"]):
        raise FlowError(f"{sdc} does not carry the derates {DERATE['early']} and {DERATE['late']}")

    route_json = logs / "5_2_route.json"
    route_log = logs / "5_2_route.log"
    drc_errors, antenna_nets = route_counts(read_text(route_json), str(route_json))
    if route_log_counts(read_text(route_log), str(route_log)) != (drc_errors, antenna_nets):
        raise FlowError(f"{route_json} and {route_log} disagree on the route violations")

    slacks = {corner: time_corner(flow_home, log_dir, corner, results) for corner in CORNER_LIBERTY}
    vcd, stream = stream_activity(log_dir, results)
    total_uw = logic_power(flow_home, log_dir, results, vcd)
    for line in figures(slacks, drc_errors, antenna_nets, (total_uw, stream)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

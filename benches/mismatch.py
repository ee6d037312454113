#!/usr/bin/env python3
# ==============================================================================
# mismatch.py    Mismatch runs by device group, and the search under mismatch
# ==============================================================================
"""Review runs outside CI, on a scratch copy of the netlists.

groups: D at mid-code over fixed seeds at tt, with mismatch on one device
group at a time (mm_ok=0 on every other sg13_lv instance), then on all.
offsets: D at mid-code over fixed seeds with mismatch on every device, and
the seeds that the search run takes from them.
search: the search bench of benches/search.py at tt under chosen seeds.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BLOCKS = ["toggle_splitter", "delay_pair", "trim_dac", "bias_mirror", "nand_latch", "strongarm_ff"]
PERIOD = 5e-9
FIRST_EDGE = 0.5e-9
CYCLES = 3

# ------------------------------------------------------------------------------
# Device groups, by subcircuit.instance
# ------------------------------------------------------------------------------
GROUPS = {
    "splitter chains":                 r"^toggle_splitter\.",
    "race switches":                   r"^delay_pair\.XMo[ab]$",
    "arm switches":                    r"^delay_pair\.XMp[ab]$",
    "dumps and dump drivers":          r"^delay_pair\.XM(d[ab][12]|i[ab][np])$",
    "restoring inverters":             r"^delay_pair\.XMr[ab][np]$",
    "mid inverters, drivers, dummies": r"^delay_pair\.XM([mq][ab][np]|f[ab][np][12])$",
    "pull-ups and hold devices":       r"^delay_pair\.XM[guh][ab]\d$",
    "tails and cascodes":              r"^delay_pair\.XM[tk][ab]$",
    "stage S, strobe, shared bias":    r"^delay_pair\.XM([tkop]s|[dguh]s[12]|[irmq]s[np]|fs[np][12]|bp|bn|gp|g1|g2|f|cr)$",
    "latch and StrongARM":             r"^(nand_latch|strongarm_ff)\.",
    "DAC and bias mirror":             r"^(trim_dac|bias_mirror)\.",
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------

def masked(text, keep):
    """Turn off the mismatch draw of every sg13_lv instance outside keep."""
    lines, subckt = [], None
    for line in text.splitlines():
        opened = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if opened:
            subckt = opened.group(1)
        device = re.match(r"\s*(X\S+)\s.*\bsg13_lv_[np]mos\b", line, re.I)
        if device and not (keep and re.search(keep, f"{subckt}.{device.group(1)}")):
            line = line.split("$")[0].rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist(keep=None):
    text = "".join((ROOT / "ip" / f"{block}.spice").read_text() + "\n" for block in BLOCKS)
    return masked(text, keep) if keep is not None else text


def header(seed, vdd=1.2, temp=27):
    library = "mos_tt_mismatch" if seed else "mos_tt"
    return (f".lib {MODELS}/cornerMOSlv.lib {library}\n"
            f".lib {MODELS}/cornerMOShv.lib mos_tt\n"
            f".option seed={seed or 1} method=gear reltol=1e-4\n"
            f".temp {temp}\n.param vdd={vdd}\n"
            f".include {STDCELL}\n")


def d_deck(seed, cells, code=64, vdd=1.2):
    bits = "\n".join(f"Vc{k} c{k}_g 0 {{vdd*{(code >> k) & 1}}}\nXb{k} code{k} c{k}_g vdd 0 sg13g2_buf_1"
                     for k in range(7))
    last = FIRST_EDGE + (CYCLES - 1) * PERIOD
    return f"""mismatch: D at mid-code
{header(seed, vdd)}.include {cells}
.include {ROOT / 'ip' / 'entropy_core.spice'}
Vdd    vdd    0 {{vdd}}
.include {ROOT / 'benches' / 'lib' / 'clock_drive.spice'}
Xclk   clk    0 clock_drive first={FIRST_EDGE} duty_first={{clk_duty_high}} duty_second={{clk_duty_low}}
Iref   vdd    iref 8u
Rref   vdd    iref 10meg
Vstep  guard  0 pulse(0 1m {last + 50e-12} 10p 10p 1f 20p 60)
Rstep  guard  0 1k
{bits}
Xcore clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
Xload bit_q bit vdd 0 sg13g2_buf_1
.control
save v(xcore.in_a) v(xcore.in_b)
tran 20p {last + 1.5e-9}
meas tran ta when v(xcore.in_a)={vdd / 2} rise={CYCLES}
meas tran tb when v(xcore.in_b)={vdd / 2} rise={CYCLES}
let d = (tb - ta) * 1e12
echo "d_ps = $&d"
.endc
.end
"""


def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=PDK / "libs.tech" / "ngspice" / "osdi"))
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


def d_figure(log_text):
    """The d_ps figure of one run; a missing or failed measure is an error."""
    if re.search(r"meas.*failed|Error", log_text, re.I):
        raise RunError("a measure failed")
    found = re.findall(r"^d_ps = (\S+)$", log_text, re.M)
    if len(found) != 1:
        raise RunError("no single d_ps line")
    try:
        value = float(found[0])
    except ValueError as error:
        raise RunError(f"unparsed d_ps {found[0]!r}") from error
    if not math.isfinite(value):
        raise RunError("d_ps is not finite")
    return value


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def sigma(values):
    """Sample standard deviation; fewer than two values is an error."""
    values = list(values)
    if len(values) < 2:
        raise RunError("fewer than two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def spread_order(offsets, count):
    """Seeds for the search run: the largest offset of each sign first, then
    alternate signs by size until count seeds are chosen."""
    positive = sorted((s for s in offsets if offsets[s] > 0), key=lambda s: -offsets[s])
    negative = sorted((s for s in offsets if offsets[s] < 0), key=lambda s: offsets[s])
    if not positive or not negative:
        raise RunError("the offsets do not take both signs")
    chosen = []
    while len(chosen) < count and (positive or negative):
        for side in (positive, negative):
            if side and len(chosen) < count:
                chosen.append(side.pop(0))
    return chosen


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def group_run(name, keep, seeds, scratch, jobs):
    folder = scratch / re.sub(r"\W+", "_", name).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(netlist(keep))

    def one(seed):
        result = run_ngspice(folder / f"seed{seed}", d_deck(seed, cells))
        return seed, d_figure(result.stdout)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, seeds))


def check_groups(text):
    """Every sg13_lv instance belongs to exactly one group."""
    subckt, problems = None, []
    for line in text.splitlines():
        opened = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if opened:
            subckt = opened.group(1)
        device = re.match(r"\s*(X\S+)\s.*\bsg13_lv_[np]mos\b", line, re.I)
        if device:
            name = f"{subckt}.{device.group(1)}"
            owners = [group for group, keep in GROUPS.items() if re.search(keep, name)]
            if len(owners) != 1:
                problems.append(f"{name} in {len(owners)} groups")
    if problems:
        raise RunError("; ".join(problems))


def groups(args):
    check_groups(netlist())
    scratch = Path(args.scratch)
    seeds = list(range(1, args.seeds + 1))
    table = []
    for name, keep in GROUPS.items():
        values = group_run(name, keep, seeds, scratch, args.jobs)
        table.append((name, sigma(values.values())))
        print(f"{name:34s} {table[-1][1]:6.2f} ps", flush=True)
    whole = group_run("all devices", r".", seeds, scratch, args.jobs)
    print(f"{'root-sum-square of the groups':34s} {root_sum_square(s for _, s in table):6.2f} ps")
    print(f"{'all devices at once':34s} {sigma(whole.values()):6.2f} ps")
    print("offsets of all devices by seed (D at code 64, ps): "
          + " ".join(f"{seed}:{value:+.2f}" for seed, value in sorted(whole.items())))
    return 0


def offsets(args):
    seeds = list(range(1, args.seeds + 1))
    whole = group_run("all devices", r".", seeds, Path(args.scratch), args.jobs)
    print(f"{'all devices at once':34s} {sigma(whole.values()):6.2f} ps")
    print("offsets of all devices by seed (D at code 64, ps): "
          + " ".join(f"{seed}:{value:+.2f}" for seed, value in sorted(whole.items())))
    print("search seeds: " + ",".join(str(seed) for seed in spread_order(whole, args.count)))
    return 0


def search(args):
    scratch = Path(args.scratch)
    seeds = [int(seed) for seed in args.seeds.split(",")]
    cells = scratch / "cells.spice"
    scratch.mkdir(parents=True, exist_ok=True)
    cells.write_text(netlist())

    def one(seed):
        folder = scratch / f"seed{seed}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=PDK / "libs.tech" / "ngspice" / "osdi"))
        (folder / "header.spice").write_text(header(seed))
        # HOME holds the .spiceinit too, for the block decks that the bench runs
        # in folders of their own.
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(cells),
                   SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt",
                   SIGNOFF_SEED=str(seed), HOME=str(folder))
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "search.py")], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        (folder / "command.log").write_text(result.stdout + result.stderr)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        return seed, result.returncode, figures

    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, seeds))
    failed = 0
    print("seed  exit  converged  swept peak  residual  stream faults")
    for seed, code, figures in rows:
        print(f"{seed:4d}  {code:4d}  {figures.get('converged_code', '-'):>9}  "
              f"{figures.get('swept_peak_code', '-'):>10}  {figures.get('residual_codes', '-'):>8}  "
              f"{figures.get('stream_faults', '-'):>13}")
        residual = figures.get("residual_codes")
        if code or residual is None or int(residual) > 2 or figures.get("stream_faults") != "0":
            failed += 1
    print(f"{failed} of {len(rows)} seeds missed the residual or the stream")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    by_group = commands.add_parser("groups")
    by_group.add_argument("--seeds", type=int, default=30)
    by_group.add_argument("--jobs", type=int, default=6)
    by_group.add_argument("--scratch", default=str(ROOT / "build" / "mismatch_groups"))
    by_group.set_defaults(run=groups)
    offset = commands.add_parser("offsets")
    offset.add_argument("--seeds", type=int, default=30)
    offset.add_argument("--count", type=int, default=6)
    offset.add_argument("--jobs", type=int, default=6)
    offset.add_argument("--scratch", default=str(ROOT / "build" / "mismatch_offsets"))
    offset.set_defaults(run=offsets)
    searched = commands.add_parser("search")
    searched.add_argument("--seeds", required=True, help="comma-separated seed numbers")
    searched.add_argument("--jobs", type=int, default=6)
    searched.add_argument("--scratch", default=str(ROOT / "build" / "search_mismatch"))
    searched.set_defaults(run=search)
    args = parser.parse_args()
    try:
        return args.run(args)
    except RunError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

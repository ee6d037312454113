#!/usr/bin/env python3
# ==============================================================================
# search.py    Whole circuit with trim_search in the loop
# ==============================================================================
"""Command bench: the seven-step search on the transistors, then a code sweep.

Runs in SIGNOFF_DIR with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
The first deck runs entropy_core from reset with trim_search co-simulated in
Icarus until done and 32 cycles more. The second sweeps nine codes about the
converged code, each from its own operating point for two cycles, and takes
the code of the longest resolution time as the swept peak.

The transient starts from an operating point with the bias settled, so
trim_search is built here with a start-up wait of STARTUP_WAIT cycles in place
of its default, which covers the bias start-up from iref = 0.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

PERIOD = 5e-9
FIRST_EDGE = 1e-9
RESET_CYCLES = 0
STARTUP_WAIT = 2
SEARCH_CYCLES = 133
STREAM_CYCLES = 32
SWEEP_HALF = 4
SWEEP_START = 5e-9
SWEEP_WINDOW = 5.9e-9                 # second clock cycle of a swept code
SWEEP_STOP = 9e-9
RTL = ROOT / "rtl" / "trim_search.sv"
VVP_LOCAL = "trim_search.vvp"         # ngspice lowercases model strings, so a local name
HANG_LIMIT = 3600                     # seconds; a hung co-simulation is a failed run
COSIM_ERRORS = ("Unable to open input file", "mismatched XSPICE", "can not be reused")

CORE_NODES = ["v(xcore.in_a)", "v(xcore.in_b)", "v(xcore.q)", "v(xcore.qb)",
              "v(xcore.strobe)", "v(bit)", "v(clk)"]
SLAVE_NODES = ["v(bitb)", "v(xcore.xff.set_n)", "v(xcore.xff.rst_n)"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common_lines(header, netlist):
    return f"""\
.include {header}
.include {netlist}
.include {ROOT / 'ip' / 'entropy_core.spice'}
.include {ROOT / 'benches' / 'lib' / 'clock_drive.spice'}
.csparam vdd_cs = {{vdd}}

* The first cycle runs at the high end of the duty range and the next at the
* low end, as in the trim deck. The sweep's second cycle, where D is taken,
* then follows the same clock as the trim law's D.
Vdd    vdd    0 {{vdd}}
Xclk   clk    0 clock_drive first={FIRST_EDGE:.4g} period={PERIOD:.4g} duty_first={{clk_duty_high}} duty_second={{clk_duty_low}}
Iref   vdd    iref 8u
Rref   vdd    iref 10meg

Xcore clk iref code0 code1 code2 code3 code4 code5 code6 bit bitb vdd 0 entropy_core
"""


RELEASE = FIRST_EDGE + RESET_CYCLES * PERIOD + 2.5e-9

# the clock edge after the stream's last sample, and half a cycle more
STOP = FIRST_EDGE + (RESET_CYCLES + STARTUP_WAIT + SEARCH_CYCLES + STREAM_CYCLES + 1) * PERIOD \
    + PERIOD / 2


def loop_deck(header, netlist):
    stop = STOP
    nodes = " ".join(CORE_NODES + SLAVE_NODES + [f"v(lcode{k})" for k in range(7)] + ["v(done)"])
    return f"""search loop: entropy_core with trim_search in the loop
{common_lines(header, netlist)}
* trim_search is built with a start-up wait of {STARTUP_WAIT} cycles, not its default,
* because the transient starts from an operating point with the bias settled.
* Reset is asserted by a falling edge, so Icarus sees it, and released on a
* falling clock edge.
Vrst   rst_n  0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {{vdd}})
Xlogic clk rst_n bit lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 lcode6 done vdd 0 trim_search_cosim
+ vvp="{VVP_LOCAL}"
{''.join(f'Xb{k} code{k} lcode{k} vdd 0 sg13g2_buf_1{chr(10)}' for k in range(7))}
.include {ROOT / 'benches' / 'lib' / 'trim_search_cosim.spice'}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {nodes}
tran 20p {stop:.4g}
wrdata loop.txt {nodes}
.endc
.end
"""


def sweep_deck(header, netlist, codes):
    nodes = " ".join(CORE_NODES)
    return f"""search sweep: codes about the converged code
.param code = 64
{common_lines(header, netlist)}
.include {ROOT / 'benches' / 'lib' / 'code_drive.spice'}
Xcode  code0 code1 code2 code3 code4 code5 code6 vdd 0 code_drive code={{code}}
Xload  bit_q bit vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {nodes}
foreach codev {' '.join(str(code) for code in codes)}
  alterparam code = $codev
  reset
  tran 10p {SWEEP_STOP:.4g} {SWEEP_START:.4g}
  wrdata sweep_{{$codev}}.txt {nodes}
  setplot const
  destroy all
end
.endc
.end
"""


def run_ngspice(deck_path, log_path):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=HANG_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise measure.MeasureError(f"ngspice hung on {deck_path.name}") from error
    text = Path(log_path).read_text()
    if result.returncode != 0 or "simulation(s) aborted" in text:
        raise measure.MeasureError(f"ngspice failed on {deck_path.name}, see {log_path}")
    # ngspice goes on after an error in a control line (a parameter that
    # alterparam cannot find, say) and exits 0, so its error lines fail the run
    errors = re.findall(r"^Error\b.*$", text, re.M)
    if errors:
        raise measure.MeasureError(f"ngspice reported '{errors[0]}' on {deck_path.name}, see {log_path}")
    for marker in COSIM_ERRORS:
        if marker in text:
            raise measure.MeasureError(f"co-simulation failed on {deck_path.name}: {marker}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def clock_edges(time, clk, vdd):
    return measure.crossings(time, clk, vdd / 2, "rise")


def loop_figures(path, vdd, stop):
    """Converged code, cycle of done, and capture and bit timing of the stream."""
    data = measure.read_wrdata(path, CORE_NODES + SLAVE_NODES + ["v(done)"]
                               + [f"v(lcode{k})" for k in range(7)])
    time = data["time"]
    if time[-1] < 0.999 * stop:
        raise measure.MeasureError(f"{path}: transient ended at {time[-1]:.4g} s of {stop:.4g} s")
    edges = clock_edges(time, data["v(clk)"], vdd)
    done_times = measure.crossings(time, data["v(done)"], vdd / 2, "rise")
    if done_times.size == 0:
        return {"done": False, "code": None, "search_cycles": None, "bits": [],
                "good": 0, "faults": 1, "bit_setup": math.inf}
    t_done = float(done_times[0])

    def level_at(name, instant):
        return float(measure.np.interp(instant, time, data[name]))

    code = sum((level_at(f"v(lcode{k})", t_done + 1e-9) > vdd / 2) << k for k in range(7))
    search_cycles = int(((edges > RELEASE) & (edges < t_done)).sum()) - STARTUP_WAIT

    # stream: cycles whose clock edge follows done
    after = edges[edges > t_done]
    bits, good = [], 0
    for start, sample in zip(after[:STREAM_CYCLES], after[1:STREAM_CYCLES + 1]):
        captured, value = capture_ok(data, start, sample, vdd)
        good += 1 if captured else 0
        bits.append(value)
    return {"done": True, "code": code, "search_cycles": search_cycles,
            "bits": bits, "good": good, "faults": STREAM_CYCLES - good,
            "bit_setup": bit_setup(data, edges, after[:STREAM_CYCLES], vdd)}


def capture_ok(data, start, sample, vdd):
    """One cycle: the latch resolves before the strobe rises, and the bit at
    the next clock edge is at a valid level and agrees with the latch."""
    time = data["time"]
    try:
        strobe_fall = measure.first_crossing(time, data["v(xcore.strobe)"], vdd / 2, "fall", start)
        strobe_rise = measure.first_crossing(time, data["v(xcore.strobe)"], vdd / 2, "rise", strobe_fall)
        t_res = measure.resolution_time(time, data["v(xcore.in_a)"], data["v(xcore.in_b)"],
                                        data["v(xcore.q)"], data["v(xcore.qb)"], vdd,
                                        start, strobe_rise)
    except measure.MeasureError:
        return False, None
    if not math.isfinite(t_res) or strobe_rise > sample:
        return False, None
    decided = float(measure.np.interp(strobe_rise, time, data["v(xcore.qb)"]
                                      - data["v(xcore.q)"])) > 0
    level = float(measure.np.interp(sample - 20e-12, time, data["v(bit)"]))
    if 0.1 * vdd < level < 0.9 * vdd:
        return False, None
    captured = level > vdd / 2
    return captured == decided, int(captured)


def slave_timing(data, start, sample, vdd):
    """Write time of the slave and time of its last output change in one cycle.

    The slave is written when the winning sense output falls through vdd/2
    after the strobe rises. The change is the last crossing of bit or bitb
    before the next edge, None where the bit holds. The write time is inf when
    the slave is not written before the next edge.
    """
    time = data["time"]
    half = vdd / 2
    try:
        strobe_fall = measure.first_crossing(time, data["v(xcore.strobe)"], half, "fall", start)
        strobe_rise = measure.first_crossing(time, data["v(xcore.strobe)"], half, "rise", strobe_fall)
        sense = measure.np.minimum(data["v(xcore.xff.set_n)"], data["v(xcore.xff.rst_n)"])
        written = measure.first_crossing(time, sense, half, "fall", strobe_rise)
    except measure.MeasureError:
        return math.inf, None
    if written > sample:
        return math.inf, None
    inside = []
    for name in ("v(bit)", "v(bitb)"):
        for edge in ("rise", "fall"):
            times = measure.crossings(time, data[name], half, edge)
            times = times[(times > start) & (times < sample)]
            if times.size:
                inside.append(float(times.max()))
    return written, (max(inside) if inside else None)


def bit_setup(data, edges, stream_starts, vdd):
    """Worst time from a stream cycle's clock edge to the bit settled at the slave.

    A noiseless stream often repeats one bit, so the slave's own delay from
    its write to a change of the bit, the longest seen in any cycle after
    the release, is added to the write time of each stream cycle. inf when
    no cycle changes the bit.
    """
    timing = {float(start): slave_timing(data, start, sample, vdd)
              for start, sample in zip(edges[:-1], edges[1:]) if start > RELEASE}
    delays = [change - written for written, change in timing.values()
              if change is not None and math.isfinite(written)]
    if not delays:
        return math.inf
    slave = max(delays)
    settle = []
    for start in stream_starts:
        written, change = timing[float(start)]
        settle.append(max(written + slave, change or -math.inf) - start)
    return measure.worst(settle)


def stream_window(path, vdd):
    """Shortest strobe window of the stream cycles after done."""
    data = measure.read_wrdata(path, CORE_NODES + ["v(done)"])
    time = data["time"]
    edges = clock_edges(time, data["v(clk)"], vdd)
    done_times = measure.crossings(time, data["v(done)"], vdd / 2, "rise")
    if done_times.size == 0:
        raise measure.MeasureError(f"{path}: done never rose, so no stream window")
    after = edges[edges > done_times[0]][:STREAM_CYCLES]
    return measure.worst([model_run.window_after(time, data["v(xcore.in_a)"], data["v(xcore.in_b)"],
                                                 data["v(xcore.strobe)"], vdd, start)
                          for start in after], key=min)


def sweep_figures(folder, codes, vdd):
    """Resolution time and D of each swept code, second cycle.

    D is in_b's rise less in_a's at vdd/2, as the trim deck takes it at its
    second rising edge.
    """
    table = {}
    for code in codes:
        data = measure.read_wrdata(folder / f"sweep_{code}.txt", CORE_NODES)
        time = data["time"]
        t_res = measure.resolution_time(time, data["v(xcore.in_a)"], data["v(xcore.in_b)"],
                                        data["v(xcore.q)"], data["v(xcore.qb)"], vdd,
                                        SWEEP_WINDOW, SWEEP_WINDOW + 3e-9)
        d = measure.skew(time, data["v(xcore.in_a)"], data["v(xcore.in_b)"], vdd, SWEEP_WINDOW)
        table[code] = {"t_res": t_res, "d": d}
    return table


def swept_peak(table):
    """Code of the longest resolution time; an unresolved code counts longest."""
    if not table:
        raise measure.MeasureError("no swept codes")
    return max(sorted(table), key=lambda code: table[code]["t_res"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"search: environment incomplete ({error})", file=sys.stderr)
        return 2
    build = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptrim_search.STARTUP_CYCLES={STARTUP_WAIT}",
                            "-s", "trim_search", "-o", str(folder / VVP_LOCAL), str(RTL)]
                           + [str(path) for path in model_run.CELL_MODELS],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(f"search: iverilog failed on {RTL}: {build.stderr.strip()}", file=sys.stderr)
        return 2

    # The model's block decks run beside the whole-circuit run.
    with ThreadPoolExecutor(1) as pool:
        blocks = pool.submit(model_run.block_parameters, run_ngspice, header, netlist, folder,
                             temperature)
        try:
            loop = folder / "loop.sp"
            loop.write_text(loop_deck(header, netlist))
            run_ngspice(loop, folder / "loop.log")
            result = loop_figures(folder / "loop.txt", vdd, STOP)

            if result["done"]:
                center = result["code"]
            else:
                center = 64
            codes = [code for code in range(center - SWEEP_HALF, center + SWEEP_HALF + 1)
                     if 0 <= code <= 127]
            sweep = folder / "sweep.sp"
            sweep.write_text(sweep_deck(header, netlist, codes))
            run_ngspice(sweep, folder / "sweep.log")
            table = sweep_figures(folder, codes, vdd)
            peak = swept_peak(table)

            window = stream_window(folder / "loop.txt", vdd)
            parameters = blocks.result()
            law_error = model_run.law_error_steps(
                codes, [table[code]["d"] * 1e12 for code in codes],
                parameters["d_mid_ps"], parameters["step_ps"], parameters["cubic_ps"])
            model = model_run.model_stage(parameters, window * 1e9, folder)
        except measure.MeasureError as error:
            print(f"search: {error}", file=sys.stderr)
            return 1

    for code in codes:
        t_res = table[code]["t_res"]
        shown = f"{t_res * 1e9:.4f} ns" if math.isfinite(t_res) else "unresolved"
        law = model_run.law_d(code, parameters["d_mid_ps"], parameters["step_ps"],
                              parameters["cubic_ps"])
        print(f"sweep code {code}: D {table[code]['d'] * 1e12:+.3f} ps, law {law:+.3f} ps, "
              f"t_res {shown}")
    print("raw bits after the search: " + "".join(str(bit) for bit in result["bits"]
                                                  if bit is not None))
    if result["done"]:
        print(f"converged_code = {result['code']}")
        print(f"startup_wait_cycles = {STARTUP_WAIT}")
        print(f"search_cycles = {result['search_cycles']}")
        print(f"residual_codes = {abs(result['code'] - peak)}")
    else:
        print("search: done never rose", file=sys.stderr)
    print(f"swept_peak_code = {peak}")
    print(f"stream_faults = {result['faults']}")
    print(f"raw_rate_mbps = {result['good'] / (STREAM_CYCLES * PERIOD) / 1e6:.6g}")
    print(f"bit_setup_ns = {result['bit_setup'] * 1e9:.6g}")

    print("note: model_sigma_ps and model_drift_ps are estimates from .noise")
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    print(f"model_window_ns = {window * 1e9:.6g}")
    noiseless = model["noiseless"]
    print(f"model_code = {noiseless['model_code']:.0f}")
    print(f"model_peak_code = {noiseless['model_peak_code']:.0f}")
    if result["done"]:
        print(f"model_code_delta = {abs(noiseless['model_code'] - result['code']):.0f}")
    print(f"model_peak_delta_codes = {abs(noiseless['model_peak_code'] - peak):.0f}")
    print(f"model_law_error_steps = {law_error:.4g}")
    print(f"model_worst_residual_codes = {model['worst_residual']:.0f}")
    counts = ", ".join(f"{residual} codes in {count}" for residual, count
                       in model["residual_counts"].items())
    print(f"model residuals over {len(model['convergence'])} noisy searches: {counts}")
    worst = max(model["convergence"],
                key=lambda run: abs(run["model_code"] - model_run.nearest_code(run["law_peak"])))
    print(f"worst model search: offset {worst['offset_ps']:+g} ps, seed {worst['seed']}, "
          f"code {worst['model_code']:.0f}, law peak {worst['law_peak']:.2f}")
    print(f"model_min_entropy = {model['min_entropy']:.6g}")
    stream, estimate = model["stream"], model["estimate"]
    print(f"model_stream_p1 = {stream['model_ones'] / model_run.STREAM_BITS:.6g}")
    print(f"model_stream_misses = {stream['model_misses']:.0f}")
    print(f"estimator_p1 = {estimate['p1']:.6g}")
    print(f"estimator_min_entropy_mcv = {estimate['min_entropy_mcv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

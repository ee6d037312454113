# ==============================================================================
# test_search.py    Known answers for the search bench figures
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import search  # noqa: E402

VDD = 1.2
PERIOD = 5e-9


def synthetic_loop(path, code, done_cycle, cycles, missed=(), wrong=()):
    """Clock edges at 1 ns + k x 5 ns. The latch resolves to 1 in every cycle
    but those in missed, which stay balanced; in wrong the bit is captured 0."""
    time = np.arange(0, 1e-9 + cycles * PERIOD, 5e-12)
    phase = (time - 1e-9) % PERIOD
    cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
    clk = np.where((time >= 1e-9) & (phase < PERIOD / 2), VDD, 0.0)
    inputs = np.where((time >= 1e-9) & (phase > 0.4e-9) & (phase < 2.9e-9), VDD, 0.0)
    strobe = np.where((time >= 1e-9) & (phase > 0.1e-9) & (phase < 2.78e-9), 0.0, VDD)
    resolved = (phase > 0.6e-9) & (phase < 2.9e-9) & ~np.isin(cycle, list(missed))
    q = np.where(resolved, 0.0, VDD)
    qb = np.full_like(time, VDD)
    previous = np.where(phase > 2.95e-9, cycle, cycle - 1)
    bit = np.where(np.isin(previous, list(missed)), VDD / 2,
                   np.where(np.isin(previous, list(wrong)), 0.0, VDD))
    done = np.where(cycle >= done_cycle, VDD, 0.0) * (phase > 0.1e-9) + \
        np.where(cycle > done_cycle, VDD, 0.0) * (phase <= 0.1e-9)
    codes = [np.full_like(time, VDD * ((code >> k) & 1)) for k in range(7)]
    columns = [time, inputs, inputs, q, qb, strobe, bit, clk, done] + codes
    names = ["time"] + search.CORE_NODES + ["v(done)"] + [f"v(lcode{k})" for k in range(7)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return time[-1]


@pytest.fixture
def short_search(monkeypatch):
    monkeypatch.setattr(search, "RESET_CYCLES", 0)
    monkeypatch.setattr(search, "STREAM_CYCLES", 4)


def test_clean_stream(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9)
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["code"] == 37
    assert result["faults"] == 0
    assert result["good"] == 4
    assert result["bits"] == [1, 1, 1, 1]


@pytest.mark.parametrize("missed,wrong", [((5,), ()), ((), (6,)), ((4, 6), ())])
def test_missed_captures_are_counted(tmp_path, short_search, missed, wrong):
    stop = synthetic_loop(tmp_path / "loop.txt", 90, done_cycle=3, cycles=9,
                          missed=missed, wrong=wrong)
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["code"] == 90
    assert result["faults"] == len(missed) + len(wrong)


def test_no_done_is_one_fault(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 64, done_cycle=99, cycles=6)
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["done"] is False
    assert result["faults"] == 1
    assert result["good"] == 0


def test_truncated_transient_fails(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 64, done_cycle=3, cycles=9)
    with pytest.raises(measure.MeasureError):
        search.loop_figures(tmp_path / "loop.txt", VDD, stop * 1.5)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        search.loop_figures(tmp_path / "loop.txt", VDD, 1e-6)


def test_swept_peak_in_both_orders():
    table = {40: {"t_res": 0.30e-9}, 41: {"t_res": 0.55e-9}, 42: {"t_res": 0.41e-9}}
    assert search.swept_peak(table) == 41
    reordered = {42: table[42], 41: table[41], 40: table[40]}
    assert search.swept_peak(reordered) == 41
    table[42]["t_res"] = math.inf
    assert search.swept_peak(table) == 42
    with pytest.raises(measure.MeasureError):
        search.swept_peak({})

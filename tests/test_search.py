# ==============================================================================
# test_search.py    Known answers for the search bench figures
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import search  # noqa: E402

VDD = 1.2
PERIOD = 5e-9


def synthetic_loop(path, code, done_cycle, cycles, missed=(), wrong=(), zeros=(), late=None,
                   slave=None):
    """Clock edges at 1 ns + k x 5 ns. The latch resolves to 1 in every cycle
    but those in zeros, which resolve to 0, and those in missed, which stay
    balanced; in wrong the bit is captured 0. The winning sense output falls
    2.85 ns after the edge, or at the time that late gives for the cycle, and
    the slave follows 0.1 ns later, or after the delay that slave gives."""
    late = late or {}
    slave = slave or {}
    time = np.arange(0, 1e-9 + cycles * PERIOD, 5e-12)
    cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
    phase = time - 1e-9 - cycle * PERIOD
    clk = np.where((time >= 1e-9) & (phase < PERIOD / 2), VDD, 0.0)
    inputs = np.where((time >= 1e-9) & (phase > 0.4e-9) & (phase < 2.9e-9), VDD, 0.0)
    strobe = np.where((time >= 1e-9) & (phase > 0.1e-9) & (phase < 2.78e-9), 0.0, VDD)
    resolved = (phase > 0.6e-9) & (phase < 2.9e-9) & ~np.isin(cycle, list(missed))
    q = np.where(resolved & ~np.isin(cycle, list(zeros)), 0.0, VDD)
    qb = np.where(resolved & np.isin(cycle, list(zeros)), 0.0, VDD)

    written = np.array([late.get(number, 2.85e-9) for number in cycle])
    written_before = np.array([late.get(number - 1, 2.85e-9) for number in cycle])
    delay = np.array([slave.get(number, 0.1e-9) for number in cycle])
    previous = np.where(phase > written + delay, cycle, cycle - 1)
    low = np.isin(previous, list(wrong) + list(zeros))
    bit = np.where(np.isin(previous, list(missed)), VDD / 2, np.where(low, 0.0, VDD))
    bitb = np.where(np.isin(previous, list(missed)), VDD / 2, VDD - bit)
    held = (phase <= 0.1e-9) & (written_before < PERIOD)
    winner = np.where(phase > written, cycle, np.where(held, cycle - 1, -99))
    decided_low = np.isin(winner, list(wrong) + list(zeros))
    set_n = np.where((winner >= 0) & ~decided_low, 0.0, VDD)
    rst_n = np.where((winner >= 0) & decided_low, 0.0, VDD)

    done = np.where(cycle >= done_cycle, VDD, 0.0) * (phase > 0.1e-9) + \
        np.where(cycle > done_cycle, VDD, 0.0) * (phase <= 0.1e-9)
    codes = [np.full_like(time, VDD * ((code >> k) & 1)) for k in range(7)]
    columns = [time, inputs, inputs, q, qb, strobe, bit, clk, bitb, set_n, rst_n, done] + codes
    names = (["time"] + search.CORE_NODES + search.SLAVE_NODES + ["v(done)"]
             + [f"v(lcode{k})" for k in range(7)])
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
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(1,))
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["code"] == 37
    assert result["faults"] == 0
    assert result["good"] == 4
    assert result["bits"] == [1, 1, 1, 1]
    assert result["bit_setup"] == pytest.approx(2.95e-9, abs=10e-12)


def test_stream_of_both_values(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(5, 7))
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["faults"] == 0
    assert result["bits"] == [1, 0, 1, 0]
    assert result["bit_setup"] == pytest.approx(2.95e-9, abs=10e-12)


@pytest.mark.parametrize("late", [{4: 3.2e-9, 6: 3.5e-9}, {4: 3.5e-9, 6: 3.2e-9}])
def test_bit_setup_is_the_worst_cycle(tmp_path, short_search, late):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(1,), late=late)
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["bit_setup"] == pytest.approx(3.6e-9, abs=10e-12)


def test_slave_delay_of_a_search_cycle_is_added(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(2,),
                          slave={2: 0.3e-9})
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["bits"] == [1, 1, 1, 1]
    assert result["bit_setup"] == pytest.approx(3.15e-9, abs=10e-12)


def test_late_flip_in_the_stream(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(6,),
                          slave={6: 0.4e-9})
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["bits"] == [1, 1, 0, 1]
    assert result["bit_setup"] == pytest.approx(3.25e-9, abs=10e-12)


def test_no_change_of_the_bit_fails(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9)
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["bit_setup"] == math.inf


def test_slave_not_written_before_the_edge(tmp_path, short_search):
    stop = synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9, zeros=(1,),
                          late={5: 5.2e-9})
    result = search.loop_figures(tmp_path / "loop.txt", VDD, stop)
    assert result["bit_setup"] == math.inf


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


# ------------------------------------------------------------------------------
# Strobe window of the stream, for the model
# ------------------------------------------------------------------------------

def test_stream_window_from_the_later_input(tmp_path, short_search):
    synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=3, cycles=9)
    # inputs rise 0.4 ns and the strobe 2.78 ns after each edge
    assert search.stream_window(tmp_path / "loop.txt", VDD) == pytest.approx(2.38e-9, abs=10e-12)


def test_stream_window_needs_done(tmp_path, short_search):
    synthetic_loop(tmp_path / "loop.txt", 37, done_cycle=20, cycles=9)
    with pytest.raises(measure.MeasureError):
        search.stream_window(tmp_path / "loop.txt", VDD)


# ------------------------------------------------------------------------------
# Clock of the whole-circuit decks
# ------------------------------------------------------------------------------

def clock_duties(deck):
    lines = re.findall(r"^Xclk\s.*\bclock_drive\b.*$", deck, re.M)
    assert len(lines) == 1, lines
    return dict(re.findall(r"\b(duty_first|duty_second)=(\S+)", lines[0]))


@pytest.mark.parametrize("deck", [search.loop_deck("header.spice", "cells.spice"),
                                  search.sweep_deck("header.spice", "cells.spice", [63, 64])])
def test_whole_circuit_clock_is_the_trim_deck_clock(deck):
    trim = (Path(search.ROOT) / "benches" / "trim.sp").read_text()
    assert clock_duties(deck) == clock_duties(trim)
    assert clock_duties(deck) == {"duty_first": "{clk_duty_high}", "duty_second": "{clk_duty_low}"}
    assert "clock_drive.spice" in deck
    assert not re.search(r"^(Vclk|Rclk)\s", deck, re.M)
    assert "sg13g2_buf_4" not in deck


def test_sweep_takes_d_in_the_second_cycle():
    assert search.FIRST_EDGE + PERIOD / 2 < search.SWEEP_WINDOW < search.FIRST_EDGE + PERIOD
    assert search.SWEEP_START < search.SWEEP_WINDOW


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

SMALL_DECK = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.param gain = 1
.control
{line}
op
print v(b)
.endc
.end
"""


def test_run_ngspice_passes_a_clean_deck(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text(SMALL_DECK.format(line="alterparam gain = 2"))
    search.run_ngspice(deck, tmp_path / "clean.log")
    assert "v(b) = 5.0" in (tmp_path / "clean.log").read_text()


def test_run_ngspice_fails_on_an_error_line(tmp_path):
    # alterparam of a parameter the deck lacks prints an error and ngspice exits 0
    deck = tmp_path / "missing.sp"
    deck.write_text(SMALL_DECK.format(line="alterparam code = 2"))
    with pytest.raises(measure.MeasureError, match="parameter 'code' not found"):
        search.run_ngspice(deck, tmp_path / "missing.log")

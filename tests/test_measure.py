# ==============================================================================
# test_measure.py    Known answers for the waveform measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    value = np.linspace(0, 1.2, 11)
    assert measure.crossings(time, value, 0.6, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(time, value, 0.6, "fall").size == 0


def test_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 2e-9, 2001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * time / 2e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise == pytest.approx([1e-9 / 6], rel=1e-3)
    assert fall == pytest.approx([5e-9 / 6], rel=1e-3)


def test_first_crossing_after():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time % 2e-9) < 1e-9, 0.0, 1.2)
    assert measure.first_crossing(time, value, 0.6, "rise", after=1.5e-9) == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 0.6, "rise", after=3.5e-9)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# ------------------------------------------------------------------------------
# Skew and resolution time
# ------------------------------------------------------------------------------

def edge(time, start, vdd=1.2, slew=50e-12):
    return np.clip((time - start) / slew, 0, 1) * vdd


def test_skew_sign_follows_the_later_input():
    time = np.linspace(0, 2e-9, 20001)
    in_a = edge(time, 1.0e-9)
    in_b = edge(time, 1.3e-9)
    assert measure.skew(time, in_a, in_b, 1.2) == pytest.approx(0.3e-9, abs=1e-13)
    assert measure.skew(time, in_b, in_a, 1.2) == pytest.approx(-0.3e-9, abs=1e-13)


def test_resolution_time_of_an_exponential_split():
    vdd, tau, delta = 1.2, 20e-12, 1e-3
    time = np.linspace(0, 2e-9, 200001)
    in_a = edge(time, 0.5e-9)
    in_b = edge(time, 0.5e-9)
    start = 0.5e-9 + 25e-12
    split = np.where(time > start, np.minimum(delta * np.exp((time - start) / tau), vdd), delta)
    q = vdd / 2 + split / 2
    qb = vdd / 2 - split / 2
    expected = tau * math.log(0.6 * vdd / delta)
    assert measure.resolution_time(time, in_a, in_b, q, qb, vdd) == pytest.approx(expected, rel=1e-3)


def test_resolution_time_is_inf_when_unresolved():
    time = np.linspace(0, 2e-9, 2001)
    in_a = edge(time, 0.5e-9)
    flat = np.full_like(time, 0.6)
    assert measure.resolution_time(time, in_a, in_a, flat, flat, 1.2) == math.inf


# ------------------------------------------------------------------------------
# Peak fit
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("d_peak", [0.37e-12, -0.61e-12])
def test_fit_peak_recovers_position_and_tau(d_peak):
    d = np.array([-2, -1, 0, 1, 2]) * 1e-12
    t = 0.1e-9 - 25e-12 * np.log(np.abs(d - d_peak))
    found, tau, _ = measure.fit_peak(d, t)
    assert found == pytest.approx(d_peak, abs=0.01e-12)
    assert tau == pytest.approx(25e-12, rel=0.01)
    found_reversed, _, _ = measure.fit_peak(d[::-1], t[::-1])
    assert found_reversed == pytest.approx(d_peak, abs=0.01e-12)


def test_fit_peak_refuses_too_few_or_unresolved_points():
    with pytest.raises(measure.MeasureError):
        measure.fit_peak([0, 1e-12], [1e-10, 1e-10])
    with pytest.raises(measure.MeasureError):
        measure.fit_peak([0, 1e-12, 2e-12], [1e-10, math.inf, 1e-10])


def test_worst_in_both_orders():
    assert measure.worst([0.4, 0.9]) == 0.9
    assert measure.worst([0.9, 0.4]) == 0.9
    assert measure.worst([0.4, 0.9], key=min) == 0.4
    assert measure.worst([0.9, 0.4], key=min) == 0.4
    assert measure.worst([0.4, math.inf]) == math.inf
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def test_read_wrdata_case():
    data = measure.read_wrdata(CASES / "wrdata_two_edges.txt", ["v(in_a)", "v(in_b)"])
    assert measure.skew(data["time"], data["v(in_a)"], data["v(in_b)"], 1.2) == pytest.approx(0.2e-9)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(a)\n0 0\n1e-9 x0.3\n2e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_truncated_row(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("time v(a) v(b)\n0 0 0\n1e-9 0.3 0.2\n2e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_two_edges.txt", ["v(q)"])


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: something\nreach_low_ps = 43.5\nreversals = 0\n")
    assert measure.read_figures(path) == {"reach_low_ps": 43.5, "reversals": 0.0}
    path.write_text("reach_low_ps = nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path)

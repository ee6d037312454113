# ==============================================================================
# test_model_run.py    Known answers for the model's parameters and figures
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_run  # noqa: E402

RAMP = 300e-12
GOOD_MODEL = """model_code = 63
model_peak_code = 64
model_search_cycles = 4222
model_misses = 0
model_ones = 9934
model_p1 = 0.4968
model_min_entropy = 0.9908
"""


# ------------------------------------------------------------------------------
# Trim law
# ------------------------------------------------------------------------------

def test_trim_law_recovers_a_known_cubic():
    codes = [0, 32, 64, 96, 127]
    d_values = [0.4 + 0.78 * (c - 64) + 2e-6 * (c - 64) ** 3 for c in codes]
    d_mid, step, cubic, misfit = model_run.trim_law(codes, d_values)
    assert d_mid == pytest.approx(0.4, abs=1e-9)
    assert step == pytest.approx(0.78, rel=1e-9)
    assert cubic == pytest.approx(2e-6, rel=1e-6)
    assert misfit < 1e-9


def test_trim_law_in_both_orders_of_the_points():
    codes = [0, 32, 64, 96, 127]
    d_values = [-48.3, -24.7, 0.43, 24.5, 48.4]
    forward = model_run.trim_law(codes, d_values)
    backward = model_run.trim_law(codes[::-1], d_values[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert model_run.law_d(127, *forward[:3]) == pytest.approx(48.4, abs=forward[3] + 1e-9)


def test_trim_law_refuses_a_falling_law_and_too_few_points():
    with pytest.raises(measure.MeasureError):
        model_run.trim_law([0, 32, 64, 96, 127], [48.0, 24.0, 0.0, -24.0, -48.0])
    with pytest.raises(measure.MeasureError):
        model_run.trim_law([0, 64, 127], [-48.0, 0.0, 48.0])
    with pytest.raises(measure.MeasureError):
        model_run.trim_law([0, 32, 64, 96, 127], [-48.0, math.nan, 0.0, 24.0, 48.0])


# ------------------------------------------------------------------------------
# Noise split
# ------------------------------------------------------------------------------

def white_spectrum():
    frequency = np.logspace(6, 12, 60001)
    return frequency, np.full_like(frequency, 1e-12)


def test_white_noise_splits_by_its_bandwidth():
    frequency, density = white_spectrum()
    current, slew = 15e-6, -2e9
    fresh, slow, total = model_run.noise_split(frequency, density, RAMP, slew, current, 27.0, 100e6)
    # below 100 MHz the window is flat at RAMP^2
    expected_slow = math.sqrt(2) * math.sqrt(1e-24 * RAMP ** 2 * (100e6 - 1e6)) / current
    assert slow == pytest.approx(expected_slow, rel=0.02)
    assert math.hypot(fresh, slow) == pytest.approx(total, rel=0.01)
    assert fresh > 3 * slow


def test_higher_split_moves_noise_to_the_drift():
    frequency, density = white_spectrum()
    low = model_run.noise_split(frequency, density, RAMP, -2e9, 15e-6, 27.0, 100e6)
    high = model_run.noise_split(frequency, density, RAMP, -2e9, 15e-6, 27.0, 400e6)
    assert high[1] == pytest.approx(2 * low[1], rel=0.05)
    assert high[0] < low[0]


def test_split_outside_the_spectrum_fails():
    frequency, density = white_spectrum()
    with pytest.raises(measure.MeasureError):
        model_run.noise_split(frequency, density, RAMP, -2e9, 15e-6, 27.0, 1e3)


# ------------------------------------------------------------------------------
# Strobe window
# ------------------------------------------------------------------------------

def test_window_from_the_later_input():
    time = np.arange(0, 10e-9, 1e-12)
    in_a = np.where(time > 6.3e-9, 1.2, 0.0)
    in_b = np.where(time > 6.35e-9, 1.2, 0.0)
    strobe = np.where(time > 8.75e-9, 1.2, 0.0)
    assert model_run.window_after(time, in_a, in_b, strobe, 1.2, 5.9e-9) == pytest.approx(2.4e-9, abs=2e-12)
    assert model_run.window_after(time, in_b, in_a, strobe, 1.2, 5.9e-9) == pytest.approx(2.4e-9, abs=2e-12)


def test_window_without_a_strobe_fails():
    time = np.arange(0, 10e-9, 1e-12)
    rising = np.where(time > 6.3e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        model_run.window_after(time, rising, rising, np.zeros_like(time), 1.2, 5.9e-9)


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def test_model_lines_are_read():
    figures = model_run.parse_model(GOOD_MODEL)
    assert figures["model_code"] == 63
    assert figures["model_ones"] == 9934
    assert figures["model_min_entropy"] == pytest.approx(0.9908)


def test_missing_or_garbled_model_line_fails():
    with pytest.raises(measure.MeasureError):
        model_run.parse_model(GOOD_MODEL.replace("model_p1 = 0.4968\n", ""))
    with pytest.raises(measure.MeasureError):
        model_run.parse_model(GOOD_MODEL.replace("model_code = 63", "model_code = x63"))
    with pytest.raises(measure.MeasureError):
        model_run.parse_model(GOOD_MODEL + "model_code = 64\n")
    with pytest.raises(measure.MeasureError):
        model_run.parse_model(GOOD_MODEL.replace("model_p1 = 0.4968", "model_p1 = nan"))


def test_worst_residual_and_entropy_in_both_orders():
    runs = [{"model_code": 40, "law_peak": 41.2, "model_min_entropy": 0.9},
            {"model_code": 90, "law_peak": 87.4, "model_min_entropy": 0.3},
            {"model_code": 64, "law_peak": 63.6, "model_min_entropy": 0.7}]
    assert model_run.worst_residual(runs) == 3
    assert model_run.worst_residual(runs[::-1]) == 3
    assert model_run.worst_entropy(runs) == pytest.approx(0.3)
    assert model_run.worst_entropy(runs[::-1]) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        model_run.worst_residual([])


def test_estimator_lines_are_read_and_gaps_fail():
    text = "count = 20000\nones = 9950\np1 = 0.4975\nbias = -0.0025\np_max_upper = 0.5116\nmin_entropy_mcv = 0.9669\n"
    figures = model_run.read_estimator(text)
    assert figures["count"] == 20000
    assert figures["min_entropy_mcv"] == pytest.approx(0.9669)
    with pytest.raises(measure.MeasureError):
        model_run.read_estimator(text.replace("p1 = 0.4975\n", ""))


# ------------------------------------------------------------------------------
# Trim law against the sweep
# ------------------------------------------------------------------------------

LAW = (0.40, 0.80, 2e-6)


def test_law_error_in_steps_both_ways():
    codes = [60, 61, 62, 63, 64, 65, 66, 67, 68]
    d_values = [model_run.law_d(code, *LAW) for code in codes]
    d_values[2] += 0.2 * 0.80
    d_values[6] -= 0.3 * 0.80
    assert model_run.law_error_steps(codes, d_values, *LAW) == pytest.approx(0.3, abs=1e-9)
    assert model_run.law_error_steps(codes[::-1], d_values[::-1], *LAW) == pytest.approx(0.3, abs=1e-9)
    d_values[6] += 0.6 * 0.80
    assert model_run.law_error_steps(codes, d_values, *LAW) == pytest.approx(0.3, abs=1e-9)


def test_law_error_of_a_swapped_sign_is_large():
    codes = [62, 63, 64, 65, 66]
    swapped = [-model_run.law_d(code, *LAW) for code in codes]
    assert model_run.law_error_steps(codes, swapped, *LAW) > 2


def test_law_error_needs_finite_points_at_each_code():
    with pytest.raises(measure.MeasureError):
        model_run.law_error_steps([], [], *LAW)
    with pytest.raises(measure.MeasureError):
        model_run.law_error_steps([63, 64], [0.1], *LAW)
    with pytest.raises(measure.MeasureError):
        model_run.law_error_steps([63, 64], [0.1, math.inf], *LAW)
    with pytest.raises(measure.MeasureError):
        model_run.law_error_steps([63, 64], [0.1, 0.2], 0.4, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Peak of the law
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset,expected", [(15.0, 44.85), (-15.0, 82.35), (0.0, 63.6)])
def test_linear_peak_by_formula(offset, expected):
    assert model_run.law_peak(0.40, 0.80, 0.0, 0.08, offset) == pytest.approx(expected, abs=1e-6)


def test_cubic_peak_meets_d_peak():
    peak = model_run.law_peak(0.40, 0.80, 2e-5, 0.08, 30.0)
    assert model_run.law_d(peak, 0.40, 0.80, 2e-5) + 30.0 == pytest.approx(0.08, abs=1e-9)
    assert peak > model_run.law_peak(0.40, 0.80, 0.0, 0.08, 30.0)


@pytest.mark.parametrize("offset", [60.0, -60.0])
def test_peak_outside_codes_1_to_126_fails(offset):
    with pytest.raises(measure.MeasureError):
        model_run.law_peak(0.40, 0.725, 0.0, 0.08, offset)


def test_law_that_turns_over_fails():
    with pytest.raises(measure.MeasureError):
        model_run.law_peak(0.40, 0.80, -1e-4, 0.08, 0.0)


def test_nearest_code_takes_the_lower_on_a_tie():
    assert model_run.nearest_code(43.5) == 43
    assert model_run.nearest_code(43.51) == 44
    assert model_run.nearest_code(43.49) == 43


def test_residual_is_taken_against_the_law_peak():
    runs = [{"model_code": 63, "model_peak_code": 63, "law_peak": 44.85},
            {"model_code": 45, "model_peak_code": 45, "law_peak": 44.85},
            {"model_code": 82, "model_peak_code": 82, "law_peak": 82.35}]
    assert model_run.worst_residual(runs) == 18
    assert model_run.worst_residual(runs[::-1]) == 18
    assert model_run.residual_counts(runs) == {0: 2, 18: 1}


# ------------------------------------------------------------------------------
# Parameters the model used
# ------------------------------------------------------------------------------

GIVEN = {"d_mid_ps": 0.402, "step_ps": 0.725, "cubic_ps": 5.9e-7, "d_peak_ps": 0.078,
         "sigma_ps": 2.09, "offset_ps": 15.0, "t0_ns": 0.175, "tau_ps": 45.5,
         "window_ns": 2.489, "seed": 3}


def printed(parameters):
    return "".join(f"model parameter {name} = {value}\n" for name, value in parameters.items())


def test_parameters_used_are_checked():
    model_run.check_parameters(GIVEN, model_run.parse_parameters(printed(GIVEN)))
    with pytest.raises(measure.MeasureError):
        model_run.check_parameters(GIVEN, model_run.parse_parameters(printed({**GIVEN, "step_ps": 1.45})))
    missing = {name: value for name, value in GIVEN.items() if name != "seed"}
    with pytest.raises(measure.MeasureError):
        model_run.check_parameters(GIVEN, model_run.parse_parameters(printed(missing)))


def test_garbled_or_doubled_parameter_line_fails():
    with pytest.raises(measure.MeasureError):
        model_run.parse_parameters("model parameter step_ps = 0.7x\n")
    with pytest.raises(measure.MeasureError):
        model_run.parse_parameters(printed(GIVEN) + "model parameter seed = 3\n")

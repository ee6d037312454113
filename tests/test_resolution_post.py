# ==============================================================================
# test_resolution_post.py    Known answers for the resolution figures
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import resolution_post  # noqa: E402

VDD = 1.2
STEP = 0.8e-12
D_PEAK = 0.25e-12          # between codes 64 and 65 below
TAU = 20e-12


def d_of(code):
    return (code - 64) * STEP - 0.1e-12


def write_run(folder, code, strobe_shift=0.0):
    """Second cycle of one code: inputs rise at 6.4 ns, strobe per argument."""
    time = np.arange(5.0e-9, 11.0e-9, 1e-12)
    d = d_of(code)
    rise_a, rise_b = 6.4e-9, 6.4e-9 + d
    ramp = lambda start: np.clip((time - start) / 40e-12 + 0.5, 0, 1) * VDD
    fall = lambda start: np.clip(0.5 - (time - start) / 40e-12, 0, 1)
    in_a = ramp(rise_a) * np.where(time < 8.9e-9, 1, fall(8.9e-9))
    in_b = ramp(rise_b) * np.where(time < 8.9e-9, 1, fall(8.9e-9))
    start = max(rise_a, rise_b)
    t_res = 0.2e-9 - TAU * math.log(abs(d - D_PEAK) / 1e-12)
    sign = 1.0 if d > D_PEAK else -1.0
    growth = 0.6 * VDD * np.exp((time - start - t_res) / TAU)
    split = np.minimum(growth, VDD) * (time > start)
    q = VDD - np.where(sign > 0, split, 0)
    qb = VDD - np.where(sign < 0, split, 0)
    strobe_fall, strobe_rise = 6.1e-9 + strobe_shift, 8.78e-9 + strobe_shift
    strobe = VDD * np.where((time > strobe_fall) & (time < strobe_rise), 0, 1.0)
    bit = np.full_like(time, VDD if sign > 0 else 0.0)
    with open(folder / f"run_{code}.txt", "w") as handle:
        handle.write(" time v(xcore.in_a) v(xcore.in_b) v(xcore.q) v(xcore.qb) v(xcore.strobe) v(bit)\n")
        for row in zip(time, in_a, in_b, q, qb, strobe, bit):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return bit[-1]


def make_folder(folder, codes=(0, 64, 127, 63, 65, 62, 66), strobe_shift=None):
    strobe_shift = strobe_shift or {}
    (folder / "supply.txt").write_text(f"vdd = {VDD}\n")
    lines = ["code bit"]
    for code in codes:
        level = write_run(folder, code, strobe_shift.get(code, 0.0))
        lines.append(f"{code} {level}")
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def test_known_peak_and_timing(tmp_path):
    make_folder(tmp_path)
    result, _ = resolution_post.figures(tmp_path)
    assert result["flip_code"] == 65
    assert result["peak_d_ps"] == pytest.approx(0.25, abs=0.02)
    assert result["peak_offset_ps"] == pytest.approx(0.35, abs=0.02)
    assert result["peak_abs_d_ps"] == pytest.approx(0.25, abs=0.02)
    assert result["peak_code"] == 64
    assert result["tau_ps"] == pytest.approx(20, rel=0.05)
    # code 63 lies 1.15 ps from the peak, code 65 0.45 ps: the worse side is 65
    expected = 0.2 - 20e-3 * math.log(0.45)
    assert result["t_one_step_ns"] == pytest.approx(expected, abs=2e-3)
    assert result["strobe_window_ns"] == pytest.approx(8.78 - 6.4 - d_of(127) * 1e9, abs=2e-3)
    assert result["precharge_lead_ns"] == pytest.approx(6.4 + d_of(0) * 1e9 - 6.1, abs=2e-3)


@pytest.mark.parametrize("late_code", [0, 127])
def test_worst_strobe_code_in_either_place(tmp_path, late_code):
    make_folder(tmp_path, strobe_shift={late_code: 0.3e-9})
    result, _ = resolution_post.figures(tmp_path)
    assert result["strobe_lead_ns"] == pytest.approx(8.9 - 8.78 - 0.3, abs=3e-3)


def test_missing_run_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "run_66.txt").unlink()
    with pytest.raises(measure.MeasureError):
        resolution_post.figures(tmp_path)


def test_garbled_codes_fail(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "codes.txt").write_text("code bit\n64 x\n")
    with pytest.raises(measure.MeasureError):
        resolution_post.figures(tmp_path)

# ==============================================================================
# test_noise_post.py    Known answers for the noise estimate
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import noise_post  # noqa: E402

RAMP = 300e-12


def test_white_noise_integrates_to_half_the_ramp():
    frequency = np.linspace(1e3, 2e12, 400001)
    density = np.full_like(frequency, 1e-24)
    charge = noise_post.window_integral(frequency, density, RAMP)
    assert charge == pytest.approx(1e-24 * RAMP / 2, rel=0.02)


def test_longer_ramp_collects_more_charge():
    frequency = np.linspace(1e3, 2e12, 400001)
    density = np.full_like(frequency, 1e-24)
    short = noise_post.window_integral(frequency, density, RAMP)
    long = noise_post.window_integral(frequency, density, 2 * RAMP)
    assert long / short == pytest.approx(2, rel=0.03)


def test_sigma_of_d_from_known_parts():
    frequency = np.linspace(1e3, 2e12, 400001)
    current, slew = 15e-6, 2e9           # 2 mV/ps, so 7.5 fF
    density_v = np.full_like(frequency, 1e-12)
    total, current_part, reset_part, capacitance = noise_post.sigma_d(
        frequency, density_v, RAMP, -slew, current, 27.0)
    expected_current = math.sqrt(1e-24 * RAMP / 2) / current
    expected_reset = math.sqrt(1.380649e-23 * 300.15 / 7.5e-15) / slew
    assert capacitance == pytest.approx(7.5e-15, rel=1e-6)
    assert current_part == pytest.approx(expected_current, rel=0.02)
    assert reset_part == pytest.approx(expected_reset, rel=1e-6)
    assert total == pytest.approx(math.sqrt(2) * math.hypot(expected_current, expected_reset), rel=0.02)


def test_garbled_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        noise_post.window_integral([1e6, 1e5, 1e7], [1e-24] * 3, RAMP)
    with pytest.raises(measure.MeasureError):
        noise_post.window_integral([1e6, 1e7, 1e8], [1e-24, -1e-24, 1e-24], RAMP)
    with pytest.raises(measure.MeasureError):
        noise_post.sigma_d([1e6, 1e7], [1e-12, 1e-12], RAMP, 2e9, 0.0, 27.0)


def test_missing_tables_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main() == 1
    (tmp_path / "ramp.txt").write_text("ramp_s = 3e-10\nslew_v_per_s = -1e9\n")
    (tmp_path / "spectrum.txt").write_text(" frequency onoise_spectrum\n1e6 1e-12\n1e7 1e-12\n")
    assert noise_post.main() == 1
    assert "i_tail_a" in capsys.readouterr().err

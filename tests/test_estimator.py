# ==============================================================================
# test_estimator.py    Known answers and refusals of the raw-bit estimator
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
import estimator  # noqa: E402
import make_estimator_cases  # noqa: E402

BIAS_FILE    = CASES / "estimator_bias_p1_0.30.bits"
BIAS_P1      = 0.30

SIGMA_PS     = 1.5
PEAK_PS      = 0.7
SIGMA_REL    = 0.05               # about six standard errors of the fit
PEAK_ABS_PS  = 0.1
PROBIT_D_PS  = (-8.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 9.0)

BAD_FILES = {
    "estimator_truncated.bits":       "1000 bytes after the header, 1250 expected for count=10000",
    "estimator_garbled_header.bits":  "is not 'RAWBITS 1 count=N'",
    "estimator_wrong_count.bits":     "1250 bytes after the header, 1125 expected for count=9000",
    "estimator_zero_count.bits":      "count=0 is not a positive integer",
    "estimator_nonzero_padding.bits": "padding bits of the last byte are not zero",
    "estimator_missing.bits":         "cannot be read",
}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "estimator", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    table = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        table[name] = float(value.split()[0])
    return table


def probit_file(d_value):
    return CASES / make_estimator_cases.probit_name(d_value)


def probit_counts(d_values):
    ones, counts = [], []
    for d_value in d_values:
        bits = estimator.read_rawbits(probit_file(d_value))
        ones.append(int(bits.sum()))
        counts.append(bits.size)
    return ones, counts


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------

def test_cases_match_their_generator(tmp_path):
    make_estimator_cases.main([str(tmp_path)])
    generated = sorted(path.name for path in tmp_path.iterdir())
    assert "estimator_missing.bits" not in generated
    for name in generated:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
        assert (CASES / name).stat().st_size < 20000


# ------------------------------------------------------------------------------
# File format
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 8, 1003])
def test_round_trip_keeps_every_bit(tmp_path, count):
    bits = np.random.default_rng(count).integers(0, 2, count, dtype=np.uint8)
    bits[-1] = 1
    path = tmp_path / "round_trip.bits"
    estimator.write_rawbits(path, bits)

    data = path.read_bytes()
    header = f"RAWBITS 1 count={count}\n".encode()
    assert data.startswith(header)
    assert len(data) == len(header) + math.ceil(count / 8)
    assert data[-1] & ((1 << (8 * math.ceil(count / 8) - count)) - 1) == 0

    back = estimator.read_rawbits(path)
    assert back.dtype == np.uint8
    assert np.array_equal(back, bits)


def test_bits_packed_msb_first(tmp_path):
    path = tmp_path / "order.bits"
    estimator.write_rawbits(path, [1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0])
    assert path.read_bytes() == b"RAWBITS 1 count=11\n\x81\xc0"


def test_writer_refuses_values_other_than_bits(tmp_path):
    with pytest.raises(ValueError):
        estimator.write_rawbits(tmp_path / "two.bits", [0, 1, 2])
    with pytest.raises(ValueError):
        estimator.write_rawbits(tmp_path / "empty.bits", [])


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_refused_by_api(name):
    path = CASES / name
    with pytest.raises(estimator.RawBitsError) as error:
        estimator.read_rawbits(path)
    assert str(path) in str(error.value)
    assert BAD_FILES[name] in str(error.value)


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_refused_by_command_line(name):
    argument = f"tests/cases/{name}"
    result = run(argument)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"estimator: {argument}: ")
    assert BAD_FILES[name] in lines[0]


def test_bad_file_among_probit_points_refused():
    result = run("--probit", f"0={probit_file(0.0)}", "1=tests/cases/estimator_truncated.bits")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "tests/cases/estimator_truncated.bits" in result.stderr


@pytest.mark.parametrize("arguments", [
    [],
    ["a.bits", "b.bits"],
    ["--probit"],
    ["--probit", "tests/cases/estimator_bias_p1_0.30.bits"],
    ["--probit", "nan=tests/cases/estimator_bias_p1_0.30.bits"],
])
def test_bad_arguments_refused(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("estimator: ")


# ------------------------------------------------------------------------------
# Bias and min-entropy
# ------------------------------------------------------------------------------

def test_mcv_of_a_counted_stream():
    bits = [1] * 60 + [0] * 40
    assert estimator.bias(bits) == pytest.approx(0.10)
    assert estimator.p_max_upper(bits) == pytest.approx(0.6 + 2.576 * math.sqrt(0.24 / 99))
    assert estimator.mcv_min_entropy(bits) == pytest.approx(0.460303, abs=1e-6)


def test_constant_stream_has_no_entropy():
    for bits in ([0] * 50, [1], [1, 1]):
        assert estimator.p_max_upper(bits) == 1.0
        assert estimator.mcv_min_entropy(bits) == 0.0


def test_known_bias_recovered_within_the_bound():
    bits = estimator.read_rawbits(BIAS_FILE)
    count = bits.size
    p1 = bits.mean()
    p_max = max(p1, 1 - p1)
    half_width = estimator.p_max_upper(bits) - p_max
    assert count >= 40000
    assert half_width == pytest.approx(2.576 * math.sqrt(p_max * (1 - p_max) / (count - 1)))

    # The bound holds the true P(1), and a bias off by a factor of 2 falls outside.
    assert abs(p1 - BIAS_P1) <= half_width
    assert abs(estimator.bias(bits) - (BIAS_P1 - 0.5)) <= half_width
    for wrong_bias in (2 * (BIAS_P1 - 0.5), (BIAS_P1 - 0.5) / 2):
        assert abs(p1 - (0.5 + wrong_bias)) > half_width

    true_entropy = -math.log2(1 - BIAS_P1)
    entropy = estimator.mcv_min_entropy(bits)
    assert entropy <= true_entropy <= -math.log2(p_max - half_width)
    assert true_entropy - entropy < 0.03


def test_command_line_figures_of_a_stream():
    result = run("tests/cases/estimator_bias_p1_0.30.bits")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    table = figures(result.stdout)
    assert list(table) == ["count", "ones", "p1", "bias", "p_max_upper", "min_entropy_mcv"]

    bits = estimator.read_rawbits(BIAS_FILE)
    assert table["count"] == bits.size
    assert table["ones"] == bits.sum()
    assert table["p1"] == pytest.approx(bits.mean(), rel=1e-5)
    assert table["bias"] == pytest.approx(estimator.bias(bits), rel=1e-5)
    assert table["p_max_upper"] == pytest.approx(estimator.p_max_upper(bits), rel=1e-5)
    assert table["min_entropy_mcv"] == pytest.approx(estimator.mcv_min_entropy(bits), rel=1e-5)


# ------------------------------------------------------------------------------
# Probit fit
# ------------------------------------------------------------------------------

def test_known_width_and_peak_recovered():
    ones, counts = probit_counts(PROBIT_D_PS)
    assert ones[0] == 0 and ones[-1] == counts[-1]

    sigma, peak = estimator.probit_fit(PROBIT_D_PS, ones, counts)
    assert sigma == pytest.approx(SIGMA_PS, rel=SIGMA_REL)
    assert peak == pytest.approx(PEAK_PS, abs=PEAK_ABS_PS)


def test_tolerance_catches_doubled_width_and_swapped_signs():
    ones, counts = probit_counts(PROBIT_D_PS)
    assert 2 * SIGMA_PS * (1 - SIGMA_REL) > SIGMA_PS * (1 + SIGMA_REL)
    assert 2 * PEAK_PS > 2 * PEAK_ABS_PS

    # Negated D and inverted bits each turn P(1) to fall with D.
    negated = [-d_value for d_value in PROBIT_D_PS]
    sigma, peak = estimator.probit_fit(negated, ones, counts)
    assert sigma == pytest.approx(-SIGMA_PS, rel=SIGMA_REL)
    assert peak == pytest.approx(-PEAK_PS, abs=PEAK_ABS_PS)

    zeros = [count - one for one, count in zip(ones, counts)]
    sigma, peak = estimator.probit_fit(PROBIT_D_PS, zeros, counts)
    assert sigma == pytest.approx(-SIGMA_PS, rel=SIGMA_REL)
    assert peak == pytest.approx(PEAK_PS, abs=PEAK_ABS_PS)


def test_fit_independent_of_point_order():
    ones, counts = probit_counts(PROBIT_D_PS)
    forward = estimator.probit_fit(PROBIT_D_PS, ones, counts)
    order = [4, 8, 1, 6, 0, 3, 7, 2, 5]
    shuffled = estimator.probit_fit([PROBIT_D_PS[index] for index in order],
                                    [ones[index] for index in order],
                                    [counts[index] for index in order])
    assert shuffled == forward
    assert forward.sigma == pytest.approx(SIGMA_PS, rel=SIGMA_REL)


def test_fit_needs_two_points_inside():
    with pytest.raises(ValueError):
        estimator.probit_fit([-8.0, 0.0, 9.0], [0, 4000, 8000], [8000] * 3)
    with pytest.raises(ValueError):
        estimator.probit_fit([0.0, 0.0], [3000, 5000], [8000, 8000])
    with pytest.raises(ValueError):
        estimator.probit_fit([0.0, 1.0], [3000, 9000], [8000, 8000])


def test_command_line_probit():
    points = [f"{d_value:g}={probit_file(d_value).relative_to(ROOT)}" for d_value in PROBIT_D_PS]
    result = run("--probit", *points)
    assert result.returncode == 0, result.stderr
    table = figures(result.stdout)
    point_names = [f"p1_point_{index + 1}" for index in range(len(points))]
    assert list(table) == ["probit_sigma_ps", "probit_peak_ps", "probit_points", *point_names]

    ones, counts = probit_counts(PROBIT_D_PS)
    sigma, peak = estimator.probit_fit(PROBIT_D_PS, ones, counts)
    assert table["probit_sigma_ps"] == pytest.approx(sigma, rel=1e-5)
    assert table["probit_peak_ps"] == pytest.approx(peak, rel=1e-5)
    assert table["probit_points"] == len(PROBIT_D_PS) - 2
    for name, one, count in zip(point_names, ones, counts):
        assert table[name] == pytest.approx(one / count, rel=1e-5)

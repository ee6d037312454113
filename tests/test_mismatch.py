# ==============================================================================
# test_mismatch.py    Statistics and parsing of the mismatch review runs
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_sigma_of_known_set():
    # sample standard deviation of 2, 4, 4, 4, 5, 5, 7, 9 is sqrt(32 / 7)
    assert mismatch.sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)


def test_sigma_scales_and_ignores_offset():
    values = [1.0, -2.0, 0.5, 3.0]
    assert mismatch.sigma([2 * v + 10 for v in values]) == pytest.approx(2 * mismatch.sigma(values))


def test_sigma_needs_two_values():
    with pytest.raises(mismatch.RunError):
        mismatch.sigma([1.0])


def test_root_sum_square():
    assert mismatch.root_sum_square([3.0, 4.0, 12.0]) == pytest.approx(13.0)


def test_spread_order_takes_both_signs_largest_first():
    offsets = {1: 0.5, 2: -7.0, 3: 9.0, 4: -1.0, 5: 3.0, 6: -4.0, 7: 0.1}
    assert mismatch.spread_order(offsets, 4) == [3, 2, 5, 6]


def test_spread_order_in_both_orders_of_the_input():
    offsets = {3: 9.0, 2: -7.0}
    reversed_offsets = {2: -7.0, 3: 9.0}
    assert mismatch.spread_order(offsets, 2) == mismatch.spread_order(reversed_offsets, 2) == [3, 2]


def test_spread_order_refuses_one_sign():
    with pytest.raises(mismatch.RunError):
        mismatch.spread_order({1: 1.0, 2: 2.0}, 2)


# ------------------------------------------------------------------------------
# Netlists and logs
# ------------------------------------------------------------------------------

def test_masking_keeps_only_the_group():
    text = (".subckt pair a b vdd vss\n"
            "XMone a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ kept\n"
            "XMtwo b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ masked\n"
            ".ends pair\n")
    lines = mismatch.masked(text, r"^pair\.XMone$").splitlines()
    assert "mm_ok=0" not in lines[1]
    assert lines[2].endswith("mm_ok=0")


def test_every_instance_has_one_group():
    mismatch.check_groups(mismatch.netlist())


def test_instance_outside_every_group_fails():
    with pytest.raises(mismatch.RunError):
        mismatch.check_groups(".subckt stray a vss\nXMx a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_d_figure_from_log():
    text = (CASES / "mismatch_run.log").read_text()
    assert mismatch.d_figure(text) == pytest.approx(-3.25)


def test_d_figure_missing_fails():
    with pytest.raises(mismatch.RunError):
        mismatch.d_figure("Circuit: mismatch\nno figure here\n")


def test_d_figure_failed_measure_fails():
    with pytest.raises(mismatch.RunError):
        mismatch.d_figure("meas tran ta failed\nd_ps = 1.0\n")


def test_d_figure_garbled_fails():
    with pytest.raises(mismatch.RunError):
        mismatch.d_figure("d_ps = 1.2.3\n")

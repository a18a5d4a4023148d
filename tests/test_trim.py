# =============================================================================
# test_trim.py             Trim procedure tests on synthetic responses
# =============================================================================
import math
from pathlib import Path

import pytest

from conserv import trim

CASES = Path(__file__).parent / "cases"


def high_pass(fc16, gain=100.0, vos_mv=2.0):
    """measure(code) of an ideal first-order high-pass whose corner follows the trim factor."""

    def measure(code):
        fc = fc16 * trim.factor(code) / trim.factor(16)
        level = [gain * f / math.hypot(f, fc) for f in (trim.MIDBAND_HZ, trim.LOW_HZ, trim.SHAPE_HZ)]
        return trim.Response(vos_mv, *level)

    return measure


# -----------------------------------------------------------------------------
# Code table
# -----------------------------------------------------------------------------
def test_code_table_ends():
    assert trim.factor(0) == pytest.approx(0.600, abs=1e-12)
    assert trim.factor(31) == pytest.approx(1.400, abs=1e-12)
    assert trim.factor(31) / trim.factor(0) == pytest.approx(2.333, abs=1e-3)


def test_code_outside_five_bits_fails():
    for code in (-1, 32):
        with pytest.raises(trim.TrimError):
            trim.factor(code)


# -----------------------------------------------------------------------------
# Corner from two frequencies
# -----------------------------------------------------------------------------
def test_known_corner():
    for fc in (4.0, 10.0, 23.0):
        assert trim.check(high_pass(fc)(16)) == pytest.approx(fc, rel=1e-9)


def test_swapped_frequencies_give_another_corner():
    response = high_pass(10.0)(16)
    swapped = trim.corner_hz(trim.LOW_HZ, response.h5, response.hmid)
    assert not swapped == pytest.approx(10.0, rel=0.2)


def test_flat_response_fails():
    with pytest.raises(trim.TrimError):
        trim.check(trim.Response(1.0, 100.0, 100.0, 100.0))


def test_gain_above_midband_fails():
    with pytest.raises(trim.TrimError):
        trim.check(trim.Response(1.0, 100.0, 101.0, 60.0))


def test_nan_fails():
    with pytest.raises(trim.TrimError):
        trim.check(trim.Response(1.0, 100.0, math.nan, 44.7))
    with pytest.raises(trim.TrimError):
        trim.check(trim.Response(math.nan, 100.0, 70.7, 44.7))


def test_railed_output_fails():
    with pytest.raises(trim.TrimError):
        trim.check(high_pass(10.0, vos_mv=-480.0)(16))


def test_wrong_midband_gain_fails():
    with pytest.raises(trim.TrimError):
        trim.check(high_pass(10.0, gain=50.0)(16))


def test_second_order_shape_fails():
    frequencies = (trim.MIDBAND_HZ, trim.LOW_HZ, trim.SHAPE_HZ)
    butterworth = [100.0 * f ** 2 / math.sqrt(f ** 4 + 10.0 ** 4) for f in frequencies]
    double_pole = [100.0 * (f / math.hypot(f, 10.0)) ** 2 for f in frequencies]
    for level in (butterworth, double_pole):
        with pytest.raises(trim.TrimError):
            trim.check(trim.Response(1.0, *level))


def test_slight_peaking_above_the_corner_passes():
    frequencies = (trim.MIDBAND_HZ, trim.LOW_HZ, trim.SHAPE_HZ)
    level = [100.0 * f / math.hypot(f, 5.35) for f in frequencies]
    level[0] /= 1.017
    assert trim.check(trim.Response(1.0, *level)) == pytest.approx(5.35, rel=0.1)


# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------
def test_nominal_corner_keeps_the_middle_code():
    code, fc, _ = trim.search(high_pass(10.0))
    assert code == 16
    assert fc == pytest.approx(10.0, rel=1e-9)


def test_low_corner_raises_the_code():
    code, fc, _ = trim.search(high_pass(8.5))
    assert code == 23
    assert abs(fc - 10.0) < 0.15


def test_corner_of_7_2_hz_returns_code_31():
    code, fc, _ = trim.search(high_pass(7.2))
    assert code == 31
    assert fc == pytest.approx(7.2 * 1.4 / trim.factor(16), rel=1e-9)


def test_corner_of_30_hz_fails():
    with pytest.raises(trim.TrimError):
        trim.search(high_pass(30.0))


def test_candidates_in_both_orders_give_the_same_pick():
    candidates = [(14, 10.4), (15, 9.7), (16, 10.3)]
    assert trim.closest(candidates) == trim.closest(candidates[::-1]) == (15, 9.7)
    tied = [(15, 9.8), (16, 10.2)]
    assert trim.closest(tied) == trim.closest(tied[::-1]) == (15, 9.8)


def test_a_failed_candidate_fails_the_search():
    measure = high_pass(8.5)

    def broken(code):
        return measure(code) if code == 16 else trim.Response(1.0, 100.0, math.nan, 44.0)

    with pytest.raises(trim.TrimError):
        trim.search(broken)


# -----------------------------------------------------------------------------
# ngspice logs
# -----------------------------------------------------------------------------
def test_complete_log_is_read():
    response = trim.read_log((CASES / "trim_log_ok.txt").read_text())
    assert response == trim.Response(3.217, 99.8231, 70.8, 44.7)


def test_truncated_log_fails():
    with pytest.raises(trim.TrimError):
        trim.read_log((CASES / "trim_log_truncated.txt").read_text())


def test_garbled_log_fails():
    with pytest.raises(trim.TrimError):
        trim.read_log((CASES / "trim_log_garbled.txt").read_text())


def test_log_with_error_fails():
    text = (CASES / "trim_log_ok.txt").read_text() + "\nError: no such vector h10\n"
    with pytest.raises(trim.TrimError):
        trim.read_log(text)


def test_missing_log_fails():
    with pytest.raises(trim.TrimError):
        trim.read_log("")


def test_header_temperature_is_replaced():
    header = ".lib x tt\n.temp 70\n.param vdd=1.8\n"
    assert ".temp 27\n" in trim.with_temperature(header, 27.0)
    with pytest.raises(trim.TrimError):
        trim.with_temperature(".param vdd=1.8\n", 27.0)

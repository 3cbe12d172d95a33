"""Trim code choice."""

import math

import pytest

from trim import best_trim, k_ref, predicted


def test_ratio_ends():
    assert k_ref(0) == pytest.approx(0.685)
    assert k_ref(31) == pytest.approx(0.715)


def test_ratio_out_of_range():
    with pytest.raises(ValueError):
        k_ref(32)
    with pytest.raises(ValueError):
        k_ref(-1)


def test_prediction_follows_the_logarithm():
    expected = 8.0 * math.log(1 / 0.715) / math.log(1 / 0.685)
    assert predicted(8.0, 0, 31) == pytest.approx(expected)
    assert predicted(predicted(8.0, 0, 31), 31, 0) == pytest.approx(8.0)


def test_higher_trim_lowers_the_code():
    assert predicted(8.0, 16, 17) < 8.0 < predicted(8.0, 16, 15)


def test_best_trim_of_the_target_itself():
    assert best_trim(8.0, 16, 8.0) == 16


def test_best_trim_moves_the_right_way():
    # a part that reads 1.2% high needs a higher Vref, so a higher code, about three steps
    assert best_trim(8.0 * 1.012, 16, 8.0) in (19, 20)
    assert best_trim(8.0 / 1.012, 16, 8.0) in (12, 13)


def test_best_trim_clips_at_the_ends():
    assert best_trim(12.0, 16, 8.0) == 31
    assert best_trim(4.0, 16, 8.0) == 0


@pytest.mark.parametrize("code", [0.0, -1.0, math.nan])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        predicted(code, 16, 17)

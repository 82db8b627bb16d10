import numpy as np
import pytest

from astpipe import ramp


@pytest.mark.parametrize("codes", [[10, 23, 28], [15, 20, 33]])
def test_worst_error_in_either_order(codes):
    ideal = [10, 20, 30]
    worst, rms = ramp.errors(codes, ideal)
    assert worst == max(abs(c - i) for c, i in zip(codes, ideal))
    assert rms == pytest.approx(np.sqrt(np.mean((np.array(codes) - ideal) ** 2)))


def test_negative_error_counts_as_large_as_positive():
    assert ramp.errors([7, 20], [10, 18])[0] == 3


def test_exact_codes_have_no_error():
    assert ramp.errors([1, 2, 3], [1, 2, 3]) == (0.0, 0.0)


def test_mismatched_or_empty_codes_fail():
    with pytest.raises(ValueError):
        ramp.errors([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        ramp.errors([], [])


def test_coverage_counts_flash_codes_and_missing_decisions():
    digits = np.array([[0] * 8, [1] * 8, [2] * 8])
    assert ramp.coverage(digits, [0, 1, 2]) == (3, 0)
    digits[:, 7] = 1
    assert ramp.coverage(digits, [3, 3, 3]) == (1, 2)

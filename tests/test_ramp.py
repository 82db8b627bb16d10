import numpy as np
import pytest

from astpipe import decode, ramp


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


def test_drift_of_a_settling_node():
    time = np.linspace(0, 1e-6, 10001)
    settling = 0.4 + 0.05 * np.exp(-time / 200e-9)
    want = 0.05 * (np.exp(-700e-9 / 200e-9) - np.exp(-800e-9 / 200e-9))
    assert ramp.drift(time, [np.full_like(time, 0.9), settling], 800e-9, 100e-9) == pytest.approx(want, rel=1e-3)
    assert ramp.drift(time, [0.8 - settling], 800e-9, 100e-9) == pytest.approx(want, rel=1e-3)


def test_drift_is_the_largest_of_any_order():
    time = np.linspace(0, 1e-6, 10001)
    small = 0.4 + 0.01 * np.exp(-time / 200e-9)
    large = 0.9 - 0.05 * np.exp(-time / 200e-9)
    want = 0.05 * (np.exp(-700e-9 / 200e-9) - np.exp(-800e-9 / 200e-9))
    assert ramp.drift(time, [small, large], 800e-9, 100e-9) == pytest.approx(want, rel=1e-3)
    assert ramp.drift(time, [large, small], 800e-9, 100e-9) == pytest.approx(want, rel=1e-3)


def test_drift_needs_the_period_before_the_start():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        ramp.drift(time, [time], 50e-9, 100e-9)
    with pytest.raises(ValueError):
        ramp.drift(time, [], 500e-9, 100e-9)


def test_transfer_fit_known_offset_and_gain():
    # a 16-conversion ramp 4 LSB past both ends through a converter 2.5 LSB high and 0.8 % steep
    lsb = 1.2 / 1024
    vin = np.linspace(-0.6 - 4 * lsb, 0.6 + 4 * lsb, 16)
    codes = decode.ideal_code(vin * 1.008 + 2.5 * lsb)
    offset, gain_error = ramp.transfer_fit(vin, codes)
    assert offset == pytest.approx(2.5, abs=0.3)
    assert gain_error == pytest.approx(0.8, abs=0.1)


def test_transfer_fit_leaves_out_the_clipped_codes():
    vin = np.linspace(-0.7, 0.7, 41)
    codes = decode.ideal_code(vin - 0.003)
    assert np.sum(codes == 0) > 2 and np.sum(codes == 1023) > 2
    offset, gain_error = ramp.transfer_fit(vin, codes)
    assert offset == pytest.approx(-0.003 / (1.2 / 1024), abs=0.2)
    assert abs(gain_error) < 0.1


@pytest.mark.parametrize("codes", [[0, 0, 1023, 1023], [0, 500, 1023, 1023]])
def test_transfer_fit_without_enough_inner_codes_fails(codes):
    with pytest.raises(ValueError):
        ramp.transfer_fit([-0.7, -0.1, 0.5, 0.7], codes)

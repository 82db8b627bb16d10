import numpy as np
import pytest

from astpipe import decode

VREF = 0.6


def pipeline(vin, offsets=(0.0, 0.0)):
    """An ideal 1.5-bit pipeline with given comparator offsets, as bit arrays."""
    residue = np.asarray(vin, dtype=float)
    high, low = [], []
    for _ in range(decode.STAGES):
        h = (residue > VREF / 4 + offsets[0]).astype(int)
        l = (residue > -VREF / 4 + offsets[1]).astype(int)
        residue = 2 * residue - (h + l - 1) * VREF
        high.append(h)
        low.append(l)
    f2, f1, f0 = (residue > VREF / 2), (residue > 0), (residue > -VREF / 2)
    return np.column_stack(high), np.column_stack(low), f2, f1, f0


def convert(vin, offsets=(0.0, 0.0)):
    high, low, *flash = pipeline(vin, offsets)
    return decode.overlap_add(decode.stage_digits(high, low), decode.flash_value(*flash))


def test_ideal_pipeline_gives_the_ideal_transfer():
    # a grid that avoids the code edges, where a tie would decide
    vin = np.linspace(-0.6, 0.6, 20011)[1:-1] + 0.3e-3 / 1024
    assert np.array_equal(convert(vin), decode.ideal_code(vin))


@pytest.mark.parametrize("offsets", [(0.12, -0.1), (-0.1, 0.12)])
def test_comparator_offsets_inside_the_redundancy_are_corrected(offsets):
    vin = np.linspace(-0.59, 0.59, 5001) + 0.3e-3 / 1024
    assert np.array_equal(convert(vin, offsets), decode.ideal_code(vin))


def test_end_codes_and_mid_scale():
    assert decode.overlap_add([[0] * 8], [0])[0] == 0
    assert decode.overlap_add([[2] * 8], [3])[0] == 1023
    assert decode.overlap_add([[1] * 8], [1])[0] == 511
    assert decode.overlap_add([[1] * 8], [2])[0] == 512


def test_first_stage_weighs_256_and_last_stage_2():
    base = decode.overlap_add([[1] * 8], [0])[0]
    first = decode.overlap_add([[2] + [1] * 7], [0])[0]
    last = decode.overlap_add([[1] * 7 + [2]], [0])[0]
    assert (first - base, last - base) == (256, 2)


def test_ideal_code_edges():
    lsb = 1.2 / 1024
    assert decode.ideal_code([-0.7, -0.6 + 0.5 * lsb, 0.0, 0.6 - 0.5 * lsb, 0.7]).tolist() == [0, 0, 512, 1023, 1023]
    assert decode.ideal_code([-0.5 * lsb, 0.5 * lsb]).tolist() == [511, 512]


def test_swapped_comparators_are_seen():
    vin = np.linspace(-0.59, 0.59, 2001)
    high, low, *flash = pipeline(vin)
    swapped = decode.overlap_add(decode.stage_digits(low, high), decode.flash_value(*flash))
    assert np.array_equal(swapped, convert(vin))  # h + l is symmetric, so the swap itself is harmless
    inverted = decode.overlap_add(decode.stage_digits(1 - high, 1 - low), decode.flash_value(*flash))
    assert np.max(np.abs(inverted - decode.ideal_code(vin))) > 100


@pytest.mark.parametrize("digits, flash", [([[0] * 7], [0]), ([[3] + [0] * 7], [0]), ([[0] * 8], [4]), ([[0] * 8], [0, 1])])
def test_garbled_digits_fail(digits, flash):
    with pytest.raises(ValueError):
        decode.overlap_add(digits, flash)


def test_stage_bits_of_the_wrong_width_fail():
    with pytest.raises(ValueError):
        decode.stage_digits(np.zeros((3, 7)), np.zeros((3, 7)))

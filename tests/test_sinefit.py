import numpy as np
import pytest

from astpipe import sinefit

RATE = 10e6
COUNT = 4096


def samples(frequency=4.9e6, amplitude=0.5, noise=1e-3, seed=3):
    time = np.arange(COUNT) / RATE
    rng = np.random.default_rng(seed)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3) + 0.01 + noise * rng.standard_normal(COUNT)


def test_sndr_of_a_known_sine_and_noise():
    time, x = samples()
    want = 10 * np.log10(0.5 ** 2 / 2 / 1e-3 ** 2)
    assert sinefit.sndr_db(time, x, 4.9e6) == pytest.approx(want, abs=0.2)


def test_half_the_amplitude_is_six_db_less():
    time, x = samples(amplitude=0.25)
    want = 10 * np.log10(0.25 ** 2 / 2 / 1e-3 ** 2)
    assert sinefit.sndr_db(time, x, 4.9e6) == pytest.approx(want, abs=0.2)


def test_frequency_is_refined_from_a_wrong_guess():
    time, x = samples(frequency=4.9013e6)
    *_, fitted = sinefit.four_parameter_fit(time, x, 4.9e6)
    assert fitted == pytest.approx(4.9013e6, abs=5)
    assert sinefit.sndr_db(time, x, 4.9e6) == pytest.approx(10 * np.log10(0.125 / 1e-6), abs=0.2)


def test_distortion_counts_as_noise():
    time, x = samples(noise=0)
    x = x + 0.005 * np.sin(2 * np.pi * 3 * 4.9e6 * time)
    assert sinefit.sndr_db(time, x, 4.9e6) == pytest.approx(20 * np.log10(0.5 / 0.005), abs=0.2)


def test_garbled_input_fails():
    time, x = samples()
    x[100] = np.nan
    with pytest.raises(ValueError):
        sinefit.sndr_db(time, x, 4.9e6)
    with pytest.raises(ValueError):
        sinefit.sndr_db(time[:5], x[:5], 4.9e6)

import numpy as np
import pytest

from astpipe import decode, sine_post

PERIOD = 100e-9
COUNT = 32
CYCLES = 15
FREQUENCY = CYCLES / (COUNT * PERIOD)


def codes(amplitude=0.566, phase=0.4):
    time = np.arange(COUNT) * PERIOD
    return decode.ideal_code(amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase))


def test_quantised_sine_is_within_half_an_lsb():
    worst, sndr = sine_post.code_errors(codes(), PERIOD, FREQUENCY)
    assert 0.3 < worst < 0.6
    # 10-bit quantisation of a -0.5 dBFS sine, 61.5 dB, seen through 32 samples
    assert 57 < sndr < 66


@pytest.mark.parametrize("error", [3, -3])
def test_one_code_off_by_three(error):
    wrong = codes()
    wrong[11] += error
    worst, sndr = sine_post.code_errors(wrong, PERIOD, FREQUENCY)
    # the fit takes up about 3/32 of a lone error
    assert 2.3 < worst < 3.3
    assert sndr < sine_post.code_errors(codes(), PERIOD, FREQUENCY)[1] - 3


def test_frequency_guess_is_refined():
    worst, _ = sine_post.code_errors(codes(), PERIOD, FREQUENCY * 1.002)
    assert worst < 0.6


def test_missing_or_garbled_codes_fail():
    with pytest.raises(ValueError):
        sine_post.code_errors(codes()[:8], PERIOD, FREQUENCY)
    with pytest.raises(ValueError):
        sine_post.code_errors(np.full(COUNT, 512), PERIOD, FREQUENCY)
    garbled = codes().astype(float)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        sine_post.code_errors(garbled, PERIOD, FREQUENCY)


def test_run_without_its_files_fails(tmp_path):
    (tmp_path / "run.log").write_text("sine_start = 8e-07\nsine_conversions = 32\n")
    with pytest.raises(ValueError):
        sine_post.main(str(tmp_path))
    (tmp_path / "run.log").write_text("sine_start = 8e-07\nsine_conversions = 32\nsine_cycles = 15\nsine_period = 1e-07\n")
    with pytest.raises(FileNotFoundError):
        sine_post.main(str(tmp_path))

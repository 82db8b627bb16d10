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


def residue_run(count=4, late=0.0):
    """p1e and p2e of the converter's timing, and a first residue that holds 0.1 V + 0.01 V a conversion
    over the 20 ns up to each fall of p2e and -1 V elsewhere."""
    time = np.linspace(0, (count + 2) * PERIOD, (count + 2) * 1000 + 1)
    phase = time % PERIOD
    wave = {"time": time, "vdd": np.full_like(time, 1.8),
            "p1e": np.where((phase > 0.75e-9) & (phase < 48e-9), 1.8, 0.0),
            "p2e": np.where((phase > 50.75e-9) & (phase < 98e-9), 1.8, 0.0),
            "p1": np.where((phase > 0.75e-9) & (phase < 48.5e-9), 1.8, 0.0)}
    residue = np.full_like(time, -1.0)
    for n in range(count + 1):
        edge = n * PERIOD + 98e-9 + late
        residue[(time > edge - 20e-9) & (time <= edge + 0.5e-9)] = 0.1 + 0.01 * n
    wave["residue1"] = residue
    return wave


def test_first_residue_is_read_where_stage_2_samples_it():
    assert sine_post.first_residues(residue_run(), 0.0, 4, PERIOD) == pytest.approx([0.1, 0.11, 0.12, 0.13], abs=1e-4)


def test_first_residue_held_half_a_period_late_is_read_wrong():
    residues = sine_post.first_residues(residue_run(late=PERIOD / 2), 0.0, 4, PERIOD)
    assert np.all(residues < -0.5)


def test_run_ending_before_the_last_residue_fails():
    wave = residue_run()
    keep = wave["time"] < 3 * PERIOD + 60e-9
    with pytest.raises(ValueError):
        sine_post.first_residues({name: values[keep] for name, values in wave.items()}, 0.0, 4, PERIOD)

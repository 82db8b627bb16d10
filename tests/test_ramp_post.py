import numpy as np
import pytest

from astpipe import decode, ramp_post
from test_decode import pipeline

PERIOD = 100e-9
START = 1e-6
VDD = 1.8


def run(count=32, flash_delay=4):
    """Waves as the ramp bench saves them, from an ideal pipeline with the converter's timing."""
    time = np.arange(0, START + (count + 6) * PERIOD, 0.1e-9)
    phase = (time - START) % PERIOD
    wave = {"time": time, "vdd": np.full_like(time, VDD),
            "p1": np.where((phase > 0.75e-9) & (phase < 48.5e-9), VDD, 0.0),
            "p1e": np.where((phase > 0.75e-9) & (phase < 48e-9), VDD, 0.0)}
    slope = 1.18 / (count * PERIOD)
    vin = -0.59 + slope * (time - START)
    wave["inp"], wave["inn"] = 0.9 + vin / 2, 0.9 - vin / 2
    samples = START + np.arange(count) * PERIOD + 48e-9
    high, low, f2, f1, f0 = pipeline(-0.59 + slope * (samples - START))
    decided = samples + 0.5e-9

    def held(values, delay):
        index = np.searchsorted(decided + delay, time, side="right") - 1
        return np.where(index >= 0, VDD * values[np.clip(index, 0, None)], 0.0)

    for k in range(1, 9):
        wave[f"h{k}"] = held(high[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        wave[f"l{k}"] = held(low[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
    for name, bits in zip(ramp_post.FLASH_BITS, (f2, f1, f0)):
        wave[name] = held(bits.astype(int), flash_delay * PERIOD + 1e-9)
    return wave, count


def test_ideal_pipeline_decodes_without_error():
    wave, count = run()
    vin, digits, flash, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    assert np.array_equal(codes, decode.ideal_code(vin))
    assert vin[0] == pytest.approx(-0.59 + 1.18 * 48e-9 / (count * PERIOD), abs=1e-4)


def test_flash_read_a_cycle_early_is_seen():
    wave, count = run(flash_delay=3)
    vin, _, _, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    assert np.max(np.abs(codes - decode.ideal_code(vin))) >= 1


def test_run_cut_short_fails():
    wave, count = run()
    keep = wave["time"] < START + (count - 1) * PERIOD
    with pytest.raises(ValueError):
        ramp_post.decode_run({name: values[keep] for name, values in wave.items()}, START, count, PERIOD)
    keep = wave["time"] < START + (count + 3) * PERIOD
    with pytest.raises(ValueError):
        ramp_post.decode_run({name: values[keep] for name, values in wave.items()}, START, count, PERIOD)


def test_undecided_output_fails():
    wave, count = run()
    wave["h3"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(ValueError):
        ramp_post.decode_run(wave, START, count, PERIOD)

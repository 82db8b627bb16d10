import csv
import dataclasses
import json
import os

import numpy as np

from astpipe import model, model_bench, sinefit

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 100e-9


def transistor_sine():
    with open(os.path.join(CASES, "sine_tt_codes.csv")) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return np.array([float(row["vin_v"]) for row in rows]), np.array([int(row["code"]) for row in rows])


def model_at_tt():
    with open(os.path.join(CASES, "model_tt_blocks.json")) as handle:
        blocks = json.load(handle)["blocks"]
    pipeline = model_bench.pipeline_from_blocks(blocks)
    return dataclasses.replace(pipeline, stages=[dataclasses.replace(stage, noise_v2=0.0) for stage in pipeline.stages])


def codes_at_shift(pipeline, vin, shift):
    """Codes of the input sine, refitted from its samples, taken shift seconds after each sampling edge."""
    time = np.arange(vin.size) * PERIOD
    a, b, c, frequency = sinefit.four_parameter_fit(time, vin, 15 / (32 * PERIOD))
    phase = 2 * np.pi * frequency * (time + shift)
    return pipeline.convert(a * np.cos(phase) + b * np.sin(phase) + c).codes


def test_model_codes_follow_the_transistor_sine_within_1_lsb():
    # the switches freeze the input about half a nanosecond before the early phase crosses vdd/2,
    # a delay that costs no SNDR, so the comparison takes the best shift within +-1 ns
    vin, codes = transistor_sine()
    pipeline = model_at_tt()
    shifts = np.arange(-1.0, 1.0001, 0.05) * 1e-9
    rms = [np.sqrt(np.mean((codes_at_shift(pipeline, vin, shift) - codes) ** 2.0)) for shift in shifts]
    best = shifts[int(np.argmin(rms))]
    difference = codes_at_shift(pipeline, vin, best) - codes
    assert -0.7e-9 <= best <= -0.3e-9
    assert np.max(np.abs(difference)) <= 1
    assert min(rms) <= 0.6


def test_an_unshifted_comparison_is_far_off():
    vin, codes = transistor_sine()
    assert np.max(np.abs(codes_at_shift(model_at_tt(), vin, 0.0) - codes)) > 3

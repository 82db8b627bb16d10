import csv
import dataclasses
import json
import os

import numpy as np
import pytest

from astpipe import model, model_bench, sinefit

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 100e-9
CORNERS = ["tt", "ss_cold"]
SHIFTS = np.arange(-1.0, 1.0001, 0.05) * 1e-9


def transistor_sine(corner):
    with open(os.path.join(CASES, f"sine_{corner}_codes.csv")) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return np.array([float(row["vin_v"]) for row in rows]), np.array([int(row["code"]) for row in rows])


def noiseless_model(corner):
    with open(os.path.join(CASES, f"model_{corner}_blocks.json")) as handle:
        blocks = json.load(handle)["blocks"]
    pipeline = model_bench.pipeline_from_blocks(blocks)
    return dataclasses.replace(pipeline, stages=[dataclasses.replace(stage, noise_v2=0.0) for stage in pipeline.stages])


def codes_at_shift(pipeline, vin, shift):
    """Codes of the input sine, refitted from its samples at the pin, taken shift seconds after each
    sampling edge, with the slope that the sampling network tracks."""
    time = np.arange(vin.size) * PERIOD
    a, b, c, frequency = sinefit.four_parameter_fit(time, vin, 15 / (32 * PERIOD))
    phase = 2 * np.pi * frequency * (time + shift)
    slope = 2 * np.pi * frequency * (-a * np.sin(phase) + b * np.cos(phase))
    return pipeline.convert(a * np.cos(phase) + b * np.sin(phase) + c, slope=slope).codes


def rms(difference):
    return float(np.sqrt(np.mean(np.asarray(difference, dtype=float) ** 2)))


@pytest.mark.parametrize("corner", CORNERS)
def test_model_comes_closer_to_the_transistor_codes_than_the_ideal_transfer(corner):
    # each is taken at the instant that suits it best, since the switches' turn-off moves the sampling
    # instant by a fraction of a nanosecond, a delay that costs no SNDR
    vin, codes = transistor_sine(corner)
    pipeline = noiseless_model(corner)
    ideal = model.Pipeline.ideal(vref=pipeline.vref)
    errors = [rms(codes_at_shift(pipeline, vin, shift) - codes) for shift in SHIFTS]
    best = SHIFTS[int(np.argmin(errors))]
    assert np.max(np.abs(codes_at_shift(pipeline, vin, best) - codes)) <= 1
    assert min(errors) < min(rms(codes_at_shift(ideal, vin, shift) - codes) for shift in SHIFTS)


@pytest.mark.parametrize("corner", CORNERS)
def test_an_unshifted_comparison_is_far_off(corner):
    # a quarter period late the codes are far from the transistors', so the comparison sees the instant
    vin, codes = transistor_sine(corner)
    assert np.max(np.abs(codes_at_shift(noiseless_model(corner), vin, PERIOD / 4) - codes)) > 3

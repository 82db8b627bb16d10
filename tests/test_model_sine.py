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
SHIFTS = np.arange(-1.0, 1.0001, 0.02) * 1e-9


def sine_rows(corner):
    with open(os.path.join(CASES, f"sine_{corner}_codes.csv")) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def transistor_sine(corner):
    rows = sine_rows(corner)
    return np.array([float(row["vin_v"]) for row in rows]), np.array([int(row["code"]) for row in rows])


def noiseless_model(corner):
    with open(os.path.join(CASES, f"model_{corner}_blocks.json")) as handle:
        blocks = json.load(handle)["blocks"]
    pipeline = model_bench.pipeline_from_blocks(blocks)
    return dataclasses.replace(pipeline, stages=[dataclasses.replace(stage, noise_v2=0.0) for stage in pipeline.stages])


def input_at_shift(vin, shift):
    """The input sine, refitted from its samples at the pin, and its slope, shift seconds after each
    sampling edge."""
    time = np.arange(vin.size) * PERIOD
    a, b, c, frequency = sinefit.four_parameter_fit(time, vin, 15 / (32 * PERIOD))
    phase = 2 * np.pi * frequency * (time + shift)
    return a * np.cos(phase) + b * np.sin(phase) + c, 2 * np.pi * frequency * (-a * np.sin(phase) + b * np.cos(phase))


def codes_at_shift(pipeline, vin, shift):
    level, slope = input_at_shift(vin, shift)
    return pipeline.convert(level, slope=slope).codes


def first_residue_error(pipeline, corner):
    """Least rms difference over the shifts between the model's first residue and the transistors',
    once a DAC step and an offset are fitted out of it: those two are held by the compare run's
    residue row, and here only the sampling network's part is compared."""
    rows = sine_rows(corner)
    vin = np.array([float(row["vin_v"]) for row in rows])
    digit = np.array([int(row["digit1"]) for row in rows])
    residue = np.array([float(row["residue1_v"]) for row in rows])
    basis = np.column_stack([np.ones(digit.size), digit])
    errors = []
    for shift in SHIFTS:
        level, slope = input_at_shift(vin, shift)
        error = pipeline.stages[0].residue(pipeline.sampled(level, slope), digit, pipeline.vref) - residue
        errors.append(rms(error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]))
    return min(errors)


def rms(difference):
    return float(np.sqrt(np.mean(np.asarray(difference, dtype=float) ** 2)))


# listed miss: over the 32 codes of S11 at ss_cold the ideal transfer comes 0.395 LSB rms from the
# transistors' and the model 0.433, one code more, while the first residue below holds at ss_cold
@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_cold", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the model's codes at ss_cold lie one code farther from S11's than the ideal transfer's"))])
def test_model_codes_are_as_close_to_the_transistors_as_the_ideal_transfer(corner):
    # each is taken at the instant that suits it best, since the switches' turn-off moves the sampling
    # instant by a fraction of a nanosecond, a delay that costs no SNDR
    vin, codes = transistor_sine(corner)
    pipeline = noiseless_model(corner)
    ideal = model.Pipeline.ideal(vref=pipeline.vref)
    errors = [rms(codes_at_shift(pipeline, vin, shift) - codes) for shift in SHIFTS]
    best = SHIFTS[int(np.argmin(errors))]
    assert np.max(np.abs(codes_at_shift(pipeline, vin, best) - codes)) <= 1
    assert min(errors) <= min(rms(codes_at_shift(ideal, vin, shift) - codes) for shift in SHIFTS)


@pytest.mark.parametrize("corner", CORNERS)
def test_first_residue_follows_the_transistors(corner):
    assert first_residue_error(noiseless_model(corner), corner) < 0.25e-3


def test_tracking_lag_accounts_for_the_first_residue_at_ss_cold():
    # at ss_cold the input switches' resistance peaks at mid-range, and without its level-dependent
    # lag the model leaves three times the error
    pipeline = noiseless_model("ss_cold")
    still = dataclasses.replace(pipeline, tracking_lag=None)
    assert first_residue_error(pipeline, "ss_cold") < 0.5 * first_residue_error(still, "ss_cold")


@pytest.mark.parametrize("corner", CORNERS)
def test_an_unshifted_comparison_is_far_off(corner):
    # a quarter period late the codes are far from the transistors', so the comparison sees the instant
    vin, codes = transistor_sine(corner)
    assert np.max(np.abs(codes_at_shift(noiseless_model(corner), vin, PERIOD / 4) - codes)) > 3

import subprocess
import types

import numpy as np
import pytest

from astpipe import decode, model, model_bench, ramp_post
from benches.model.common import ROOT

PERIOD = 100e-9
START = 1e-6
VDD = 1.8
VREF = 0.6
COUNT = 24
OFF = 0.1


def truth():
    """A pipeline whose stage k has a gain error of k %, standing in for the transistors."""
    pipeline = model.Pipeline.ideal()
    for k, stage in enumerate(pipeline.stages, start=1):
        stage.cs = 1 + 0.01 * k
    return pipeline


def clocks(count):
    time = np.linspace(0, START + (count + 6) * PERIOD, int(round((START + (count + 6) * PERIOD) / 0.1e-9)) + 1)
    phase = (time - START) % PERIOD
    return {"time": time, "vdd": np.full_like(time, VDD),
            "p1": np.where((phase > 0.75e-9) & (phase < 48.5e-9), VDD, 0.0),
            "p1e": np.where((phase > 0.75e-9) & (phase < 48e-9), VDD, 0.0),
            "p2e": np.where((phase > 50.75e-9) & (phase < 98e-9), VDD, 0.0)}


def compare_run(pipeline, count=COUNT, shift=0.0):
    """Waves of a compare run with the converter's timing, from the given pipeline.

    Stage k's residue of conversion n holds its value for 30 ns up to the fall of the next stage's
    early phase, k half periods after stage 1's sampling edge (moved by shift), and lies 0.1 V off
    it over the rest of each period, so a read at any other edge is off by at least 0.1 V.
    """
    wave = clocks(count)
    time = wave["time"]
    vin = -0.59 + 1.18 / (count * PERIOD) * (time - START)
    wave["inp"], wave["inn"] = 0.9 + vin / 2, 0.9 - vin / 2
    samples = ramp_post.conversions(wave, START, count, PERIOD)[0]
    sampled = np.interp(samples, time, vin)
    result = pipeline.convert(sampled)

    def held(values, delay):
        index = np.searchsorted(samples + delay, time, side="right") - 1
        return np.where(index >= 0, VDD * values[np.clip(index, 0, None)], 0.0)

    for k in range(1, decode.STAGES + 1):
        wave[f"h{k}"] = held(result.high[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        wave[f"l{k}"] = held(result.low[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        residue = np.zeros_like(time)
        for n in range(count):
            edge = START + n * PERIOD + 48e-9 + k * PERIOD / 2 + shift
            value = result.residues[n, k - 1]
            residue[(time >= edge - 60e-9) & (time < edge - 30e-9)] = value + OFF
            residue[(time >= edge - 30e-9) & (time < edge + 1e-9)] = value
            residue[(time >= edge + 1e-9) & (time < edge + 40e-9)] = value - OFF
        wave[f"res{k}"] = residue
    for name, column in zip(ramp_post.FLASH_BITS, result.flash.T):
        wave[name] = held(column, decode.STAGES * PERIOD / 2 + 1e-9)
    # the alignment logic's code leaves its register six cycles after the sampling phase
    for bit, name in enumerate(ramp_post.CODE_BITS):
        wave[name] = held((result.codes >> bit) & 1, 6 * PERIOD - 45.5e-9)
    return wave, sampled, result


def test_each_stage_residue_is_read_at_the_next_stage_sampling_edge():
    pipeline = truth()
    wave, sampled, result = compare_run(pipeline)
    vin, digits, codes, residues = model_bench.stage_samples(wave, START, COUNT, PERIOD)
    assert vin == pytest.approx(sampled, abs=1e-12)
    assert np.array_equal(digits, result.high + result.low)
    assert np.array_equal(codes, result.codes)
    assert residues == pytest.approx(result.residues, abs=1e-9)


def test_residues_held_half_a_period_later_are_read_wrong():
    wave, _, result = compare_run(truth(), shift=PERIOD / 2)
    residues = model_bench.stage_samples(wave, START, COUNT, PERIOD)[3]
    assert np.all(np.abs(residues - result.residues) > 0.5 * OFF)


def test_a_run_that_ends_before_the_last_residue_fails():
    wave, _, _ = compare_run(truth())
    end = wave["time"] < START + (COUNT - 1) * PERIOD + 48e-9 + 3.6 * PERIOD
    wave = {name: values[end] for name, values in wave.items()}
    with pytest.raises(ValueError):
        model_bench.stage_samples(wave, START, COUNT, PERIOD)


def write_run(folder, wave):
    names = ["vdd", "p1", "p1e", "inp", "inn", *ramp_post.STAGE_BITS, *ramp_post.FLASH_BITS, *ramp_post.CODE_BITS]
    wave = dict(wave, supply_mw=np.full_like(wave["time"], 5.0))
    for number, name in enumerate(ramp_post.POWER_GROUPS):
        wave[name] = np.full_like(wave["time"], number / 4.2)
    for name in ramp_post.SLOW_NODES:
        wave[name] = np.full_like(wave["time"], 0.4)
    for file, columns in (("ramp.txt", names), ("residues.txt", ["p2e", *model_bench.RESIDUES]),
                          ("lead.txt", ramp_post.SLOW_NODES), ("power.txt", ["supply_mw", *ramp_post.POWER_GROUPS])):
        np.savetxt(folder / file, np.column_stack([wave["time"]] + [wave[name] for name in columns]),
                   header=" ".join(["time", *columns]), comments="", fmt="%.12e")


@pytest.fixture
def fake_ngspice(monkeypatch):
    """ngspice replaced by a run that prints the ramp window and leaves the files already written."""
    def run(command, cwd, stdout, stderr):
        stdout.write(f"ramp_start = {START}\nramp_conversions = {COUNT}\nramp_period = {PERIOD}\nramp_vref = {VREF}\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(model_bench, "subprocess", types.SimpleNamespace(run=run, STDOUT=subprocess.STDOUT))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_compare_run_known_answer(tmp_path, fake_ngspice):
    pipeline = truth()
    wave, sampled, result = compare_run(pipeline)
    write_run(tmp_path, wave)
    figures = model_bench.compare_ramp(str(tmp_path), ROOT, pipeline)
    assert figures["ramp_error_lsb_rms"] == 0 and figures["ramp_error_lsb_max"] == 0
    assert figures["ramp_codes_differ"] == 0 and figures["ramp_power_mw"] == pytest.approx(5.0)
    assert [figures[name] for name in ramp_post.POWER_GROUPS] == pytest.approx(np.arange(7) / 4.2)
    assert figures["ramp_max_error_lsb"] == np.max(np.abs(result.codes - decode.ideal_code(sampled, VREF)))
    assert figures["residue_error_mv"] < 1e-6

    # the ideal stage misses stage k's residue by k % of vin - D Vref
    inputs = np.column_stack([sampled, result.residues[:, :-1]])
    digits = result.high + result.low - 1
    inside = np.all(np.abs(inputs) < VREF, axis=1)
    missed = 0.01 * np.arange(1, 9) * (inputs - digits * VREF)
    assert figures["residue_conversions"] == inside.sum() >= COUNT // 2
    assert figures["residue_error_ideal_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(missed[inside] ** 2)), rel=1e-6)
    assert figures["residue_error_ratio"] < 1e-6


def test_compare_run_with_residues_half_a_period_late_is_far_off(tmp_path, fake_ngspice):
    pipeline = truth()
    write_run(tmp_path, compare_run(pipeline, shift=PERIOD / 2)[0])
    figures = model_bench.compare_ramp(str(tmp_path), ROOT, pipeline)
    assert figures["residue_error_mv"] > 50


def garble(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:500] + [lines[500].replace(lines[500].split()[3], "nan", 1)] + lines[501:],
    lambda lines: [lines[0].replace(" res4", "")] + [" ".join(line.split()[:5] + line.split()[6:]) for line in lines[1:]],
    lambda lines: [lines[0].replace("res4", "res9")] + lines[1:],
    lambda lines: lines[:-2000],
    lambda lines: lines[:1] + lines[2:] + lines[-1:],
    lambda lines: lines[:1] + [f"{float(line.split()[0]) + 1e-12:.12e} " + " ".join(line.split()[1:]) for line in lines[1:]],
    lambda lines: lines[:1] + [line + " 0.0" for line in lines[1:]],
    lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:4])],
])
def test_a_garbled_or_misaligned_residue_file_fails(tmp_path, fake_ngspice, edit):
    pipeline = truth()
    write_run(tmp_path, compare_run(pipeline)[0])
    garble(tmp_path / "residues.txt", edit)
    with pytest.raises(ValueError):
        model_bench.compare_ramp(str(tmp_path), ROOT, pipeline)


def test_a_missing_residue_file_fails(tmp_path, fake_ngspice):
    pipeline = truth()
    write_run(tmp_path, compare_run(pipeline)[0])
    (tmp_path / "residues.txt").unlink()
    with pytest.raises(FileNotFoundError):
        model_bench.compare_ramp(str(tmp_path), ROOT, pipeline)


def test_settling_comparison_hand_computed():
    pipeline = model.Pipeline.ideal()
    pipeline.stages[0].tau, pipeline.stages[0].slew, pipeline.stages[0].amplify = 4e-9, 100e6, 44e-9
    settling = {"step_final": {"pos": 0.6, "neg": -0.5}, "step_start": {"pos": -0.3, "neg": 0.2}}
    # steps of 0.9 and 0.7 V slew down to 0.4 V (slew times tau) in 5 and 3 ns, then decay for the
    # rest of the 40 ns
    result = model_bench.settle_comparison(pipeline, settling)
    assert result["pos"] == pytest.approx(0.4 * np.exp(-35 / 4), rel=1e-9)
    assert result["neg"] == pytest.approx(0.4 * np.exp(-37 / 4), rel=1e-9)


def test_settling_comparison_counts_the_step_from_its_start():
    pipeline = model.Pipeline.ideal()
    pipeline.stages[0].tau, pipeline.stages[0].slew, pipeline.stages[0].amplify = 4e-9, 100e6, 44e-9
    # a start on the same side as the final value leaves a step of 0.3 V with no slewing
    settling = {"step_final": {"pos": 0.6, "neg": -0.6}, "step_start": {"pos": 0.3, "neg": -0.3}}
    result = model_bench.settle_comparison(pipeline, settling)
    assert result["pos"] == pytest.approx(0.3 * np.exp(-10), rel=1e-9)
    assert result["neg"] == pytest.approx(0.3 * np.exp(-10), rel=1e-9)

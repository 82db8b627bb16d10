import dataclasses
import subprocess
import types

import numpy as np
import pytest

from astpipe import decode, model, model_bench, ramp_post
from astpipe.waves import crossings
from benches.model.common import ROOT

PERIOD = 100e-9
START = 1e-6
VDD = 1.8
VREF = 0.6
COUNT = 24
OFF = 0.1


def truth():
    """A pipeline whose sample-and-hold is 0.2 % low with 2 mV of offset and whose stage k has a gain
    error of k %, standing in for the transistors."""
    pipeline = model.Pipeline.ideal()
    pipeline.front = model.SampleHold(gain_level=np.array([-1.0, 1.0]), gain=np.array([0.998, 0.998]), offset=2e-3)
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


def window(time, edges, values, shift=0.0):
    """values[n] for 30 ns up to edges[n] + shift and 1 ns beyond, OFF above it over the 30 ns before
    and OFF below it over the 39 ns after, zero elsewhere."""
    wave = np.zeros_like(time)
    for edge, value in zip(edges + shift, values):
        wave[(time >= edge - 60e-9) & (time < edge - 30e-9)] = value + OFF
        wave[(time >= edge - 30e-9) & (time < edge + 1e-9)] = value
        wave[(time >= edge + 1e-9) & (time < edge + 40e-9)] = value - OFF
    return wave


def compare_run(pipeline, count=COUNT, shift=0.0):
    """Waves of a compare run with the converter's timing, from the given pipeline.

    The input is taken at the fall of p2e half a period before each of stage 1's sampling edges, and
    the held input of conversion n holds its value for 30 ns up to stage 1's sampling edge. Stage k's
    residue holds its value for 30 ns up to the fall of the next stage's early phase, k half periods
    after stage 1's sampling edge. Both are moved by shift and lie 0.1 V off over the rest of each
    period, so a read at any other edge is off by at least 0.1 V.
    """
    wave = clocks(count)
    time = wave["time"]
    vin = -0.59 + 1.18 / (count * PERIOD) * (time - START)
    wave["inp"], wave["inn"] = 0.9 + vin / 2, 0.9 - vin / 2
    samples = ramp_post.conversions(wave, START, count, PERIOD)[0]
    falls = crossings(time, wave["p2e"], VDD / 2, rising=False)
    sampled = np.interp(falls[np.searchsorted(falls, samples) - 1], time, vin)
    result = pipeline.convert(sampled)
    wave["held"] = window(time, samples, pipeline.held(sampled), shift)

    def held(values, delay):
        index = np.searchsorted(samples + delay, time, side="right") - 1
        return np.where(index >= 0, VDD * values[np.clip(index, 0, None)], 0.0)

    for k in range(1, decode.STAGES + 1):
        wave[f"h{k}"] = held(result.high[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        wave[f"l{k}"] = held(result.low[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        wave[f"res{k}"] = window(time, samples + k * PERIOD / 2, result.residues[:, k - 1], shift)
    for name, column in zip(ramp_post.FLASH_BITS, result.flash.T):
        wave[name] = held(column, decode.STAGES * PERIOD / 2 + 1e-9)
    # the alignment logic's code leaves its register six cycles after the sampling phase
    for bit, name in enumerate(ramp_post.CODE_BITS):
        wave[name] = held((result.codes >> bit) & 1, 6 * PERIOD - 45.5e-9)
    return wave, sampled, result


def test_each_stage_residue_is_read_at_the_next_stage_sampling_edge():
    pipeline = truth()
    wave, sampled, result = compare_run(pipeline)
    vin, digits, codes, held, residues = model_bench.stage_samples(wave, START, COUNT, PERIOD)
    assert vin == pytest.approx(sampled, abs=1e-12)
    assert np.array_equal(digits, result.high + result.low)
    assert np.array_equal(codes, result.codes)
    assert held == pytest.approx(pipeline.held(sampled), abs=1e-9)
    assert residues == pytest.approx(result.residues, abs=1e-9)


def test_the_input_is_taken_where_the_sample_and_hold_samples():
    # the ramp moves 24.6 mV in the half period between the fall of p2e and stage 1's fall of p1e
    wave, sampled, _ = compare_run(truth())
    vin = model_bench.stage_samples(wave, START, COUNT, PERIOD)[0]
    stage1 = np.interp(ramp_post.conversions(wave, START, COUNT, PERIOD)[0], wave["time"], wave["inp"] - wave["inn"])
    assert vin == pytest.approx(sampled, abs=1e-12)
    assert np.all(stage1 - vin > 0.02)


def test_held_input_and_residues_half_a_period_later_are_read_wrong():
    pipeline = truth()
    wave, sampled, result = compare_run(pipeline, shift=PERIOD / 2)
    held, residues = model_bench.stage_samples(wave, START, COUNT, PERIOD)[3:]
    assert np.all(np.abs(held - pipeline.held(sampled)) > 0.5 * OFF)
    assert np.all(np.abs(residues - result.residues) > 0.5 * OFF)


def test_a_run_that_ends_before_the_last_residue_fails():
    wave, _, _ = compare_run(truth())
    end = wave["time"] < START + (COUNT - 1) * PERIOD + 48e-9 + 3.6 * PERIOD
    wave = {name: values[end] for name, values in wave.items()}
    with pytest.raises(ValueError):
        model_bench.stage_samples(wave, START, COUNT, PERIOD)


def write_run(folder, wave):
    names = ["vdd", "p1", "p1e", "p2e", "inp", "inn", *ramp_post.STAGE_BITS, *ramp_post.FLASH_BITS, *ramp_post.CODE_BITS]
    wave = dict(wave, supply_mw=np.full_like(wave["time"], 5.0))
    for number, name in enumerate(ramp_post.POWER_GROUPS):
        wave[name] = np.full_like(wave["time"], number / 5.6)
    for name in ramp_post.SLOW_NODES:
        wave[name] = np.full_like(wave["time"], 0.4)
    for file, columns in (("ramp.txt", names), ("residues.txt", ["held", *model_bench.RESIDUES]),
                          ("lead.txt", ramp_post.SLOW_NODES), ("power.txt", ["supply_mw", *ramp_post.POWER_GROUPS])):
        np.savetxt(folder / file, np.column_stack([wave["time"]] + [wave[name] for name in columns]),
                   header=" ".join(["time", *columns]), comments="", fmt="%.12e")


@pytest.fixture
def fake_ngspice(monkeypatch):
    """ngspice replaced by a run that prints the ramp window and leaves the files already written, so
    it loads no logic model either."""
    monkeypatch.setattr(model_bench, "require_logic_models", lambda deck: None)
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
    assert [figures[name] for name in ramp_post.POWER_GROUPS] == pytest.approx(np.arange(len(ramp_post.POWER_GROUPS)) / 5.6)
    assert figures["ramp_max_error_lsb"] == np.max(np.abs(result.codes - decode.ideal_code(sampled, VREF)))
    assert figures["residue_error_mv"] < 1e-6 and figures["held_error_mv"] < 1e-6

    # the ideal stage misses stage k's residue by k % of its input less D Vref, stage 1's input the
    # held one, and the ideal front misses the held input by its offset and gain error
    held = pipeline.held(sampled)
    inputs = np.column_stack([held, result.residues[:, :-1]])
    digits = result.high + result.low - 1
    inside = np.all(np.abs(np.column_stack([sampled, inputs])) < VREF, axis=1)
    missed = 0.01 * np.arange(1, 9) * (inputs - digits * VREF)
    assert figures["residue_conversions"] == inside.sum() >= COUNT // 2
    assert figures["residue_error_ideal_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(missed[inside] ** 2)), rel=1e-6)
    assert figures["residue_error_ratio"] < 1e-6
    front = 2e-3 - 0.002 * sampled[inside]
    assert figures["held_error_ideal_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(front ** 2)), rel=1e-6)


def test_compare_run_without_the_front_in_the_model_misses_the_held_input(tmp_path, fake_ngspice):
    pipeline = truth()
    write_run(tmp_path, compare_run(pipeline)[0])
    bare = dataclasses.replace(pipeline, front=None)
    figures = model_bench.compare_ramp(str(tmp_path), ROOT, bare)
    # the residues are fed the transistors' held input, so only the held input and the codes see it
    assert figures["residue_error_mv"] < 1e-6
    assert figures["held_error_mv"] == pytest.approx(figures["held_error_ideal_mv"], rel=1e-9)
    assert figures["held_error_mv"] > 1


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
    result = model_bench.settle_comparison(pipeline.stages[0], settling)
    assert result["pos"] == pytest.approx(0.4 * np.exp(-35 / 4), rel=1e-9)
    assert result["neg"] == pytest.approx(0.4 * np.exp(-37 / 4), rel=1e-9)


def test_settling_comparison_counts_the_step_from_its_start():
    pipeline = model.Pipeline.ideal()
    pipeline.stages[0].tau, pipeline.stages[0].slew, pipeline.stages[0].amplify = 4e-9, 100e6, 44e-9
    # a start on the same side as the final value leaves a step of 0.3 V with no slewing
    settling = {"step_final": {"pos": 0.6, "neg": -0.6}, "step_start": {"pos": 0.3, "neg": -0.3}}
    result = model_bench.settle_comparison(pipeline.stages[0], settling)
    assert result["pos"] == pytest.approx(0.3 * np.exp(-10), rel=1e-9)
    assert result["neg"] == pytest.approx(0.3 * np.exp(-10), rel=1e-9)


def sha_blocks():
    import json
    import os

    with open(os.path.join(os.path.dirname(__file__), "cases", "model_tt_blocks.json")) as handle:
        blocks = json.load(handle)["blocks"]
    sha = {"gain": {"level": [-0.6, -0.3, 0.3, 0.6], "gain": [0.999, 0.9995, 0.9995, 0.999]}, "offset": 1e-4,
           "settling": {"tau": 3e-9, "slew": 60e6, "amplify": 47e-9, "step_error_40ns": {"pos": 2e-4, "neg": -1e-4},
                        "step_final": {"pos": 0.6, "neg": -0.6}, "step_start": {"pos": -0.2, "neg": 0.2},
                        "step_error_read": {"pos": 1e-4, "neg": -0.5e-4}},
           "noise": {"sampling": 5e-9, "amplifier": 4e-8, "capacitance": 1e-12, "top_plate": 1.2e-13}}
    return dict(blocks, sha=sha)


def test_sha_block_parameters_make_the_front_stage():
    blocks = sha_blocks()
    front = model_bench.pipeline_from_blocks(blocks).front
    assert front.offset == 1e-4 and front.tau == 3e-9 and front.slew == 60e6 and front.amplify == 47e-9
    assert np.array_equal(front.gain, [0.999, 0.9995, 0.9995, 0.999])
    # the sampling estimate lies under 2kT/C of 1 pF a side, which takes its place
    floor = 2 * model.BOLTZMANN * (blocks["temperature"] + 273.15) / 1e-12
    assert front.noise_v2 == pytest.approx(floor + 4e-8)
    figures = model_bench.sha_figures(front, blocks["sha"])
    assert figures["sha_noise_uv"] == pytest.approx(1e6 * np.sqrt(floor + 4e-8))
    assert figures["sha_gain_error_pct"] == pytest.approx(0.1) and figures["sha_loop_gain_min_db"] == pytest.approx(60)
    assert figures["sha_settle_sim_mv"] == pytest.approx(0.2) and figures["sha_offset_mv"] == pytest.approx(0.1)
    # 0.8 V from -0.2 V slews down to 0.18 V in 10.33 ns, then decays for the rest of 40 ns
    assert figures["sha_settle_model_mv"] == pytest.approx(1e3 * 0.18 * np.exp(-(40e-9 - 0.62 / 60e6) / 3e-9))
    # and at the fall of p1e, 47 ns into the hold
    assert figures["sha_settle_read_sim_mv"] == pytest.approx(0.1)
    assert figures["sha_settle_read_model_mv"] == pytest.approx(1e3 * 0.18 * np.exp(-(47e-9 - 0.62 / 60e6) / 3e-9))


def test_stored_blocks_without_a_sha_model_the_converter_without_one():
    blocks = sha_blocks()
    del blocks["sha"]
    assert model_bench.pipeline_from_blocks(blocks).front is None


@pytest.mark.parametrize("edit", [
    lambda sha: sha["gain"].update(level=[-0.6, 0.3, -0.3, 0.6]),
    lambda sha: sha["gain"].update(gain=[0.999, 0.9995, 0.5, 0.999]),
    lambda sha: sha["gain"].update(level=[-0.6, 0.6], gain=[1.0, 1.0]),
    lambda sha: sha["noise"].update(capacitance=1e-13),
])
def test_sha_block_parameters_out_of_range_fail(edit):
    blocks = sha_blocks()
    edit(blocks["sha"])
    with pytest.raises(ValueError):
        model_bench.pipeline_from_blocks(blocks)


def test_the_converter_places_the_sha_in_front(tmp_path):
    from benches.model import common

    assert common.front_cell() == "sha"
    top = (tmp_path / "astpipe.sp")
    top.write_text(".subckt astpipe inp inn\nxs1 inp inn o1p o1n stage\n.ends astpipe\n")
    assert common.front_cell(str(tmp_path)) is None
    top.write_text(".subckt astpipe inp inn\nxa inp inn hp hn sha\nxb inp inn hp hn sha\nxs1 hp hn o1p o1n stage\n.ends astpipe\n")
    with pytest.raises(ValueError):
        common.front_cell(str(tmp_path))


def test_sha_schedule_steps_each_full_scale_from_the_other():
    from benches.model import sha

    cycles = sha.schedule()
    assert [cycle["held"] for cycle in cycles] == [None, -0.6, 0.6, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4]
    # the first stage amplifies the held level of the cycle before each step, with its own decision
    for case, index in sha.STEPS.items():
        before = cycles[index - 1]["held"]
        assert sha.digit(before) == (-1 if case == "pos" else 1) and cycles[index]["held"] == -before
        assert cycles[index]["hold"] == 150e-9
    assert [cycle["start"] for cycle in cycles[:4]] == pytest.approx([0, 100e-9, 200e-9, 400e-9])
    assert [sha.digit(level) for level in (-0.2, -0.1, 0.0, 0.14, 0.16, None)] == [-1, 0, 0, 0, 1, 0]


def test_sha_input_moves_only_while_it_holds():
    from benches.model import sha

    cycles = sha.schedule()
    points = sha.inputs(cycles)
    times = [float(word[:-1]) * 1e-9 for word in points["inp"].split()[::2]]
    levels = [float(word) for word in points["inp"].split()[1::2]]
    for index, cycle in enumerate(cycles[1:-1], 1):
        # set within the first 7 ns of the hold, and the tracked level held through the track phase
        assert np.min(np.abs(np.array(times) - cycle["start"] - 7e-9)) < 1e-15
        level = np.interp(cycle["start"] + cycle["hold"] + 47.5e-9, times, levels)
        assert level == pytest.approx(0.9 + cycle["tracked"] / 2)
    assert np.interp(1e-9, times, levels) == pytest.approx(0.9 - 0.3)
    assert points["inn"].split()[1] == "1.200000"


def synthetic_sha_run(folder, offset=1e-4, tau=3e-9, slew=60e6):
    """sha.txt as the deck would write it for a held output with the given offset, a gain that falls
    from 0.9999 at zero to 0.999 at full scale, and steps that slew from a kick of a third of the
    first stage's last residue, then settle with tau."""
    from benches.model import sha

    cycles = sha.schedule()
    last = cycles[-1]
    time = np.arange(0, last["start"] + last["hold"], 0.05e-9)
    hold = np.zeros_like(time)
    held = np.zeros_like(time)
    previous = 0.0
    for cycle in cycles:
        inside = (time >= cycle["start"] + 0.5e-9) & (time < cycle["start"] + cycle["hold"] - 2e-9)
        hold[inside] = 1.8
        if cycle["held"] is None:
            continue
        level = cycle["held"]
        final = offset + level * (0.9999 - 0.0009 * (level / 0.6) ** 2)
        start = previous / 3
        t = time[inside] - time[inside][0]
        size = abs(final - start)
        slewing = max(0.0, (size - slew * tau) / slew)
        left = np.where(t < slewing, size - slew * t, min(size, slew * tau) * np.exp(-(t - slewing) / tau))
        held[inside] = final - np.sign(final - start) * left
        previous = 2 * level - sha.digit(level) * 0.6
    columns = {"hold": hold, "held": held, **{name: np.full_like(time, 0.4 + index / 10) for index, name in enumerate(sha.NODES)}}
    np.savetxt(folder / "sha.txt", np.column_stack([time, *columns.values()]), header=" ".join(["time", *columns]),
               comments="", fmt="%.12e")
    return cycles


def test_sha_steps_known_answer(tmp_path, monkeypatch):
    from benches.model import sha

    monkeypatch.setattr(sha, "run_deck", lambda folder, name, text: ("", 1.5))
    monkeypatch.setattr(sha, "next_load", lambda netlist, cell, node_p, node_n: [])
    monkeypatch.setattr(sha, "sha_nodes", lambda netlist: {name: f"xsha.{name}" for name in ("sump", "sumn", "botp", "botn", "cmfb")})
    cycles = synthetic_sha_run(tmp_path)
    steps, offset, curve, states, cpu = sha.sha_steps(str(tmp_path), "header.spice", "cells.spice", 1.8, "mdac", "mdac_half",
                                                      45e-9)
    assert cpu == 1.5 and offset == pytest.approx(1e-4, abs=1e-9)
    assert curve["level"] == [-0.6, -0.4, -0.2, 0.2, 0.4, 0.6]
    expected = [0.9999 - 0.0009 * (level / 0.6) ** 2 for level in curve["level"]]
    assert curve["gain"] == pytest.approx(expected, abs=1e-7)
    for case, sign in (("pos", 1), ("neg", -1)):
        step = steps[case]
        assert step["tau"] == pytest.approx(3e-9, rel=0.02) and step["slew"] == pytest.approx(60e6, rel=0.02)
        assert step["start"] == pytest.approx(-sign * 0.2, abs=1e-3) and step["final"] == pytest.approx(sign * 0.5994 + 1e-4, abs=1e-6)
        assert abs(step["error"]) == pytest.approx(0.18 * np.exp(-(40e-9 - 0.62 / 60e6) / 3e-9), rel=0.05)
        assert abs(step["read_error"]) == pytest.approx(0.18 * np.exp(-(45e-9 - 0.62 / 60e6) / 3e-9), rel=0.05)
    assert states["hold"]["sump"] == pytest.approx(0.6) and states["track"]["loadcontrol"] == pytest.approx(1.1)


def test_sha_steps_without_a_hold_at_zero_fail():
    from benches.model import sha

    with pytest.raises(ValueError):
        sha.transfer([-0.6, -0.3, 0.3, 0.6, 0.1], [-0.6, -0.3, 0.3, 0.6, 0.1])
    with pytest.raises(ValueError):
        sha.transfer([-0.6, -0.3, 0.0, 0.3, 0.6], [-0.6, -0.3, 0.0, 0.3, -0.6])
    offset, levels, gain = sha.transfer([0.6, 0.0, -0.6, 0.3, -0.3], [0.6004, 0.001, -0.5984, 0.30085, -0.29885])
    assert offset == 0.001 and list(levels) == [-0.6, -0.3, 0.3, 0.6]
    assert gain == pytest.approx([0.999, 0.9995, 0.9995, 0.999])


NOISE_LOG = """section hold
onoise_total = 2.0e-4
onoise_total_m.xsha.xota.m1 = 1.0e-4
section plate
node = 1.2e-12
ratio = 0.8
section track
onoise_total = 1.0e-4
onoise_total_r.rinp = 2.0e-5
"""


def test_sha_noise_known_answer(tmp_path, monkeypatch):
    from benches.model import sha

    monkeypatch.setattr(sha, "run_deck", lambda folder, name, text: (NOISE_LOG, 2.5))
    monkeypatch.setattr(sha, "next_load", lambda netlist, cell, node_p, node_n: [])
    monkeypatch.setattr(sha, "sha_nodes", lambda netlist: {name: f"xsha.{name}" for name in ("sump", "sumn", "botp", "botn", "cmfb")})
    states = {state: {name: 0.5 for name in sha.NODES} for state in ("hold", "track")}
    noise, cpu = sha.sha_noise(str(tmp_path), "header.spice", "cells.spice", "mdac", "mdac_half", states)
    assert cpu == 2.5
    assert noise["amplifier"] == pytest.approx(4e-8) and noise["sampling"] == pytest.approx(1e-8)
    assert noise["capacitance"] == pytest.approx(0.96e-12) and noise["top_plate"] == pytest.approx(0.24e-12)


@pytest.mark.parametrize("log", [NOISE_LOG.replace("section track", "section other"), NOISE_LOG.replace("ratio = 0.8", "ratio = 1.3"),
                                 NOISE_LOG.replace("onoise_total_m.xsha.xota.m1 = 1.0e-4", "")])
def test_sha_noise_with_a_missing_or_wrong_section_fails(tmp_path, monkeypatch, log):
    from benches.model import sha

    monkeypatch.setattr(sha, "run_deck", lambda folder, name, text: (log, 2.5))
    monkeypatch.setattr(sha, "next_load", lambda netlist, cell, node_p, node_n: [])
    monkeypatch.setattr(sha, "sha_nodes", lambda netlist: {name: f"xsha.{name}" for name in ("sump", "sumn", "botp", "botn", "cmfb")})
    states = {state: {name: 0.5 for name in sha.NODES} for state in ("hold", "track")}
    with pytest.raises(ValueError):
        sha.sha_noise(str(tmp_path), "header.spice", "cells.spice", "mdac", "mdac_half", states)


NESTED_SHA = """.subckt sha_network inp inn sump sumn outp outn cmfb vcm vcmi ps psb pse pseb pa pab vbn vdd vss
xcp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp2 botp sump sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold1 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xinp1 inp botp ps psb vdd vss tgate wn=15 wp=70
.ends sha_network
.subckt sha inp inn outp outn vcm vcmi ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xnetwork inp inn sump sumn outp outn cmfb vcm vcmi ps psb pse pseb pa pab vbn vdd vss sha_network
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_sha
.ends sha
"""


def test_sha_nodes_follow_the_cell_through_its_hierarchy(tmp_path):
    from benches.model import common, sha

    cell = sha.sha_nodes(f"{common.CELLS}/sha.sp")
    assert cell == {"sump": "xsha.sump", "sumn": "xsha.sumn", "cmfb": "xsha.cmfb",
                    "botp": "xsha.xnetwork.botp", "botn": "xsha.xnetwork.botn"}
    path = tmp_path / "cells.spice"
    path.write_text(NESTED_SHA)
    nested = sha.sha_nodes(str(path))
    assert nested == {"sump": "xsha.sump", "sumn": "xsha.sumn", "cmfb": "xsha.cmfb",
                      "botp": "xsha.xnetwork.botp", "botn": "xsha.xnetwork.botn"}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xcp2 botp sump", "xcp2 botq sump"),
    lambda text: text.replace("xota sumn", "xamp sumn").replace("ota_sha", "amplifier"),
    lambda text: text.replace(".subckt sha inp", ".subckt hold inp").replace(".ends sha\n", ".ends hold\n"),
])
def test_sha_nodes_that_are_not_single_fail(tmp_path, edit):
    from benches.model import sha

    path = tmp_path / "cells.spice"
    path.write_text(edit(NESTED_SHA))
    with pytest.raises(ValueError):
        sha.sha_nodes(str(path))


def test_ramp_deck_needs_the_built_logic_model(tmp_path, monkeypatch):
    import shutil

    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    shutil.copy(f"{ROOT}/benches/ramp.sp", root / "benches" / "ramp.sp")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(FileNotFoundError):
        model_bench.ramp_deck(str(run), str(root))
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "align_cosim.vvp").write_text("")
    deck = open(model_bench.ramp_deck(str(run), str(root))).read()
    assert ".param conversions=64" in deck and f'{root}/build/logic/align_cosim.vvp' in deck

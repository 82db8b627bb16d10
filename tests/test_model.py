import numpy as np
import pytest

from astpipe import decode, model

LSB = 2 * model.VREF / 1024


def inputs_off_edges(count=200000, seed=3):
    """Random inputs over and beyond full scale, each at least 1e-3 LSB from a code edge."""
    v = np.random.default_rng(seed).uniform(-1.02 * model.VREF, 1.02 * model.VREF, count)
    position = (v / LSB) % 1
    return v[(position > 1e-3) & (position < 1 - 1e-3)]


def ramp_codes(pipeline, steps=1024 * 64):
    # half a step off the grid, so no input sits on a threshold
    v = -model.VREF + (np.arange(steps) + 0.5) * 2 * model.VREF / steps
    return pipeline.convert(v).codes


def test_ideal_parameters_give_the_ideal_transfer():
    v = inputs_off_edges()
    assert np.array_equal(model.Pipeline.ideal().convert(v).codes, decode.ideal_code(v))


def test_ideal_ramp_hits_every_code_once_in_order():
    codes = ramp_codes(model.Pipeline.ideal())
    assert np.all(np.diff(codes) >= 0)
    assert set(codes.tolist()) == set(range(1024))


def test_stage_gain_low_by_1_in_64_misses_four_codes_at_each_threshold():
    pipeline = model.Pipeline.ideal()
    pipeline.stages[0].cs = 63 / 64
    missing = sorted(set(range(1024)) - set(ramp_codes(pipeline).tolist()))
    assert missing == [381, 382, 383, 384, 639, 640, 641, 642]


def test_stage_gain_high_gives_no_missing_code_but_a_step_back():
    pipeline = model.Pipeline.ideal()
    pipeline.stages[0].cs = 65 / 64
    codes = ramp_codes(pipeline)
    assert set(codes.tolist()) == set(range(1024))
    # the transfer steps back by 256 * (1 / 64) = 4 LSB at +-Vref/4, from just under 641 to 637
    assert np.diff(codes).min() == -3


@pytest.mark.parametrize("comparator", range(2 * decode.STAGES))
def test_comparator_offset_inside_vref_over_4_changes_no_code(comparator):
    v = inputs_off_edges(50000)
    for offset in (0.95 * model.VREF / 4, -0.95 * model.VREF / 4):
        offsets = np.zeros(19)
        offsets[comparator] = offset
        assert np.array_equal(model.Pipeline.ideal(offsets).convert(v).codes, decode.ideal_code(v))


@pytest.mark.parametrize("comparator", [0, 1, 8, 15])
def test_comparator_offset_beyond_vref_over_4_changes_codes(comparator):
    v = inputs_off_edges(50000)
    offsets = np.zeros(19)
    offsets[comparator] = (1 if comparator % 2 == 0 else -1) * 1.1 * model.VREF / 4
    assert np.any(model.Pipeline.ideal(offsets).convert(v).codes != decode.ideal_code(v))


def test_flash_offset_has_no_redundancy():
    v = inputs_off_edges(50000)
    offsets = np.zeros(19)
    offsets[17] = 0.05
    assert np.any(model.Pipeline.ideal(offsets).convert(v).codes != decode.ideal_code(v))


def test_finite_gain_scales_the_residue_by_one_over_one_plus_one_over_a_beta():
    stage = model.Stage(gain_vout=np.array([-1.0, 1.0]), gain_a0=np.array([1000.0, 1000.0]))
    assert stage.beta == pytest.approx(0.5)
    assert stage.residue(np.array([0.2]), np.array([0]))[0] == pytest.approx(0.4 / (1 + 1 / 500))


def test_gain_that_falls_with_the_output_compresses_large_residues_more():
    stage = model.Stage(gain_vout=np.array([-0.6, 0.0, 0.6]), gain_a0=np.array([100.0, 10000.0, 100.0]))
    small, large = stage.residue(np.array([0.01, 0.28]), np.array([0, 0]))
    assert small / 0.02 == pytest.approx(1 / (1 + 1 / 5000), rel=1e-4)
    assert 1 - large / 0.56 > 10 * (1 - small / 0.02)


def test_settling_slews_then_decays_from_slew_times_tau():
    stage = model.Stage(tau=2e-9, slew=100e6, amplify=20e-9)
    # 0.4 V step: the linear slope 0.4 / 2 ns exceeds 0.1 V/ns, so it slews for (0.4 - 0.2) / 0.1 = 2 ns
    out = stage.settle(np.array([0.4, -0.4]))
    assert out[0] == pytest.approx(0.4 - 0.2 * np.exp(-18 / 2))
    assert out[1] == pytest.approx(-out[0])


def test_small_steps_settle_exponentially_without_slewing():
    stage = model.Stage(tau=2e-9, slew=100e6, amplify=10e-9)
    assert stage.settle(np.array([0.1]))[0] == pytest.approx(0.1 * (1 - np.exp(-5)))


def test_a_step_too_large_to_finish_slewing_is_cut_off():
    stage = model.Stage(tau=1e-9, slew=10e6, amplify=20e-9)
    assert stage.settle(np.array([0.5]))[0] == pytest.approx(0.2)


def test_noise_is_drawn_only_with_a_generator_and_has_its_variance():
    pipeline = model.Pipeline.ideal()
    for stage in pipeline.stages:
        stage.noise_v2 = (1e-3) ** 2
    v = np.full(20000, 0.1003)
    quiet = pipeline.convert(v)
    noisy = pipeline.convert(v, np.random.default_rng(1))
    assert np.all(quiet.codes == quiet.codes[0])
    spread = np.std(noisy.residues[:, 0] - quiet.residues[:, 0])
    assert spread == pytest.approx(2e-3, rel=0.05)


def test_stage_residues_follow_the_given_decisions():
    pipeline = model.Pipeline.ideal()
    inputs = np.full((2, 8), 0.1)
    digits = np.array([[1] * 8, [-1] * 8])
    residues = pipeline.stage_residues(inputs, digits)
    assert np.allclose(residues[0], 0.2 - 0.6) and np.allclose(residues[1], 0.2 + 0.6)


def test_wrong_shapes_fail():
    with pytest.raises(ValueError):
        model.Pipeline.ideal(np.zeros(18))
    with pytest.raises(ValueError):
        model.Pipeline.ideal().stage_residues(np.zeros((3, 7)), np.zeros((3, 7)))


def test_settling_from_a_kicked_start_counts_the_whole_step():
    stage = model.Stage(tau=1e-9, slew=1e9, amplify=10e-9)
    out = stage.settle(np.array([0.3]), np.array([-0.2]))
    assert out[0] == pytest.approx(0.3 - 0.5 * np.exp(-10))


def test_a_low_reference_moves_only_the_dac_term():
    stage = model.Stage(reference=0.599)
    residues = stage.residue(np.array([0.3, 0.3, 0.3]), np.array([1, 0, -1]))
    assert np.allclose(residues, [0.6 - 0.599, 0.6, 0.6 + 0.599])


def test_ideal_sine_through_the_bench_gives_the_quantisation_limit():
    from astpipe import model_bench

    sndr, frequency = model_bench.sine_sndr(model.Pipeline.ideal(), None)
    assert frequency == pytest.approx(4.9e6, rel=1e-3)
    # 6.02 * 10 + 1.76 - 0.5 dB
    assert sndr == pytest.approx(61.46, abs=0.15)


def scaled_blocks():
    """The stored tt block parameters spread over three sizes, each with its own settling, gain, noise
    and dac, stage 1 full, stage 2 half and stages 3 to 8 a quarter."""
    import copy
    import json
    import os

    with open(os.path.join(os.path.dirname(__file__), "cases", "model_tt_blocks.json")) as handle:
        blocks = json.load(handle)["blocks"]
    base = blocks["sizes"]["mdac"]
    sizes = {}
    for number, cell in enumerate(("mdac", "mdac_half", "mdac_quarter"), 1):
        size = copy.deepcopy(base)
        size["settling"]["tau"] *= number
        size["gain"]["a0"] = [a / number for a in size["gain"]["a0"]]
        size["noise"]["amplifier"] *= 2 ** number
        size["noise"]["top_plate"] /= number
        size["dac"] = {"level": 0.6 - 1e-4 * number, "offset": 1e-4 * number}
        sizes[cell] = size
    cells = ["mdac", "mdac_half"] + ["mdac_quarter"] * 6
    return dict(blocks, sizes=sizes, stage_cells=cells)


def test_block_parameters_reach_every_stage():
    from astpipe import model_bench

    blocks = scaled_blocks()
    pipeline = model_bench.pipeline_from_blocks(blocks)
    assert len(pipeline.stages) == 8
    for stage, caps, cell in zip(pipeline.stages, blocks["stages"], blocks["stage_cells"]):
        size = blocks["sizes"][cell]
        assert stage.tau == size["settling"]["tau"] and stage.cp == size["noise"]["top_plate"]
        assert stage.offset == size["dac"]["offset"]
        assert np.array_equal(stage.gain_a0, size["gain"]["a0"])
        # each stage takes the larger of its size's sampling estimate and 2kT/C of its own capacitors
        floor = 2 * model.BOLTZMANN * (blocks["temperature"] + 273.15) / (caps["cs"] + caps["cf"])
        assert stage.noise_v2 == pytest.approx(max(floor, size["noise"]["sampling"]) + size["noise"]["amplifier"])
        step = stage.residue(np.array([0.0]), np.array([1]))[0] - stage.offset
        assert step == pytest.approx(-size["dac"]["level"], rel=1e-4)
    assert len({stage.tau for stage in pipeline.stages}) == 3


@pytest.mark.parametrize("edit", ["comparators", "stage_cells", "sizes"])
def test_block_parameters_that_miss_a_stage_or_size_fail(edit):
    from astpipe import model_bench

    blocks = scaled_blocks()
    broken = {"comparators": dict(blocks, comparators=blocks["comparators"][:18]),
              "stage_cells": dict(blocks, stage_cells=blocks["stage_cells"][:7]),
              "sizes": dict(blocks, sizes={cell: blocks["sizes"][cell] for cell in ("mdac", "mdac_half")})}[edit]
    with pytest.raises(ValueError):
        model_bench.pipeline_from_blocks(broken)


def test_a_constant_tracking_lag_is_a_delay():
    pipeline = model.Pipeline.ideal()
    pipeline.tracking_level, pipeline.tracking_lag = np.array([-0.6, 0.0, 0.6]), np.full(3, 100e-12)
    assert pipeline.sampled(np.array([0.2]), np.array([1e6]))[0] == pytest.approx(0.2 - 1e6 * 100e-12)
    assert pipeline.sampled(np.array([0.2]), np.array([0.0]))[0] == 0.2


def test_the_tracking_lag_is_taken_at_the_input_level():
    pipeline = model.Pipeline.ideal()
    pipeline.tracking_level, pipeline.tracking_lag = np.array([-0.6, 0.0, 0.6]), np.array([300e-12, 500e-12, 300e-12])
    # at +-0.3 V the lag is 400 ps, at 0 V 500 ps
    held = pipeline.sampled(np.array([0.3, -0.3, 0.0]), np.array([2e6, -2e6, 2e6]))
    assert held == pytest.approx([0.3 - 2e6 * 400e-12, -0.3 + 2e6 * 400e-12, -2e6 * 500e-12])


def test_no_tracking_table_leaves_the_input():
    vin = np.array([0.1, -0.3])
    assert np.array_equal(model.Pipeline.ideal().sampled(vin, np.array([5e6, 5e6])), vin)


def test_sampling_noise_keeps_2kt_over_c_as_its_floor():
    # 1 pF a side at 27 C: 2kT/C = 8.29e-9 V2
    floor = 2 * 1.380649e-23 * 300.15 / 1e-12
    assert floor == pytest.approx(8.288e-9, rel=1e-3)
    assert model.stage_noise(4.7e-9, 2.6e-8, 0.5e-12, 0.5e-12, 27.0) == pytest.approx(floor + 2.6e-8)
    assert model.stage_noise(1.2e-8, 2.6e-8, 0.5e-12, 0.5e-12, 27.0) == pytest.approx(1.2e-8 + 2.6e-8)
    assert model.stage_noise(0.0, 0.0, 0.5e-12, 0.5e-12, 85.0) == pytest.approx(floor * 358.15 / 300.15)
    assert model.stage_noise(0.0, 0.0, 0.25e-12, 0.25e-12, 27.0) == pytest.approx(2 * floor)


def test_an_ideal_front_stage_leaves_the_ideal_transfer():
    pipeline = model.Pipeline.ideal()
    pipeline.front = model.SampleHold()
    v = inputs_off_edges(50000)
    assert np.array_equal(pipeline.convert(v).codes, decode.ideal_code(v))


def test_front_gain_is_taken_at_the_input_level_and_the_offset_adds():
    front = model.SampleHold(gain_level=np.array([-0.6, 0.0, 0.6]), gain=np.array([0.99, 0.999, 0.99]), offset=1e-3)
    # at +-0.3 V the gain is 0.9945, at 0.6 V and beyond 0.99
    held = front.hold(np.array([0.3, -0.3, 0.6, 0.7]))
    assert held == pytest.approx([0.3 * 0.9945 + 1e-3, -0.3 * 0.9945 + 1e-3, 0.6 * 0.99 + 1e-3, 0.7 * 0.99 + 1e-3])


def test_front_settles_from_the_joined_outputs_at_zero():
    front = model.SampleHold(tau=2e-9, slew=100e6, amplify=20e-9, offset=0.01)
    # 0.41 V of step slews for (0.41 - 0.2) / 0.1 = 2.1 ns, then decays from 0.2 V for 17.9 ns
    assert front.hold(np.array([0.4]))[0] == pytest.approx(0.41 - 0.2 * np.exp(-17.9 / 2))
    assert front.hold(np.array([-0.42]))[0] == pytest.approx(-0.41 + 0.2 * np.exp(-17.9 / 2))


def test_the_front_takes_the_tracked_input():
    pipeline = model.Pipeline.ideal()
    pipeline.tracking_level, pipeline.tracking_lag = np.array([-0.6, 0.6]), np.full(2, 300e-12)
    pipeline.front = model.SampleHold(gain_level=np.array([-0.6, 0.6]), gain=np.array([0.98, 0.98]), offset=-2e-3)
    held = pipeline.held(np.array([0.2]), np.array([1e7]))
    assert held[0] == pytest.approx(0.98 * (0.2 - 1e7 * 300e-12) - 2e-3)
    first = pipeline.convert(np.array([0.2]), slope=np.array([1e7])).residues[0, 0]
    assert first == pytest.approx(2 * held[0] - 0.6)


def test_front_noise_reaches_the_first_stage_undivided():
    pipeline = model.Pipeline.ideal()
    pipeline.front = model.SampleHold(noise_v2=(1e-3) ** 2)
    v = np.full(20000, 0.1003)
    held = pipeline.held(v, rng=np.random.default_rng(2))
    assert np.std(held - v) == pytest.approx(1e-3, rel=0.05)
    noisy = pipeline.convert(v, np.random.default_rng(2))
    # stage 1 doubles it, and no stage adds its own
    assert np.std(noisy.residues[:, 0]) == pytest.approx(2e-3, rel=0.05)
    assert np.array_equal(pipeline.convert(v).residues, model.Pipeline.ideal().convert(v).residues)


def test_noiseless_removes_the_front_noise_too():
    pipeline = model.Pipeline.ideal()
    pipeline.front = model.SampleHold(noise_v2=1e-6, offset=1e-3)
    for stage in pipeline.stages:
        stage.noise_v2 = 1e-6
    quiet = pipeline.noiseless()
    assert quiet.front.noise_v2 == 0 and quiet.front.offset == 1e-3
    assert all(stage.noise_v2 == 0 for stage in quiet.stages)
    assert pipeline.front.noise_v2 == 1e-6


def test_a_front_offset_of_one_lsb_moves_the_codes_by_one():
    v = inputs_off_edges(20000)
    v = v[np.abs(v) < 0.9 * model.VREF]
    pipeline = model.Pipeline.ideal()
    pipeline.front = model.SampleHold(offset=LSB)
    assert np.array_equal(pipeline.convert(v).codes, decode.ideal_code(v) + 1)

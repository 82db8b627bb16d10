import dataclasses
import json
import os
import re
import resource
import subprocess

import numpy as np

from benches.model.parameters import measure

from . import decode, model, sinefit
from .ramp_post import POWER_GROUPS, conversions, decode_run, ramp_figures, read_run, value_at_next_edge
from .waves import crossings, read_wrdata

SAMPLES = 4096
CYCLES = 2007
RATE = 10e6
LEVEL_DBFS = -0.5
RESIDUES = [f"res{k}" for k in range(1, decode.STAGES + 1)]
COMPARE_CONVERSIONS = 64


def pipeline_from_blocks(params):
    """The model's stages from the block parameters of one corner and mismatch sample, each stage with
    the amplifier, settling, noise and DAC parameters of its own size."""
    offsets = np.asarray(params["comparators"], dtype=float)
    cells = params["stage_cells"]
    if len(params["stages"]) != decode.STAGES or len(cells) != decode.STAGES or offsets.shape != (2 * decode.STAGES + 3,):
        raise ValueError("the block parameters need 8 stages, a size for each and 19 comparator offsets")
    missing = sorted(set(cells) - set(params["sizes"]))
    if missing:
        raise ValueError(f"no block parameters for {', '.join(missing)}")
    stages = []
    for k, (caps, cell) in enumerate(zip(params["stages"], cells)):
        size = params["sizes"][cell]
        settling, noise, gain = size["settling"], size["noise"], size["gain"]
        vout, a0 = np.asarray(gain["vout"], dtype=float), np.asarray(gain["a0"], dtype=float)
        if vout.size < 3 or vout.shape != a0.shape or np.any(np.diff(vout) <= 0) or np.any(a0 <= 0):
            raise ValueError(f"{cell}: the gain curve needs rising output levels and positive gains")
        # the summing node's whole capacitance beyond Cs and Cf, the amplifier's input gates with the
        # wiring, sets the feedback factor, measured on the first stage of each size
        parasitic = noise["top_plate"]
        if not 0 < parasitic < 5e-12:
            raise ValueError(f"{cell}: the summing node's parasitic capacitance {parasitic} F is out of range")
        stage = model.Stage(cs=caps["cs"], cf=caps["cf"], cp=parasitic, gain_vout=vout, gain_a0=a0,
                            tau=settling["tau"], slew=settling["slew"], amplify=settling["amplify"],
                            noise_v2=model.stage_noise(noise["sampling"], noise["amplifier"], caps["cs"], caps["cf"],
                                                       params["temperature"]),
                            offset_high=offsets[2 * k], offset_low=offsets[2 * k + 1])
        # the deck reads its residues at the same edge as the converter, so the step it gives has been
        # through the loop gain and the settling that the model applies again
        measured = size["dac"]
        loop = float(stage.settle(stage.closed_loop(np.array([measured["level"]])))[0]) / measured["level"]
        stage.reference = measured["level"] / (stage.ratio * loop)
        stage.offset = measured["offset"]
        stages.append(stage)
    tracking = params["tracking"]
    level, lag = np.asarray(tracking["level"], dtype=float), np.asarray(tracking["lag"], dtype=float)
    if level.size < 3 or level.shape != lag.shape or np.any(np.diff(level) <= 0) or np.any(lag <= 0):
        raise ValueError("the tracking table needs rising input levels and positive lags")
    return model.Pipeline(stages=stages, flash_offsets=offsets[-3:], tracking_level=level, tracking_lag=lag)


def sine_codes(pipeline, rng):
    """Codes of a coherent 4.9 MHz sine at -0.5 dBFS through the model, with their times and frequency."""
    time = np.arange(SAMPLES) / RATE
    frequency = CYCLES / SAMPLES * RATE
    amplitude = pipeline.vref * 10 ** (LEVEL_DBFS / 20)
    phase = 2 * np.pi * frequency * time + 0.3
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    return time, pipeline.convert(amplitude * np.sin(phase), rng, slope).codes, frequency


def sine_sndr(pipeline, rng):
    """SNDR of the model's sine codes, by the four-parameter sine fit."""
    time, codes, frequency = sine_codes(pipeline, rng)
    return sinefit.sndr_db(time, codes, frequency), frequency


def settle_comparison(pipeline, settling):
    """The model's settling error 40 ns into the amplify phase for the simulated full-scale steps."""
    stage = pipeline.stages[0]
    window = model.Stage(tau=stage.tau, slew=stage.slew, amplify=40e-9)
    out = {}
    for sign in ("pos", "neg"):
        final = np.array([settling["step_final"][sign]])
        out[sign] = abs(float(final[0] - window.settle(final, settling["step_start"][sign])[0]))
    return out


def ramp_deck(folder, root, count=COMPARE_CONVERSIONS):
    """The ramp bench as a deck of its own, on the run's header and netlist, over count conversions."""
    with open(os.path.join(root, "benches", "ramp.sp")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in body:
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            line = f".include {os.path.normpath(os.path.join(root, 'benches', include.group(1)))}"
        if re.match(r"\.param\s+conversions\s*=", line):
            line = f".param conversions={count}"
        lines.append(line.replace("$ROOT", root))
    if sum(line == f".param conversions={count}" for line in lines) != 1:
        raise ValueError("the ramp bench has no single conversions parameter")
    path = os.path.join(folder, "ramp.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def stage_samples(wave, start, count, period):
    """Each stage's differential residue at the fall of the next stage's early sampling phase."""
    time = wave["time"]
    vin, digits, _, codes = decode_run(wave, start, count, period)
    samples, _, high = conversions(wave, start, count, period)
    falls = {name: crossings(time, wave[name], high / 2, rising=False) for name in ("p1e", "p2e")}
    residues = np.zeros((count, decode.STAGES))
    for k in range(1, decode.STAGES + 1):
        # the edge that ends the next stage's sampling phase, k half periods after stage 1's
        residues[:, k - 1] = value_at_next_edge(time, wave[RESIDUES[k - 1]], falls["p2e" if k % 2 else "p1e"],
                                                samples + (k - 0.5) * period / 2, period / 2, f"stage {k}'s residue")
    return vin, digits, codes, residues


def compare_ramp(folder, root, pipeline):
    """Run the 64-conversion transistor ramp and hold the model's codes and residues to it."""
    deck = ramp_deck(folder, root)
    with open(os.path.join(folder, "ramp.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the transistor ramp failed (ngspice exit {result.returncode}), see ramp.log")
    window, wave = read_run(folder, "ramp.log")
    transistors = ramp_figures(folder, window, wave)
    extra = read_wrdata(os.path.join(folder, "residues.txt"), ("held", *RESIDUES))
    if extra["time"].shape != wave["time"].shape or np.any(extra["time"] != wave["time"]):
        raise ValueError("residues.txt and ramp.txt hold different time points")
    wave.update({name: extra[name] for name in ("held", *RESIDUES)})
    count = int(round(window["ramp_conversions"]))
    vin, digits, codes, residues = stage_samples(wave, window["ramp_start"], count, window["ramp_period"])
    lsb = 2 * window["ramp_vref"] / decode.FULL_SCALE_CODES
    slope = np.gradient(vin) / window["ramp_period"]
    predicted = pipeline.convert(vin, slope=slope).codes
    inputs = np.column_stack([vin, residues[:, :-1]])
    # beyond full scale the later stages saturate, which the model leaves out, so the residues are
    # compared over the conversions whose every stage input lies inside +-Vref
    inside = np.all(np.abs(inputs) < window["ramp_vref"], axis=1)
    if inside.sum() < count // 2:
        raise ValueError(f"only {inside.sum()} of {count} conversions keep every stage inside full scale")
    held = np.column_stack([pipeline.sampled(vin, slope), residues[:, :-1]])
    error = (pipeline.stage_residues(held, digits - 1) - residues)[inside]
    ideal_error = (model.Pipeline.ideal(vref=pipeline.vref).stage_residues(inputs, digits - 1) - residues)[inside]
    return {
        "ramp_max_error_lsb": transistors["max_error_lsb"],
        "ramp_rms_error_lsb": transistors["rms_error_lsb"],
        "ramp_power_mw": transistors["power_mw"],
        **{name: transistors[name] for name in POWER_GROUPS},
        "ramp_codes_differ": transistors["codes_differ"],
        "ramp_lead_drift_mv": transistors["lead_drift_mv"],
        "ramp_error_lsb_rms": float(np.sqrt(np.mean((predicted - codes) ** 2.0))),
        "ramp_error_lsb_max": float(np.max(np.abs(predicted - codes))),
        "ramp_ideal_error_lsb_rms": float(np.sqrt(np.mean((decode.ideal_code(vin, window["ramp_vref"]) - codes) ** 2.0))),
        "residue_error_mv": float(np.sqrt(np.mean(error ** 2)) * 1e3),
        "residue_error_ideal_mv": float(np.sqrt(np.mean(ideal_error ** 2)) * 1e3),
        "residue_error_ratio": float(np.sqrt(np.mean(error ** 2) / np.mean(ideal_error ** 2))),
        "residue_conversions": int(inside.sum()),
        "ramp_lsb_mv": lsb * 1e3,
    }


def main(folder, root):
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    rng = np.random.default_rng(seed)
    params = measure(folder)
    pipeline = pipeline_from_blocks(params)
    sndr, frequency = sine_sndr(pipeline, rng)
    quiet = dataclasses.replace(pipeline, stages=[dataclasses.replace(stage, noise_v2=0.0) for stage in pipeline.stages])
    sndr_quiet, _ = sine_sndr(quiet, None)
    first = pipeline.stages[0]
    cells = params["stage_cells"]
    settling = params["sizes"][cells[0]]["settling"]
    settled = settle_comparison(pipeline, settling)
    figures = {
        "sndr_db": sndr,
        "sndr_noiseless_db": sndr_quiet,
        "sine_frequency_mhz": frequency / 1e6,
        "stage_gain_error_pct": 100 * (1 - (first.residue(np.array([0.15]), np.array([0]))[0] - first.offset) / 0.3),
        "noise_input_uv": 1e6 * np.sqrt(first.noise_v2),
        "reference_v": params["reference"],
        "dac_first_v": params["sizes"][cells[0]]["dac"]["level"],
        "dac_later_v": params["sizes"][cells[1]]["dac"]["level"],
        "offset_first_mv": 1e3 * params["sizes"][cells[0]]["dac"]["offset"],
        "offset_later_mv": 1e3 * params["sizes"][cells[1]]["dac"]["offset"],
        "settle_model_pos_mv": 1e3 * settled["pos"],
        "settle_model_neg_mv": 1e3 * settled["neg"],
        "settle_sim_pos_mv": 1e3 * abs(settling["step_error_40ns"]["pos"]),
        "settle_sim_neg_mv": 1e3 * abs(settling["step_error_40ns"]["neg"]),
    }
    # each size's own figures by the stage that first uses it
    for cell in params["sizes"]:
        number = cells.index(cell) + 1
        stage = pipeline.stages[number - 1]
        size = params["sizes"][cell]
        figures.update({f"stage{number}_noise_uv": 1e6 * np.sqrt(stage.noise_v2),
                        f"stage{number}_tau_ns": 1e9 * stage.tau,
                        f"stage{number}_slew_v_per_us": 1e-6 * stage.slew,
                        f"stage{number}_gain_min_db": 20 * np.log10(min(size["gain"]["a0"])),
                        f"stage{number}_dac_v": size["dac"]["level"],
                        f"stage{number}_offset_mv": 1e3 * size["dac"]["offset"],
                        f"stage{number}_settle_sim_mv": 1e3 * max(abs(error) for error in size["settling"]["step_error_40ns"].values())})
    if os.environ.get("SIGNOFF_COMPARE", "0") not in ("0", "0.0", ""):
        figures.update(compare_ramp(folder, root, quiet))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"figures": figures, "seed": seed, "blocks": params}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"], os.getcwd())

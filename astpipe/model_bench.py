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
    front = front_from_blocks(params["sha"], params["temperature"]) if "sha" in params else None
    return model.Pipeline(stages=stages, flash_offsets=offsets[-3:], tracking_level=level, tracking_lag=lag, front=front)


def front_from_blocks(sha, temperature):
    """The front sample-and-hold from its block parameters, its noise reaching the input undivided."""
    level, gain = np.asarray(sha["gain"]["level"], dtype=float), np.asarray(sha["gain"]["gain"], dtype=float)
    if level.size < 4 or level.shape != gain.shape or np.any(np.diff(level) <= 0) or np.any(np.abs(gain - 1) > 0.1):
        raise ValueError("the sample-and-hold's gain curve needs rising input levels and gains near one")
    noise, settling = sha["noise"], sha["settling"]
    capacitance = noise["capacitance"]
    if not 0.5e-12 < capacitance < 2e-12:
        raise ValueError(f"the sample-and-hold's capacitance {capacitance} F a side is out of range")
    # 2kT/C of the hold capacitance a side is the least that sampling can leave
    total = model.stage_noise(noise["sampling"], noise["amplifier"], capacitance / 2, capacitance / 2, temperature)
    return model.SampleHold(gain_level=level, gain=gain, offset=sha["offset"], tau=settling["tau"],
                            slew=settling["slew"], amplify=settling["amplify"], noise_v2=total)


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


def settle_comparison(block, settling, delay=40e-9):
    """The model's settling error delay into the phase for the simulated full-scale steps, of a stage or
    the sample-and-hold."""
    out = {}
    for sign in ("pos", "neg"):
        final = settling["step_final"][sign]
        out[sign] = abs(float(final - model.settle(final, settling["step_start"][sign], block.tau, block.slew, delay)))
    return out


def sha_figures(front, sha):
    """The sample-and-hold's own figures: its noise at the input, settling, finite gain and offset."""
    noise, settling = sha["noise"], sha["settling"]
    error = np.abs(front.gain - 1)
    settled = settle_comparison(front, settling)
    read = settle_comparison(front, settling, front.amplify)
    return {"sha_noise_uv": 1e6 * np.sqrt(front.noise_v2),
            "sha_sampling_noise_uv": 1e6 * np.sqrt(noise["sampling"]),
            "sha_amplifier_noise_uv": 1e6 * np.sqrt(noise["amplifier"]),
            "sha_capacitance_pf": 1e12 * noise["capacitance"],
            "sha_tau_ns": 1e9 * front.tau,
            "sha_slew_v_per_us": 1e-6 * front.slew,
            "sha_hold_ns": 1e9 * front.amplify,
            "sha_gain_error_pct": 100 * float(error.max()),
            "sha_loop_gain_min_db": -20 * np.log10(max(float(error.max()), 1e-9)),
            "sha_offset_mv": 1e3 * front.offset,
            "sha_settle_sim_mv": 1e3 * max(abs(value) for value in settling["step_error_40ns"].values()),
            "sha_settle_model_mv": 1e3 * max(settled.values()),
            "sha_settle_read_sim_mv": 1e3 * max(abs(value) for value in settling["step_error_read"].values()),
            "sha_settle_read_model_mv": 1e3 * max(read.values())}


def require_logic_models(deck):
    """Every co-simulation model that the deck loads must exist: ngspice runs on without one that it
    cannot load, and leaves the logic's codes empty."""
    for model_file in re.findall(r'sim_args=\["([^"]+)"\]', deck):
        if not os.path.isfile(model_file):
            raise FileNotFoundError(f"the ramp's logic model {model_file} is not built (make build/logic/align_cosim.vvp)")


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
    require_logic_models("\n".join(lines))
    path = os.path.join(folder, "ramp.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def stage_samples(wave, start, count, period):
    """The input at the sample-and-hold's sampling instants, the stage digits and codes, the held input
    at the first stage's sampling edge (the fall of p1e), and each stage's differential residue at the
    fall of the next stage's early sampling phase."""
    time = wave["time"]
    vin, digits, _, codes = decode_run(wave, start, count, period)
    samples, _, high = conversions(wave, start, count, period)
    held = np.interp(samples, time, wave["held"])
    falls = {name: crossings(time, wave[name], high / 2, rising=False) for name in ("p1e", "p2e")}
    residues = np.zeros((count, decode.STAGES))
    for k in range(1, decode.STAGES + 1):
        # the edge that ends the next stage's sampling phase, k half periods after stage 1's
        residues[:, k - 1] = value_at_next_edge(time, wave[RESIDUES[k - 1]], falls["p2e" if k % 2 else "p1e"],
                                                samples + (k - 0.5) * period / 2, period / 2, f"stage {k}'s residue")
    return vin, digits, codes, held, residues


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
    vin, digits, codes, held, residues = stage_samples(wave, window["ramp_start"], count, window["ramp_period"])
    lsb = 2 * window["ramp_vref"] / decode.FULL_SCALE_CODES
    slope = np.gradient(vin) / window["ramp_period"]
    predicted = pipeline.convert(vin, slope=slope).codes
    # the first stage is fed the transistors' held input, as each later stage is fed the residue
    # before it, so the residues compare the stages alone and the held input the front end
    inputs = np.column_stack([held, residues[:, :-1]])
    # beyond full scale the later stages saturate, which the model leaves out, so the residues are
    # compared over the conversions whose every stage input lies inside +-Vref
    inside = np.all(np.abs(np.column_stack([vin, inputs])) < window["ramp_vref"], axis=1)
    if inside.sum() < count // 2:
        raise ValueError(f"only {inside.sum()} of {count} conversions keep every stage inside full scale")
    error = (pipeline.stage_residues(inputs, digits - 1) - residues)[inside]
    ideal_error = (model.Pipeline.ideal(vref=pipeline.vref).stage_residues(inputs, digits - 1) - residues)[inside]
    held_error = (pipeline.held(vin, slope) - held)[inside]
    held_ideal_error = (vin - held)[inside]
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
        "held_error_mv": float(np.sqrt(np.mean(held_error ** 2)) * 1e3),
        "held_error_ideal_mv": float(np.sqrt(np.mean(held_ideal_error ** 2)) * 1e3),
        "ramp_lsb_mv": lsb * 1e3,
    }


def main(folder, root):
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    rng = np.random.default_rng(seed)
    params = measure(folder)
    pipeline = pipeline_from_blocks(params)
    sndr, frequency = sine_sndr(pipeline, rng)
    quiet = pipeline.noiseless()
    sndr_quiet, _ = sine_sndr(quiet, None)
    first = pipeline.stages[0]
    cells = params["stage_cells"]
    settling = params["sizes"][cells[0]]["settling"]
    settled = settle_comparison(pipeline.stages[0], settling)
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
    figures.update(sha_figures(pipeline.front, params["sha"]))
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

import json
import os

import numpy as np

from . import amplifier, capacitors, clkgen, comparators, dac, reference, settle, sha, tracking
from .common import environment, front_cell, stage_cells, stage_sizes


def settling_parameters(steps, phases):
    """The model's settling from the full-scale steps, each stage given the shorter of the two amplify
    times."""
    return {"tau": float(np.mean([step["tau"] for step in steps.values()])),
            "slew": float(np.mean([step["slew"] for step in steps.values()])),
            "amplify": min(phases.values()),
            "step_error_40ns": {case: step["error"] for case, step in steps.items()},
            "step_final": {case: step["final"] for case, step in steps.items()},
            "step_start": {case: step["start"] for case, step in steps.items()},
            "step_tau": {case: float(step["tau"]) for case, step in steps.items()},
            "step_slew": {case: step["slew"] for case, step in steps.items()},
            "amplify_phases": {"p1_to_p1e": phases[1], "p2_to_p2e": phases[2]}}


def measure(folder, tighten=1):
    """Block parameters of the error model at the run's corner and seed, in SI units.

    Every stage takes the settling, gain, noise and DAC parameters of its own mdac cell, measured on
    the first stage of that size driving its own next stage, and the sample-and-hold its gain curve,
    offset, settling and noise, driving the first stage. The decks go into folder. tighten
    divides every deck's reltol, for the tolerance check. The noise figures are .noise estimates
    around operating points pinned to the settled transient, since ngspice has no periodic noise
    analysis.
    """
    header, netlist, vdd, temperature = environment()
    cells, sizes = stage_cells(), stage_sizes()
    if front_cell() != "sha":
        raise ValueError(f"the first stage is driven by {front_cell()}, and the model's decks need the sample-and-hold sha")
    cpu = {}
    stages, cpu["capacitors"] = capacitors.stage_capacitors(folder, header, netlist, cells)
    steps, states, cpu["settle"] = settle.settle(folder, header, netlist, sizes, reltol=1e-4 / tighten)
    phases, cpu["clkgen"] = clkgen.clock_amplify(folder, header, netlist, vdd, reltol=1e-4 / tighten)
    levels, cpu["dac"] = dac.dac_levels(folder, header, netlist, vdd, sizes, reltol=1e-4 / tighten)
    blocks, poly = {}, {}
    for cell, size in sizes.items():
        first = stages[cells.index(cell)]
        gain, noise, poly[cell], cpu[f"amplifier_{cell}"] = amplifier.amplifier(
            folder, header, netlist, cell, size, states[cell], first["cs"], first["cf"], reltol=1e-7 / tighten)
        blocks[cell] = {"gain": {"vout": [float(v) for v in gain["vout"]], "a0": [float(a) for a in gain["a0"]]},
                        "settling": settling_parameters(steps[cell], phases), "noise": noise, "dac": levels[cell]}
    offsets, cpu["comparators"] = comparators.comparator_offsets(folder, header, netlist, reltol=1e-3 / tighten)
    delivered, cpu["reference"] = reference.reference(folder, header, netlist, reltol=1e-4 / tighten)
    track, cpu["tracking"] = tracking.tracking(folder, header, netlist, reltol=1e-6 / tighten)
    # the sample-and-hold holds during p1, and the first stage stops sampling it at the fall of p1e
    front, sha_cpu = sha.sha(folder, header, netlist, vdd, cells[0], sizes[cells[0]]["load"], phases[1],
                             reltol=1e-5 / tighten)
    cpu.update(sha_cpu)
    steps = front.pop("steps")
    front["settling"] = dict(settling_parameters(steps, phases), amplify=phases[1],
                             step_error_read={case: step["read_error"] for case, step in steps.items()})
    return {"stages": stages, "stage_cells": cells, "sizes": blocks, "sha": front, "reference": delivered,
            "noise_poly": poly, "comparators": offsets, "tracking": track, "temperature": temperature,
            "cpu_decks": cpu, "cpu_s": float(sum(cpu.values()))}


def scalars(tree, prefix=""):
    """name = value pairs of every scalar in a nest of dicts, lists left out."""
    for key, item in tree.items():
        if isinstance(item, dict):
            yield from scalars(item, f"{prefix}{key}_")
        elif not isinstance(item, list):
            yield f"{prefix}{key}", item


def main(folder):
    parameters = measure(folder)
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    for name, item in scalars(parameters):
        print(f"{name} = {item:.6g}")

import numpy as np

from astpipe.settling import amplify_window

from .amplifier import integrated_noise, noise_sections
from .capacitors import MIM
from .common import fill, read_wave, run_deck, subcircuits
from .dac import pulses
from .settle import next_load, step_response

# level tracked in each cycle's second half, and the hold that starts each cycle. the first two
# cycles are regular, the third and fourth hold each full scale after the first stage has amplified
# the other, and the rest hold the remaining levels of the gain curve
TRACKED = [-0.6, 0.6, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4]
HOLDS = [50e-9, 50e-9, 150e-9, 150e-9, 100e-9, 100e-9, 100e-9, 100e-9, 100e-9]
STEPS = {"pos": 2, "neg": 3}
TRACK = 50e-9
EDGE = 0.5e-9
NODES = ("outp", "outn", "sump", "sumn", "control", "loadp", "loadn", "loadcontrol")


def leaves(definitions, cell, nets, prefix):
    """Model and nets of every leaf instance inside cell, each net named as a deck sees it."""
    ports, instances, _ = definitions[cell]
    for name, nodes, model, _ in instances:
        mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model in definitions:
            yield from leaves(definitions, model, dict(zip(definitions[model][0], mapped)), f"{prefix}{name}.")
        else:
            yield model, mapped


def sha_nodes(netlist, instance="xsha", cell="sha"):
    """Summing nodes, bottom plates and control node of the sample-and-hold placed as instance, from its
    cell in the netlist: the summing nodes are its amplifier's inputs, the p side on the inverting one,
    and each bottom plate is the far plate of every hold capacitor on its summing node."""
    definitions = subcircuits(netlist)
    if cell not in definitions:
        raise ValueError(f"{netlist}: no {cell} subcircuit")
    prefix = f"{instance}."
    amplifiers = [nodes for name, nodes, model, _ in definitions[cell][1] if model.startswith("ota")]
    if len(amplifiers) != 1:
        raise ValueError(f"{cell}: {len(amplifiers)} amplifiers, not one")
    sumn, sump, _, _, control = (f"{prefix}{node}" for node in amplifiers[0][:5])
    found = {"sump": sump, "sumn": sumn, "cmfb": control}
    plates = [nets for model, nets in leaves(definitions, cell, {}, prefix) if model == MIM]
    for side, top in (("botp", sump), ("botn", sumn)):
        far = {nets[1] if nets[0] == top else nets[0] for nets in plates if top in nets[:2]}
        if len(far) != 1:
            raise ValueError(f"{cell}: the capacitors on {top} reach {len(far)} nodes, not one bottom plate")
        found[side] = far.pop()
    return found


def schedule(tracked=TRACKED, holds=HOLDS):
    """Start, hold time, held level (None before the first track) and tracked level of each cycle."""
    cycles, start = [], 0.0
    for index, hold in enumerate(holds):
        cycles.append({"start": start, "hold": hold, "held": tracked[index - 1] if index else None,
                       "tracked": tracked[index] if index < len(tracked) else None})
        start += hold + (TRACK if index < len(tracked) else 0.0)
    return cycles


def digit(level, vref=0.6):
    """The first stage's decision for a held level, at thresholds of +-Vref/4."""
    return 0 if level is None or abs(level) < vref / 4 else int(np.sign(level))


def sources(cycles, vdd):
    """Phases of the converter's timing with each cycle's own hold, and the first stage's decoded
    level in each amplify phase."""
    spans = {name: [] for name in ("p1", "p1e", "p2", "p2e", "dp", "dz", "dn")}
    for cycle in cycles:
        start, hold = cycle["start"], cycle["hold"]
        spans["p1"].append((start + EDGE, start + hold - 2e-9))
        spans["p1e"].append((start + EDGE, start + hold - 2.5e-9))
        if cycle["tracked"] is None:
            continue
        spans["p2"].append((start + hold + EDGE, start + hold + 48e-9))
        spans["p2e"].append((start + hold + EDGE, start + hold + 47.5e-9))
        level = {1: "dp", 0: "dz", -1: "dn"}[digit(cycle["held"])]
        spans[level].append((start + hold + 1e-9, start + hold + 48e-9))
    return "\n".join(pulses(name, found, vdd) for name, found in spans.items())


def inputs(cycles, common=0.9):
    """PWL points of the two input pins, each cycle's tracked level set while the cycle holds."""
    points = {"inp": [], "inn": []}
    for index, cycle in enumerate(cycles):
        if cycle["tracked"] is None:
            break
        for side, sign in (("inp", 1), ("inn", -1)):
            if index == 0:
                points[side].append((0.0, common + sign * cycle["tracked"] / 2))
            else:
                points[side] += [(cycle["start"] + 2e-9, common + sign * cycle["held"] / 2),
                                 (cycle["start"] + 7e-9, common + sign * cycle["tracked"] / 2)]
    return {side: " ".join(f"{time * 1e9:.2f}n {level:.6f}" for time, level in found) for side, found in points.items()}


def hold_window(time, phase, cycle):
    """The hold phase of one cycle alone, the phase zero elsewhere."""
    inside = (time > cycle["start"] - 1e-9) & (time < cycle["start"] + cycle["hold"])
    return np.where(inside, phase, 0.0)


def hold_final(time, phase, output, window=5e-9, guard=1e-9):
    """Mean output over window, ending guard before the hold phase falls."""
    start, end = amplify_window(time, phase, guard)
    if end - window < start + 30e-9:
        raise ValueError(f"the hold phase ({(end - start) * 1e9:.1f} ns) is too short to see a final value")
    grid = np.linspace(end - window, end, 101)
    return float(np.mean(np.interp(grid, time, output)))


def transfer(levels, finals):
    """Offset (the held output at zero input) and the gain (held less offset over input) at every
    other level, in rising order of level."""
    levels, finals = np.asarray(levels, dtype=float), np.asarray(finals, dtype=float)
    zero = np.flatnonzero(levels == 0)
    if zero.size != 1:
        raise ValueError("the gain curve needs exactly one hold at zero input")
    offset = float(finals[zero[0]])
    order = np.argsort(levels)
    levels, finals = levels[order], finals[order]
    others = levels != 0
    gain = (finals[others] - offset) / levels[others]
    if gain.size < 4 or np.any(gain < 0.9) or np.any(gain > 1.1):
        raise ValueError(f"the held output does not follow the input: gains {np.round(gain, 4).tolist()}")
    return offset, levels[others], gain


def sha_steps(folder, header, netlist, vdd, first, second, read, reltol=1e-5):
    """Gain curve, offset and full-scale steps of the sample-and-hold driving the first stage, each step
    with its error where the first stage stops sampling, read after the hold phase rises, and the node
    voltages of its settled hold and track states at zero input."""
    cycles = schedule()
    last = cycles[-1]
    values = {"header": header, "netlist": netlist, "reltol": reltol, "first": first, **sha_nodes(netlist),
              "next": "\n".join(next_load(netlist, second, "o1p", "o1n")), "sources": sources(cycles, vdd),
              "stop": f"{(last['start'] + last['hold']) * 1e9:.2f}n", **inputs(cycles)}
    _, cpu = run_deck(folder, "sha", fill("sha.sp", values))
    wave = read_wave(folder, "sha.txt", ("hold", "held", *NODES))
    time = wave["time"]
    steps = {}
    for case, index in STEPS.items():
        phase = hold_window(time, wave["hold"], cycles[index])
        steps[case] = dict(step_response(time, phase, wave["held"]),
                           read_error=step_response(time, phase, wave["held"], delay=read)["error"])
    held = [cycle for cycle in cycles if cycle["held"] is not None and cycle["hold"] > TRACK]
    finals = [hold_final(time, hold_window(time, wave["hold"], cycle), wave["held"]) for cycle in held]
    offset, levels, gain = transfer([cycle["held"] for cycle in held], finals)

    # settled states at zero input: the end of its hold, and the end of the track before it
    zero = next(cycle for cycle in held if cycle["held"] == 0)
    at = {"hold": zero["start"] + zero["hold"] - 5e-9, "track": zero["start"] - 4e-9}
    states = {state: {name: float(np.interp(when, time, wave[name])) for name in NODES} for state, when in at.items()}
    curve = {"level": [float(v) for v in levels], "gain": [float(g) for g in gain]}
    return steps, offset, curve, states, cpu


def sha_noise(folder, header, netlist, first, second, states, reltol=1e-7):
    """Noise of the sample-and-hold in V2 at its output: its amplifier's in the hold phase at unity gain,
    and the charge that its top plates freeze as tracking ends, and the capacitance a side that
    holds it, each a .noise or .ac estimate around operating points pinned to the settled transient."""
    hold, track = states["hold"], states["track"]
    vod = hold["outp"] - hold["outn"]
    values = {"header": header, "netlist": netlist, "reltol": reltol, "first": first, **sha_nodes(netlist),
              "next": "\n".join(next_load(netlist, second, "o1p", "o1n")),
              "incm": f"{(hold['sump'] + hold['sumn']) / 2:.9f}",
              "inshift": f"{(hold['sump'] - hold['sumn'] - vod) / 2:.9f}",
              "shift": f"{(hold['outp'] + hold['outn']) / 2 - hold['control']:.9f}",
              "track_shift": f"{(track['outp'] + track['outn']) / 2 - track['control']:.9f}",
              "load_shift": f"{(hold['loadp'] + hold['loadn']) / 2 - hold['loadcontrol']:.9f}"}
    log, cpu = run_deck(folder, "sha_noise", fill("sha_noise.sp", values))
    sections = noise_sections(log)
    for section in ("hold", "plate", "track"):
        if section not in sections:
            raise ValueError(f"sha noise: no {section} section printed")
    plate = sections["plate"]
    node, ratio = plate.get("node"), plate.get("ratio")
    if node is None or ratio is None or not 0 < ratio < 1 or not 0 < node < 5e-12:
        raise ValueError(f"sha noise: summing node {node} F and plate ratio {ratio} are out of range")
    return {"sampling": integrated_noise(sections["track"], "sha track"),
            "amplifier": integrated_noise(sections["hold"], "sha hold"),
            "capacitance": node * ratio, "top_plate": node * (1 - ratio)}, cpu


def sha(folder, header, netlist, vdd, first, second, read, reltol=1e-5):
    """Block parameters of the sample-and-hold: gain curve, offset, settling from both full-scale steps,
    and noise, with the CPU seconds of its two decks."""
    steps, offset, curve, states, cpu_steps = sha_steps(folder, header, netlist, vdd, first, second, read, reltol)
    noise, cpu_noise = sha_noise(folder, header, netlist, first, second, states, reltol=1e-7)
    return {"gain": curve, "offset": offset, "steps": steps, "noise": noise, "states": states}, \
        {"sha": cpu_steps, "sha_noise": cpu_noise}

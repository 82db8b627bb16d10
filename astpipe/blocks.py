"""Block parameters of the error model, simulated at the run's own corner and mismatch seed.

measure(folder) writes its ngspice decks into folder, each through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs them one at a time and returns the parameters that the error model
reads. The noise figures are .noise estimates around pinned operating points, because ngspice
has no periodic noise analysis for a switched-capacitor circuit.
"""
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

from .fingers import logical_lines, split_instance
from .settling import amplify_window
from .waves import crossings, read_log_values, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "benches", "model")

# ideal ladder taps against vcm
TAPS = {"vtp2": 0.15, "vtp1": 0.075, "vtmid": 0.0, "vtm1": -0.075, "vtm2": -0.15}
COMPARATOR_ORDER = [f"{bit}{stage}" for stage in range(1, 9) for bit in "hl"] + ["f2", "f1", "f0"]
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*simulation interrupted"
                     r"|.*is not available or has zero length)", re.IGNORECASE)


def fill(template, values):
    """The deck template with each {{name}} replaced, every name required."""
    with open(os.path.join(TEMPLATES, template)) as handle:
        text = handle.read()
    names = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = names - set(values)
    if missing:
        raise KeyError(f"{template}: no value for {', '.join(sorted(missing))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match.group(1)]), text)


def run_deck(folder, name, text):
    """Write and run one deck with ngspice -b, and return its log text and CPU seconds."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not os.path.exists(log):
        raise RuntimeError(f"{name}: ngspice wrote no log ({result.stderr.strip()})")
    with open(log) as handle:
        output = handle.read()
    failed = [line for line in output.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"{name}: ngspice failed (exit {result.returncode}): {' | '.join(failed[:3])}")
    return output, cpu


def subcircuits(path):
    """Ports, instances (name, nodes, model, parameters) and capacitors (name, nodes, value) of each
    .subckt in a SPICE file."""
    with open(path) as handle:
        lines = logical_lines(handle.readlines())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            name, terms, params = split_instance(line.split("$")[0])
            found[current][1].append((name, terms[:-1], terms[-1], params))
        elif current and keyword[0] == "c" and len(words) >= 4:
            found[current][2].append((words[0], words[1:3], value(words[3])))
    return found


def comparator_wiring(netlist, cells=os.path.join(ROOT, "cells")):
    """Each comparator of the converter as wired by its level: label, reference taps, clock
    and ideal threshold, in the order h1 l1 ... h8 l8 f2 f1 f0."""
    ports = subcircuits(netlist)["comparator"][0]
    levels = {**subcircuits(os.path.join(cells, "stage.sp")), **subcircuits(os.path.join(cells, "flash.sp"))}
    top = subcircuits(os.path.join(cells, "astpipe.sp"))["astpipe"][1]
    wiring = {}
    for top_name, top_nodes, level, _ in top:
        if level not in ("stage", "flash"):
            continue
        level_ports, level_instances, _ = levels[level]
        outside = dict(zip(level_ports, top_nodes))
        for name, nodes, model, _ in level_instances:
            if model != "comparator":
                continue
            if len(nodes) != len(ports):
                raise ValueError(f"{top_name}.{name}: {len(nodes)} nodes on a comparator of {len(ports)} ports")
            net = {port: outside.get(node, f"{top_name}.{name}.{node}") for port, node in zip(ports, nodes)}
            label = net["q"]
            if label not in COMPARATOR_ORDER or label in wiring:
                raise ValueError(f"{top_name}.{name}: output {label} is no single stage or flash bit")
            if net["refp"] not in TAPS or net["refn"] not in TAPS:
                raise ValueError(f"{label}: references {net['refp']}, {net['refn']} are not ladder taps")
            if net["clk"] not in ("p1b", "p2b"):
                raise ValueError(f"{label}: latch clock {net['clk']} is no phase complement")
            wiring[label] = {"refp": net["refp"], "refn": net["refn"], "clk": net["clk"],
                             "threshold": TAPS[net["refp"]] - TAPS[net["refn"]], "ports": ports}
    missing = [label for label in COMPARATOR_ORDER if label not in wiring]
    if missing:
        raise ValueError(f"no comparator drives {', '.join(missing)}")
    return [dict(label=label, **wiring[label]) for label in COMPARATOR_ORDER]


OPEN_DECISION_WIDTH = 1e-3


def comparator_deck(wiring, steps=11, span=0.1, common=0.9):
    """Deck sections for the bisection of every comparator at once, each on its own input."""
    instances, latches, probes = [], [], ["v(vdd)"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        net = {"inp": f"in{label}p", "inn": f"in{label}n", "refp": f"{comparator['refp']}_{comparator['clk']}",
               "refn": f"{comparator['refn']}_{comparator['clk']}",
               "clk": comparator["clk"], "q": label, "qb": f"{label}b", "vdd": "vdd", "vss": "0"}
        unknown = [port for port in comparator["ports"] if port not in net]
        if unknown:
            raise ValueError(f"comparator port {', '.join(unknown)} has no bench net")
        instances += [f"v{label}p src{label}p 0 {common}", f"v{label}n src{label}n 0 {common}",
                      f"r{label}p src{label}p in{label}p 1k", f"r{label}n src{label}n in{label}n 1k",
                      f"c{label}p in{label}p 0 1p", f"c{label}n in{label}n 0 1p",
                      f"x{label} " + " ".join(net[port] for port in comparator["ports"]) + " comparator"]
        inner = " ".join(f"v(x{label}.{node})={{vdd}}" for node in ("setb", "resetb", "drainp", "drainn", "setlow", "resetlow"))
        latches.append(f".ic v({label})=0 v({label}b)={{vdd}} v(x{label}.set)=0 v(x{label}.reset)=0 {inner}")
        probes.append(f"v({label})")
    count = len(wiring)
    centre = [comparator["threshold"] for comparator in wiring]
    lines = [f"let low = vector({count}) * 0", f"let high = vector({count}) * 0", "let unsettled = 0"]
    for index, threshold in enumerate(centre):
        lines += [f"let low[{index}] = {threshold - span:.6g}", f"let high[{index}] = {threshold + span:.6g}"]
    lines += [f"repeat {steps}", "  let middle = (low + high) / 2"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        lines += [f"  let side = {common} + middle[{index}] / 2", f"  alter v{label}p dc = $&side",
                  f"  let side = {common} - middle[{index}] / 2", f"  alter v{label}n dc = $&side"]
    lines += ["  tran 10p 2.5n 0 20p", f"  let decided = vector({count}) * 0", "  let level = v(vdd)[0] / 2",
              "  let settled = 1"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        lines += [f"  let last = v({label})[length(v({label})) - 1]", f"  let decided[{index}] = last gt level",
                  "  let settled = settled * (abs(last - level) gt 0.8 * level)"]
    # a decision still open when the window ends has an overdrive near zero, so it can stand as it
    # reads once the interval is below 1 mV; above that an open decision is a failure
    lines += ["  set stepplot = $curplot", "  setplot const", "  let width = high[0] - low[0]",
              "  let high = {$stepplot}.decided * middle + (1 - {$stepplot}.decided) * high",
              "  let low = {$stepplot}.decided * low + (1 - {$stepplot}.decided) * middle",
              f"  let unsettled = unsettled + (width gt {OPEN_DECISION_WIDTH:g}) * (1 - {{$stepplot}}.settled)",
              "  destroy $stepplot", "end",
              "let trip = (low + high) / 2"]
    for index, comparator in enumerate(wiring):
        lines += [f"let value = trip[{index}]", f"echo \"trip_{comparator['label']} = $&value\""]
    lines.append("echo \"unsettled_decisions = $&unsettled\"")
    return {"comparators": "\n".join(instances), "latches": "\n".join(latches), "probes": " ".join(probes),
            "bisection": "\n".join(lines)}


def trip_offsets(path, wiring, span=0.1, steps=11):
    """Each comparator's trip point from the bisection log, less its ideal threshold."""
    names = [f"trip_{comparator['label']}" for comparator in wiring]
    values = read_log_values(path, names + ["unsettled_decisions"])
    if values["unsettled_decisions"] != 0:
        raise RuntimeError(f"{values['unsettled_decisions']:.0f} comparator decisions were still open at the end of a run")
    offsets = [values[f"trip_{comparator['label']}"] - comparator["threshold"] for comparator in wiring]
    edge = span - 1.5 * span / 2 ** steps
    outside = [comparator["label"] for comparator, offset in zip(wiring, offsets) if abs(offset) >= edge]
    if outside:
        raise RuntimeError(f"trip point of {', '.join(outside)} at the edge of the +-{span * 1e3:.0f} mV search")
    return offsets


def comparator_offsets(folder, header, netlist, steps=11, reltol=1e-3):
    """Offsets of the nineteen comparators: trip point less the ideal threshold, differential."""
    wiring = comparator_wiring(netlist)
    text = fill("comparators.sp", {"header": header, "netlist": netlist, "reltol": reltol, **comparator_deck(wiring, steps)})
    log, cpu = run_deck(folder, "comparators", text)
    return trip_offsets(os.path.join(folder, "comparators.log"), wiring, steps=steps), cpu


MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"p": ("sump", "botsp", "botfp", "botsn", "botfn", "outp", "outn", "sumn"),
         "n": ("sumn", "botsn", "botfn", "botsp", "botfp", "outn", "outp", "sump")}


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is no number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def mdac_capacitors(netlist):
    """The mdac's drawn Cs and Cf units by group, and the wiring capacitance of each summing node
    that adds to Cs, to Cf or to its parasitic capacitance in the differential amplify phase."""
    with open(netlist) as handle:
        lines = logical_lines(handle.readlines())
    inside = False
    units = {group: [] for group in ("csp", "cfp", "csn", "cfn")}
    wiring = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "mdac"
            continue
        if keyword == ".ends" or not inside:
            inside = inside and keyword != ".ends"
            continue
        if keyword[0] == "x" and MIM in words:
            name, terms, params = split_instance(" ".join(words))
            plates = set(terms[:2])
            for group, (top, bottom) in {"csp": ("sump", "botsp"), "cfp": ("sump", "botfp"),
                                         "csn": ("sumn", "botsn"), "cfn": ("sumn", "botfn")}.items():
                if plates == {top, bottom}:
                    units[group].append(params)
        elif keyword[0] == "c" and len(words) >= 4:
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + value(words[3])
    if not any(wiring) and not any(units.values()):
        raise ValueError(f"{netlist}: no mdac subcircuit")
    for group, found in units.items():
        if not found:
            raise ValueError(f"{netlist}: no {MIM} unit in {group}")
        for params in found:
            if "w" not in params or "l" not in params:
                raise ValueError(f"{netlist}: a {group} unit has no width or length")
    extra = {}
    for side, (top, bottom_s, bottom_f, other_s, other_f, out, other_out, other_top) in SIDES.items():
        def between(a, b):
            return wiring.get(frozenset((a, b)), 0.0)
        on_top = sum(c for pair, c in wiring.items() if top in pair and len(pair) == 2)
        counted = sum(between(top, node) for node in (bottom_s, bottom_f, other_s, other_f, out, other_out, other_top))
        extra[side] = {"cs": between(top, bottom_s) - between(top, other_s),
                       "cf": between(top, bottom_f) - between(top, other_f) + between(top, out) - between(top, other_out),
                       "cp": on_top - counted + 2 * between(top, other_top)}
    return units, extra


def capacitor_deck(units, stages=8):
    lines, prints = [], []
    for stage in range(1, stages + 1):
        for group, found in units.items():
            node = f"{group}{stage}"
            lines.append(f"v{node} {node} 0 dc 0 ac 1")
            for index, params in enumerate(found):
                text = " ".join(f"{key}={params[key]}" for key in params)
                lines.append(f"x{node}u{index} {node} 0 {MIM} {text}")
            prints += [f"let c = -imag(i(v{node})) / (2 * pi * frequency)", f"echo \"{node} = $&c\""]
    return {"units": "\n".join(lines), "prints": "\n".join(prints)}


def stage_capacitors(folder, header, netlist, stages=8):
    """cs, cf and cp of each stage per side, the drawn units simulated under the run's mismatch."""
    units, extra = mdac_capacitors(netlist)
    text = fill("capacitors.sp", {"header": header, "netlist": netlist, **capacitor_deck(units, stages)})
    log, cpu = run_deck(folder, "capacitors", text)
    names = [f"{group}{stage}" for stage in range(1, stages + 1) for group in units]
    values = read_log_values(os.path.join(folder, "capacitors.log"), names)
    result = []
    for stage in range(1, stages + 1):
        sides = {side: {kind: values[f"{kind}{side}{stage}"] + extra[side][kind] for kind in ("cs", "cf")}
                 for side in "pn"}
        if min(c for side in sides.values() for c in side.values()) <= 0:
            raise ValueError(f"stage {stage}: a capacitance is not positive")
        result.append({"cs": (sides["p"]["cs"] + sides["n"]["cs"]) / 2, "cf": (sides["p"]["cf"] + sides["n"]["cf"]) / 2,
                       "cp": (extra["p"]["cp"] + extra["n"]["cp"]) / 2,
                       "cs_pn": [sides["p"]["cs"], sides["n"]["cs"]], "cf_pn": [sides["p"]["cf"], sides["n"]["cf"]]})
    return result, cpu


def step_response(time, phase, output, delay=40e-9, window=5e-9, guard=1e-9):
    """Start, final value, error at delay, time constant and slew rate of a step in one amplify phase.

    The phase's first rise starts the step, and delay counts from it. The start is the output
    farthest from the final value within 3 ns of the rise. The final value is the mean over
    window, ending guard before the phase falls. The time constant is fitted to the logarithm of the error while it
    falls from 5 % to 0.2 % of the step, and the slew rate is the steepest slope of the output
    toward its final value, each slope taken over 1 ns.
    """
    time, phase, output = (np.asarray(v, dtype=float) for v in (time, phase, output))
    if not (time.shape == phase.shape == output.shape) or time.size < 2:
        raise ValueError("time, phase and output differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase)) and np.all(np.isfinite(output))):
        raise ValueError("a value is not a number")
    start, end = amplify_window(time, phase, guard)
    if start + max(delay, 30e-9) > end - window:
        raise ValueError(f"the amplify phase ({(end - start) * 1e9:.1f} ns) is too short to see a final value")
    grid = np.arange(start, end, 0.05e-9)
    wave = np.interp(grid, time, output)
    final = float(np.mean(wave[grid >= end - window]))

    # start, the turning point of the open-loop kick in the non-overlap gap, farthest from final
    near = (time >= start - 3e-9) & (time <= start + 3e-9)
    initial = float(output[near][np.argmax(np.abs(output[near] - final))])
    step = final - initial
    if abs(step) < 1e-3:
        raise ValueError("the output does not step")
    error = wave - final

    # slew, the steepest 1 ns slope toward the final value
    span = 20
    slopes = (wave[2 * span:] - wave[:-2 * span]) / (grid[2 * span:] - grid[:-2 * span]) * np.sign(step)
    slew = float(slopes.max())

    # time constant, from the tail between 5 % and 0.2 % of the step
    first = np.flatnonzero(np.abs(error) <= 0.05 * abs(step))
    if first.size == 0:
        raise ValueError("the output never comes within 5 % of its final value")
    tail = np.arange(first[0], grid.size)
    tail = tail[np.abs(error[tail]) >= 0.002 * abs(step)]
    tail = tail[tail == first[0] + np.arange(tail.size)]
    if tail.size < 20 or np.any(np.sign(error[tail]) != np.sign(error[tail[0]])):
        raise ValueError("no clean exponential tail between 5 % and 0.2 % of the step")
    rate = np.polyfit(grid[tail], np.log(np.abs(error[tail])), 1)[0]
    if rate >= 0:
        raise ValueError("the error does not decay")
    return {"start": initial, "final": final, "error": float(np.interp(start + delay, grid, wave)) - final,
            "tau": -1 / rate, "slew": slew}


SETTLE_STEPS = {"pos": 250e-9, "neg": 451.5e-9}
AMPLIFY_PIN = 396.5e-9
SAMPLE_PIN = 446e-9


def breakpoints(times):
    return " ".join(f"{t * 1e9:.2f}n 0" for t in times)


def settle(folder, header, netlist, reltol=1e-4):
    """Full-scale steps of the first stage: tau, slew, 40 ns errors and finals, and the node
    voltages of its settled amplify and sampling states."""
    grid = np.concatenate([np.arange(t + 39e-9, t + 41.55e-9, 0.1e-9) for t in SETTLE_STEPS.values()])
    text = fill("settle.sp", {"header": header, "netlist": netlist, "grid": breakpoints(grid), "reltol": reltol})
    log, cpu = run_deck(folder, "settle", text)
    steps = {}
    for case in SETTLE_STEPS:
        wave = read_wrdata(os.path.join(folder, f"settle_{case}.txt"), ("pa", "outd"))
        steps[case] = step_response(wave["time"], wave["pa"], wave["outd"])
    nodes = read_wrdata(os.path.join(folder, "settle_nodes.txt"), ("outp", "outn", "sump", "sumn", "control", "vcmi"))
    states = {state: {name: float(np.interp(at, nodes["time"], nodes[name])) for name in nodes if name != "time"}
              for state, at in (("amplify", AMPLIFY_PIN), ("sampling", SAMPLE_PIN))}
    return steps, states, cpu


GAIN_SPAN = 0.8
GAIN_STEP = 0.1


def sweep_lines(start, span=GAIN_SPAN, step=GAIN_STEP):
    """Control lines that solve one operating point for each output difference on the grid,
    stepped out in both directions from the pinned difference start."""
    targets = np.round(np.arange(-span, span + step / 2, step), 6)
    nearest = int(np.argmin(np.abs(targets - start)))
    order = list(targets[nearest::-1]) + list(targets[nearest + 1:])
    drives = " ".join(f"{target - start:.6f}" for target in order)
    return "\n".join([f"foreach drive {drives}", "  alter vdiff dc = $drive", "  op",
                      "  let vod = v(o1p) - v(o1n)", "  let vid = v(xs1.sumn) - v(xs1.sump)",
                      "  echo \"point $drive\"", "  print vod vid", "end"])


def gain_curve(log, span=0.7):
    """Open-loop gain d(vod)/d(vid) between neighbouring points of the sweep, at their mean vod."""
    points, current = [], None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            current = {}
            points.append(current)
        elif current is not None and len(words) == 3 and words[0] in ("vod", "vid") and words[1] == "=":
            current[words[0]] = float(words[2])
    if any(set(point) != {"vod", "vid"} for point in points):
        raise ValueError("a sweep point lacks its vod or vid")
    points = [[point["vod"], point["vid"]] for point in points]
    if len(points) < 3:
        raise ValueError("the gain sweep printed no points")
    points = np.array(points)
    if not np.all(np.isfinite(points)):
        raise ValueError("a sweep point is not a number")
    points = points[np.argsort(points[:, 0])]
    vod, vid = points[:, 0], points[:, 1]
    if vod[0] > -span or vod[-1] < span:
        raise ValueError(f"the sweep covers {vod[0]:.3f} to {vod[-1]:.3f} V, short of +-{span} V")
    dvod, dvid = np.diff(vod), np.diff(vid)
    if np.any(dvod <= 0) or np.any(dvid <= 0):
        raise ValueError("the output difference does not rise with the input difference over the sweep")
    return (vod[1:] + vod[:-1]) / 2, dvod / dvid


POLY = "r.xbias.xrm.rbody"


def noise_sections(log):
    """The 'name = value' lines printed after each 'section NAME' line of a log."""
    sections, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["section"] and len(words) == 2:
            current = sections.setdefault(words[1], {})
        elif current is not None and len(words) == 3 and words[1] == "=":
            try:
                current[words[0]] = float(words[2])
            except ValueError:
                raise ValueError(f"garbled noise line: {line!r}") from None
    return sections


def integrated_noise(section, name):
    """Integrated output noise in V2 of one .noise run, with every device's share checked."""
    if "onoise_total" not in section:
        raise ValueError(f"{name} noise: no onoise_total")
    shares = {key: value for key, value in section.items() if key.startswith(("onoise_total_", "onoise_total."))}
    if not shares:
        raise ValueError(f"{name} noise: no device contributions")
    bad = [key for key, value in shares.items() if not np.isfinite(value) or value < 0]
    if bad or not np.isfinite(section["onoise_total"]) or section["onoise_total"] <= 0:
        raise ValueError(f"{name} noise: {', '.join(bad[:3]) or 'total'} is negative or not a number")
    return section["onoise_total"] ** 2


def amplifier(folder, header, netlist, states, cs, cf, reltol=1e-7):
    """Gain curve, amplify-phase noise and sampling noise of the first stage around operating points
    pinned to the settled transient."""
    with open(netlist) as handle:
        if "g5v0d10v5" in handle.read():
            raise ValueError("a 5 V device in the cells gives .noise negative thermal noise")
    amplify, sampling = states["amplify"], states["sampling"]
    vod = amplify["outp"] - amplify["outn"]
    values = {"header": header, "netlist": netlist, "cs": f"{cs:.6e}", "cf": f"{cf:.6e}",
              "incm": f"{(amplify['sump'] + amplify['sumn']) / 2:.9f}",
              "inshift": f"{(amplify['sump'] - amplify['sumn'] - vod) / 2:.9f}",
              "shift": f"{(amplify['outp'] + amplify['outn']) / 2 - amplify['control']:.9f}",
              "sampling_shift": f"{(sampling['outp'] + sampling['outn']) / 2 - sampling['control']:.9f}",
              "centre": f"{-vod:.9f}", "sweep": sweep_lines(vod), "reltol": reltol}
    log, cpu = run_deck(folder, "amplifier", fill("amplifier.sp", values))
    vout, a0 = gain_curve(log)
    sections = noise_sections(log)
    for section in ("amplify", "vcmi", "sampling"):
        if section not in sections:
            raise ValueError(f"amplifier: no {section} noise printed")
    poly = {section: sections[section].get(f"onoise_total_{POLY}") for section in ("amplify", "vcmi")}
    if any(share is None or not np.isfinite(share) for share in poly.values()) or poly["vcmi"] <= 0:
        raise ValueError(f"the bias's poly resistor makes no noise: {poly}")
    gain = (cs + cf) / cf
    noise = {"sampling": integrated_noise(sections["sampling"], "sampling"),
             "amplifier": integrated_noise(sections["amplify"], "amplify") / gain ** 2}
    return {"vout": vout, "a0": a0}, noise, {key: value ** 2 for key, value in poly.items()}, cpu


PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")


def flatten(definitions, name, outside, prefix=""):
    """Leaf transistors (model, nodes, parameters) and capacitors (nodes, value) of one
    subcircuit, with its nets named as the instance that reaches them sees them."""
    ports, instances, capacitors = definitions[name]
    net = lambda node: "0" if node in ("0", "gnd") else outside.get(node, f"{prefix}{node}")
    devices, wiring = [], [([net(node) for node in nodes], farads) for _, nodes, farads in capacitors]
    for instance, nodes, model, params in instances:
        mapped = [net(node) for node in nodes]
        if model in definitions:
            inner_devices, inner_wiring = flatten(definitions, model, dict(zip(definitions[model][0], mapped)),
                                                  f"{prefix}{instance}.")
            devices += inner_devices
            wiring += inner_wiring
        elif MOS.fullmatch(model):
            devices.append((model, mapped, params))
        elif not model.startswith("sky130_fd_pr__"):
            raise ValueError(f"{prefix}{instance}: no definition of {model}")
    return devices, wiring


def phase_load(netlist, cells=os.path.join(ROOT, "cells")):
    """Deck lines that load each clock phase with the converter's own gates and phase wiring."""
    definitions = {}
    for path in (netlist, os.path.join(cells, "stage.sp"), os.path.join(cells, "flash.sp"),
                 os.path.join(cells, "astpipe.sp")):
        definitions.update(subcircuits(path))
    for name in ("clkgen", "bias", "ladder"):
        definitions[name] = (definitions[name][0], [], [])
    top_ports = definitions["astpipe"][0]
    devices, wiring = flatten(definitions, "astpipe", {port: port for port in top_ports if port != "vss"} | {"vss": "0"})
    groups = {}
    for model, (drain, gate, source, body), params in devices:
        if gate not in PHASES:
            continue
        try:
            size = (model, gate, float(params["w"]), float(params["l"]))
            copies = float(params.get("m", 1)) * float(params.get("nf", 1))
        except (KeyError, ValueError):
            raise ValueError(f"a {model} on {gate} has no plain width and length") from None
        groups[size] = groups.get(size, 0) + copies
    unloaded = {"p1", "p1e", "p2", "p2e"} - {gate for _, gate, _, _ in groups}
    if unloaded:
        raise ValueError(f"no gate of the converter on {', '.join(sorted(unloaded))}")
    lines = []
    for index, ((model, gate, width, length), copies) in enumerate(sorted(groups.items())):
        body = "0" if MOS.fullmatch(model).group(1) == "n" else "vdd"
        lines.append(f"xload{index} channel {gate} channel {body} {model} w={width:g} l={length:g} m={copies:g}")
    coupling = {}
    for nodes, farads in wiring:
        ends = tuple(sorted(node if node in PHASES else "0" for node in nodes))
        if ends != ("0", "0"):
            coupling[ends] = coupling.get(ends, 0.0) + farads
    for index, ((first, second), farads) in enumerate(sorted(coupling.items())):
        lines.append(f"cwire{index} {first} {second} {farads:.6e}")
    return "\n".join(lines)


def amplify_time(time, phase, early, level, after):
    """Time from a rise of phase (the amplify phase) to the next fall of early (the next stage's
    sampling edge), for the first rise after the given time."""
    rises = crossings(time, phase, level, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError("the amplify phase does not rise")
    falls = crossings(time, early, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("the early phase does not fall after the amplify phase rises")
    return float(falls[0] - rises[0])


def clock_amplify(folder, header, netlist, vdd, reltol=1e-4):
    """Amplify time of each phase of the clock generator in its converter load, in its first period."""
    values = {"header": header, "netlist": netlist, "load": phase_load(netlist), "reltol": reltol}
    log, cpu = run_deck(folder, "clkgen", fill("clkgen.sp", values))
    wave = read_wrdata(os.path.join(folder, "clkgen_phases.txt"), ("phase1", "early1", "phase2", "early2"))
    times = {phase: amplify_time(wave["time"], wave[f"phase{phase}"], wave[f"early{phase}"], vdd / 2, 5e-9)
             for phase in (1, 2)}
    return times, cpu


# stage 1 with zero input and stage 2 fed by it: decisions of each conversion after two lead-in periods
DAC_FIRST = [1, 0, 0, 0, -1]
DAC_SECOND = [-1, 1, 0, -1, 1]
DAC_LEAD = 2
PERIOD = 100e-9


def pulses(name, spans, vdd, edge=0.5e-9):
    """A phase or level through 50 ohm, high over each (start, stop), and its complement."""
    def points(high, low):
        text = [f"0 {low}"]
        for start, stop in spans:
            text += [f"{start * 1e9:.2f}n {low}", f"{(start + edge) * 1e9:.2f}n {high}",
                     f"{stop * 1e9:.2f}n {high}", f"{(stop + edge) * 1e9:.2f}n {low}"]
        return " ".join(text)
    lines = []
    for suffix, high, low in (("", vdd, 0), ("b", 0, vdd)):
        lines.append(f"v{name}{suffix} {name}{suffix}src 0 pwl({points(high, low)})")
        lines.append(f"r{name}{suffix} {name}{suffix}src {name}{suffix} 50")
    return "\n".join(lines)


def dac_sources(vdd, periods):
    """Phases of the converter's timing and each stage's decoded level for the dac deck."""
    starts = [n * PERIOD for n in range(periods)]
    phases = {"p1": [(t + 0.5e-9, t + 48e-9) for t in starts], "p1e": [(t + 0.5e-9, t + 47.5e-9) for t in starts],
              "p2": [(t + 50.5e-9, t + 98e-9) for t in starts], "p2e": [(t + 50.5e-9, t + 97.5e-9) for t in starts]}
    levels = {name: [] for name in ("dp1", "dz1", "dn1", "dp2", "dz2", "dn2")}
    first = [0] * DAC_LEAD + DAC_FIRST
    second = [0] * DAC_LEAD + DAC_SECOND
    for n, (one, two) in enumerate(zip(first, second)):
        # stage 1 amplifies on p2 of its own period, stage 2 on p1 of the next
        levels[{1: "dp1", 0: "dz1", -1: "dn1"}[one]].append((starts[n] + 51e-9, starts[n] + 98e-9))
        levels[{1: "dp2", 0: "dz2", -1: "dn2"}[two]].append((starts[n] + PERIOD + 1e-9, starts[n] + PERIOD + 48e-9))
    return "\n".join(pulses(name, spans, vdd) for name, spans in {**phases, **levels}.items())


def dac_fit(wave, vref_guess=0.6):
    """DAC level and offset of each stage from the residues of the dac deck.

    Stage 1's residue is read at the fall of p2e that ends its amplify phase and stage 2's at the
    fall of p1e one half period later. With zero input, stage 1's residue is -D level + offset;
    stage 2's is fitted as gain input - D level + offset over the stage 1 residues it was fed.
    """
    time = wave["time"]
    high = max(wave["p1e"].max(), wave["p2e"].max()) / 2
    ends_first = crossings(time, wave["p2e"], high, rising=False)
    ends_second = crossings(time, wave["p1e"], high, rising=False)
    count = len(DAC_FIRST)
    want = [(DAC_LEAD + n) * PERIOD + 97.5e-9 for n in range(count)]
    first, second = [], []
    for at in want:
        near = ends_first[np.abs(ends_first - at) < 2e-9]
        later = ends_second[np.abs(ends_second - at - 50e-9) < 2e-9]
        if near.size != 1 or later.size != 1:
            raise ValueError(f"dac: no sampling edge near {at * 1e9:.1f} ns")
        first.append(float(np.interp(near[0], time, wave["res1"])))
        second.append(float(np.interp(later[0], time, wave["res2"])))
    first, second = np.array(first), np.array(second)
    decisions = np.array(DAC_FIRST, dtype=float)
    basis = np.column_stack([-decisions, np.ones(count)])
    (level_first, offset_first), *_ = np.linalg.lstsq(basis, first, rcond=None)
    basis = np.column_stack([first, -np.array(DAC_SECOND, dtype=float), np.ones(count)])
    (_, level_second, offset_second), *_ = np.linalg.lstsq(basis, second, rcond=None)
    levels = (level_first, level_second)
    if not all(0.9 * vref_guess < level < 1.1 * vref_guess for level in levels):
        raise ValueError(f"dac: levels {levels} are far from {vref_guess} V")
    return {"first": {"level": float(level_first), "offset": float(offset_first)},
            "later": {"level": float(level_second), "offset": float(offset_second)}}


def dac_levels(folder, header, netlist, vdd, reltol=1e-4):
    """Each stage's DAC step and offset at its output, the first stage fed from the bench and the later ones from an amplifier."""
    periods = DAC_LEAD + len(DAC_FIRST) + 2
    text = fill("dac.sp", {"header": header, "netlist": netlist, "reltol": reltol, "stop": f"{periods * PERIOD * 1e9:.0f}n",
                           "sources": dac_sources(vdd, periods)})
    _, cpu = run_deck(folder, "dac", text)
    wave = read_wrdata(os.path.join(folder, "dac.txt"), ("p1e", "p2e", "res1", "res2"))
    return dac_fit(wave), cpu


def reference(folder, header, netlist, reltol=1e-4):
    """vrefp - vrefn at the converter's side of the package, with the ladder's current through it."""
    output, cpu = run_deck(folder, "reference", fill("reference.sp", {"header": header, "netlist": netlist, "reltol": reltol}))
    found = re.findall(r"^delivered\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("reference: no delivered reference in the log")
    delivered = float(found[0])
    if not 0.55 < delivered < 0.65:
        raise ValueError(f"reference: {delivered} V reaches the stages, far from 0.6 V")
    return delivered, cpu


def environment():
    """The run's header, netlist and supply, as signoff sets them for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this through signoff")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise RuntimeError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def measure(folder, tighten=1):
    """Block parameters of the error model at the run's corner and seed, in SI units.

    The decks go into folder. tighten divides every deck's reltol, for the tolerance check. The
    noise figures are .noise estimates around operating points pinned to the settled transient,
    since ngspice has no periodic noise analysis.
    """
    header, netlist, vdd = environment()
    cpu = {}
    stages, cpu["capacitors"] = stage_capacitors(folder, header, netlist)
    steps, states, cpu["settle"] = settle(folder, header, netlist, reltol=1e-4 / tighten)
    first = stages[0]
    gain, noise, poly, cpu["amplifier"] = amplifier(folder, header, netlist, states, first["cs"], first["cf"],
                                                    reltol=1e-7 / tighten)
    phases, cpu["clkgen"] = clock_amplify(folder, header, netlist, vdd, reltol=1e-4 / tighten)
    offsets, cpu["comparators"] = comparator_offsets(folder, header, netlist, reltol=1e-3 / tighten)
    delivered, cpu["reference"] = reference(folder, header, netlist, reltol=1e-4 / tighten)
    dac, cpu["dac"] = dac_levels(folder, header, netlist, vdd, reltol=1e-4 / tighten)
    settling = {"tau": float(np.mean([step["tau"] for step in steps.values()])),
                "slew": float(np.mean([step["slew"] for step in steps.values()])),
                "amplify": min(phases.values()),
                "step_error_40ns": {case: step["error"] for case, step in steps.items()},
                "step_final": {case: step["final"] for case, step in steps.items()},
                "step_start": {case: step["start"] for case, step in steps.items()},
                "step_tau": {case: float(step["tau"]) for case, step in steps.items()},
                "step_slew": {case: step["slew"] for case, step in steps.items()},
                "amplify_phases": {"p1_to_p1e": phases[1], "p2_to_p2e": phases[2]}}
    return {"stages": stages, "gain": {"vout": [float(v) for v in gain["vout"]], "a0": [float(a) for a in gain["a0"]]},
            "settling": settling, "reference": delivered, "dac": dac, "noise": noise, "noise_poly": poly, "comparators": offsets,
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


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])

import os
import re
import sys

from astpipe.waves import crossings

from .common import CELLS, fill, read_wave, run_deck, subcircuits, value

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")


def evaluate(text, scope):
    """An instance parameter, a SPICE number or a braced expression of the parameters that the
    enclosing instance passed down."""
    text = str(text)
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}, "max": max, "min": min}, dict(scope)))
        except (NameError, SyntaxError, TypeError) as error:
            raise ValueError(f"parameter {text}: {error}") from None
    return value(text)


def flatten(definitions, name, outside, prefix="", scope=()):
    """Leaf transistors (model, nodes, parameters) and capacitors (nodes, value) of one
    subcircuit, with its nets named as the instance that reaches them sees them."""
    ports, instances, capacitors = definitions[name]
    net = lambda node: "0" if node in ("0", "gnd") else outside.get(node, f"{prefix}{node}")
    devices, wiring = [], [([net(node) for node in nodes], farads) for _, nodes, farads in capacitors]
    for instance, nodes, model, params in instances:
        mapped = [net(node) for node in nodes]
        params = {key: evaluate(text, scope) for key, text in params.items()}
        if model in definitions:
            inner_devices, inner_wiring = flatten(definitions, model, dict(zip(definitions[model][0], mapped)),
                                                  f"{prefix}{instance}.", params)
            devices += inner_devices
            wiring += inner_wiring
        elif MOS.fullmatch(model):
            devices.append((model, mapped, params))
        elif not model.startswith("sky130_fd_pr__"):
            raise ValueError(f"{prefix}{instance}: no definition of {model}")
    return devices, wiring


def phase_load(netlists, cells=CELLS):
    """Deck lines that load each clock phase with the converter's own gates and phase wiring, from
    the netlists of the leaf cells."""
    definitions = {}
    levels = ("stage.sp", "stage_half.sp", "stage_quarter.sp", "flash.sp", "astpipe.sp")
    for path in (*netlists, *(os.path.join(cells, level) for level in levels)):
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
    values = {"header": header, "netlist": netlist, "load": phase_load([netlist]), "reltol": reltol}
    log, cpu = run_deck(folder, "clkgen", fill("clkgen.sp", values))
    wave = read_wave(folder, "clkgen_phases.txt", ("phase1", "early1", "phase2", "early2"))
    times = {phase: amplify_time(wave["time"], wave[f"phase{phase}"], wave[f"early{phase}"], vdd / 2, 5e-9)
             for phase in (1, 2)}
    return times, cpu


def main(output, *netlists):
    with open(output, "w") as handle:
        handle.write(f"* gates and phase wiring of the converter on each clock phase, from {' '.join(netlists)}\n")
        handle.write(phase_load(netlists) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])

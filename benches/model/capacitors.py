import os

from astpipe.fingers import logical_lines, split_instance
from astpipe.waves import read_log_values

from .common import fill, run_deck, value

MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"p": ("sump", "botsp", "botfp", "botsn", "botfn", "outp", "outn", "sumn"),
         "n": ("sumn", "botsn", "botfn", "botsp", "botfp", "outn", "outp", "sump")}


def mdac_capacitors(netlist, cell="mdac"):
    """An mdac cell's drawn Cs and Cf units by group, and the wiring capacitance of each summing node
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
            inside = words[1] == cell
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
        raise ValueError(f"{netlist}: no {cell} subcircuit")
    for group, found in units.items():
        if not found:
            raise ValueError(f"{netlist}: no {MIM} unit in {group} of {cell}")
        for params in found:
            if "w" not in params or "l" not in params:
                raise ValueError(f"{netlist}: a {group} unit of {cell} has no width or length")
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


def capacitor_deck(units):
    """Deck lines with one copy of every unit of each stage, units holding each stage's groups."""
    lines, prints = [], []
    for stage, groups in enumerate(units, 1):
        for group, found in groups.items():
            node = f"{group}{stage}"
            lines.append(f"v{node} {node} 0 dc 0 ac 1")
            for index, params in enumerate(found):
                text = " ".join(f"{key}={params[key]}" for key in params)
                lines.append(f"x{node}u{index} {node} 0 {MIM} {text}")
            prints += [f"let c = -imag(i(v{node})) / (2 * pi * frequency)", f"echo \"{node} = $&c\""]
    return {"units": "\n".join(lines), "prints": "\n".join(prints)}


def stage_capacitors(folder, header, netlist, cells):
    """cs, cf and cp of each stage per side, the drawn units of each stage's own mdac cell simulated
    under the run's mismatch."""
    drawn = {cell: mdac_capacitors(netlist, cell) for cell in set(cells)}
    units = [drawn[cell][0] for cell in cells]
    text = fill("capacitors.sp", {"header": header, "netlist": netlist, **capacitor_deck(units)})
    log, cpu = run_deck(folder, "capacitors", text)
    names = [f"{group}{stage}" for stage, groups in enumerate(units, 1) for group in groups]
    values = read_log_values(os.path.join(folder, "capacitors.log"), names)
    result = []
    for stage, cell in enumerate(cells, 1):
        extra = drawn[cell][1]
        sides = {side: {kind: values[f"{kind}{side}{stage}"] + extra[side][kind] for kind in ("cs", "cf")}
                 for side in "pn"}
        if min(c for side in sides.values() for c in side.values()) <= 0:
            raise ValueError(f"stage {stage}: a capacitance is not positive")
        result.append({"cell": cell, "cs": (sides["p"]["cs"] + sides["n"]["cs"]) / 2,
                       "cf": (sides["p"]["cf"] + sides["n"]["cf"]) / 2, "cp": (extra["p"]["cp"] + extra["n"]["cp"]) / 2,
                       "cs_pn": [sides["p"]["cs"], sides["n"]["cs"]], "cf_pn": [sides["p"]["cf"], sides["n"]["cf"]]})
    return result, cpu

import os
import re
import resource
import subprocess

from astpipe.fingers import logical_lines, split_instance
from astpipe.waves import read_wrdata

TEMPLATES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(TEMPLATES))
CELLS = os.path.join(ROOT, "cells")
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*simulation interrupted"
                     r"|.*is not available or has zero length)", re.IGNORECASE)


def environment():
    """The run's header, netlist, supply and temperature, as signoff sets them for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run this through signoff")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise RuntimeError(f"{name} names no file: {os.environ[name]}")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))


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


def read_wave(folder, name, names):
    """Columns of a wrdata file that a deck wrote into folder."""
    return read_wrdata(os.path.join(folder, name), names)


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is no number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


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


def stage_cells(cells=CELLS):
    """The mdac cell of each of the eight stages, as cells/astpipe.sp places the stage levels and each
    level places its mdac."""
    top = subcircuits(os.path.join(cells, "astpipe.sp"))["astpipe"][1]
    levels = {}
    found = []
    for name, _, level, _ in top:
        if not re.fullmatch(r"xs\d+", name):
            continue
        if level not in levels:
            path = os.path.join(cells, f"{level}.sp")
            if not os.path.isfile(path):
                raise ValueError(f"{name}: no cell file for its level {level}")
            levels[level] = [model for _, _, model, _ in subcircuits(path)[level][1] if model.startswith("mdac")]
        if len(levels[level]) != 1:
            raise ValueError(f"{level}: {len(levels[level])} mdac instances, not one")
        found.append((int(name[2:]), levels[level][0]))
    if sorted(number for number, _ in found) != list(range(1, 9)):
        raise ValueError(f"astpipe places stages {sorted(number for number, _ in found)}, not 1 to 8")
    return [cell for _, cell in sorted(found)]


def stage_sizes(cells=CELLS):
    """Each distinct stage cell in pipeline order, with the cell of the stage that its first use drives
    and of the stage after that; the last stage drives a copy of itself."""
    order = stage_cells(cells)
    following = order + [order[-1]] * 2
    sizes = {}
    for index, cell in enumerate(order):
        sizes.setdefault(cell, (following[index + 1], following[index + 2]))
    return {cell: {"load": load, "next": after} for cell, (load, after) in sizes.items()}


def front_cell(cells=CELLS):
    """The cell that drives the first stage's inputs in cells/astpipe.sp, or None when the first stage
    samples the converter's input pins itself."""
    top = subcircuits(os.path.join(cells, "astpipe.sp"))["astpipe"][1]
    first = [nodes[:2] for name, nodes, _, _ in top if name == "xs1"]
    if len(first) != 1:
        raise ValueError("astpipe places no single first stage xs1")
    if first[0] == ["inp", "inn"]:
        return None
    drivers = [(name, model) for name, nodes, model, _ in top if name != "xs1" and nodes[2:4] == first[0]]
    if len(drivers) != 1:
        raise ValueError(f"{len(drivers)} instances drive the first stage's inputs {' '.join(first[0])}, not one")
    return drivers[0][1]

import glob
import os
import re
import sys

from benches.model.common import ROOT, value

from .fingers import logical_lines

GROUND = "vss"
NAME = re.compile(r"[a-z][a-z0-9]*(_[a-z0-9]+)*")

# an mdac's ports under the benches' node names for the stage under test
PORTS = {"inp": "inp", "inn": "inn", "outp": "o1p", "outn": "o1n",
         "dp": "dp1", "dpb": "dp1b", "dz": "dz1", "dzb": "dz1b", "dn": "dn1", "dnb": "dn1b",
         "ps": "p1", "psb": "p1b", "pse": "p1e", "pseb": "p1eb", "pa": "p2", "pab": "p2b"}
SHARED = ("vrefp", "vrefn", "vcm", "vcmi", "vbp", "vbpc", "vbnc", "vbn", "vdd")

# the input side of a stage that samples the stage under test, under the benches' names for the
# next stage: its input nets, bottom plates, summing nodes and the wells of its input gates, which
# follow the driven side while the gates are closed
NEXT = {"inp": "o1p", "inn": "o1n",
        "botsp": "botsp2", "botfp": "botfp2", "botsn": "botsn2", "botfn": "botfn2",
        "sump": "sump2", "sumn": "sumn2",
        "xinsp_well": "xinsp2.well", "xinfp_well": "xinfp2.well",
        "xinsn_well": "xinsn2.well", "xinfn_well": "xinfn2.well"}


def net_wiring(path, cell="mdac"):
    """Ports of the cell and the wiring capacitance on each of its nets, every capacitor counted
    in full on both of its nets."""
    with open(path) as handle:
        lines = logical_lines(handle.readlines())
    ports = None
    totals = {}
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
            if inside:
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor {words[0]} has no value")
        capacitance = value(words[3])
        for net in (words[1].lower(), words[2].lower()):
            totals[net] = totals.get(net, 0.0) + capacitance
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not totals:
        raise ValueError(f"{path}: no wiring capacitance in {cell}")
    return ports, totals


def schematic_cells(folder=os.path.join(ROOT, "cells")):
    """Each subcircuit of the schematic cells with its nodes and its instances' subcircuits."""
    cells = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        with open(path) as handle:
            lines = logical_lines(handle.readlines())
        current = None
        for line in lines:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"nodes": {word.lower() for word in words[2:] if "=" not in word}, "instances": {}}
                cells[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                terms = [word.lower() for word in words[1:] if "=" not in word]
                current["nodes"].update(terms[:-1])
                current["instances"][keyword] = terms[-1]
    return cells


def check_schematic(nets, ports, cells, cell="mdac"):
    """Every extracted net that is not a port must be a node of the schematic, so that no wiring
    lands on a node of its own in a bench."""
    for net in nets:
        if net in ports or net == GROUND:
            continue
        parts = net.split("_")
        current = cell
        for part in parts[:-1]:
            model = cells.get(current, {}).get("instances", {}).get(part)
            if model not in cells:
                raise ValueError(f"net {net}: {current} has no subcircuit instance {part}")
            current = model
        if parts[-1] not in cells[current]["nodes"]:
            raise ValueError(f"net {net}: {current} has no node {parts[-1]}")


def bench_node(net, ports):
    """The node name that the benches give a net of the extracted stage under test."""
    if net in ports:
        if net in SHARED:
            return net
        if net not in PORTS:
            raise ValueError(f"port {net} has no node in the benches")
        return PORTS[net]
    if not NAME.fullmatch(net):
        raise ValueError(f"net {net} has no name that a bench can reach")
    parts = net.split("_")
    if parts[0].startswith("x"):
        return ".".join(parts)
    if len(parts) > 1:
        raise ValueError(f"net {net} is neither an mdac net nor inside an instance")
    return net


def include_lines(ports, totals):
    lines = []
    for net in sorted(totals):
        if net == GROUND:
            continue
        node = bench_node(net, ports)
        lines.append(f"cw1_{node.replace('.', '_')} {node} 0 {totals[net] * 1e15:.2f}f")
    return lines


def next_lines(totals):
    missing = [net for net in NEXT if net not in totals]
    if missing:
        raise ValueError(f"nets {', '.join(missing)} have no wiring for the next stage")
    return [f"cw2_{NEXT[net].replace('.', '_')} {NEXT[net]} 0 {totals[net] * 1e15:.2f}f" for net in sorted(NEXT)]


def parameter_lines(totals):
    return [f".param wiring_{net} = {totals[net] * 1e15:.2f}f" for net in sorted(totals) if net != GROUND]


def write(netlist, first, parameters, cell="mdac", cells=None, following=None):
    # a failed run must leave no include behind from an earlier layout
    for path in (first, parameters, following):
        if path is not None and os.path.exists(path):
            os.remove(path)
    ports, totals = net_wiring(netlist, cell)
    check_schematic(totals, ports, cells if cells is not None else schematic_cells(), cell)
    missing = [port for port in ports if port != GROUND and port not in SHARED and port not in PORTS]
    if missing:
        raise ValueError(f"{netlist}: ports {', '.join(missing)} have no node in the benches")
    second = next_lines(totals) if following is not None else None
    with open(first, "w") as handle:
        handle.write(f"* wiring of the extracted {cell} as the stage under test, each net's capacitance summed as if to ground\n")
        handle.write("\n".join(include_lines(ports, totals)) + "\n")
    with open(parameters, "w") as handle:
        handle.write(f"* wiring of each net of the extracted {cell}, summed as if to ground, under its extracted name\n")
        handle.write("\n".join(parameter_lines(totals)) + "\n")
    if following is not None:
        with open(following, "w") as handle:
            handle.write(f"* wiring of the extracted {cell} as the next stage, its input side while it samples\n")
            handle.write("\n".join(second) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5, 6):
        sys.exit("usage: python -m astpipe.wiring NETLIST INCLUDE PARAMETERS [CELL [NEXT_INCLUDE]]")
    netlist, first, parameters = sys.argv[1:4]
    cell = sys.argv[4] if len(sys.argv) > 4 else "mdac"
    following = sys.argv[5] if len(sys.argv) > 5 else None
    write(netlist, first, parameters, cell, following=following)

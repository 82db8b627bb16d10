import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOOSTER_NETS = ["shiftp", "shiftn", "gatep", "gaten", "shpp", "shpn", "gpp", "gpn"]

# each drawn cell with its amplifier's schematic and its own tables in the layout script
CELLS = {
    "mdac": {"ota": "OTA", "amplifier": "cells/ota.sp", "array": "ARRAY", "switches": "SWITCHES"},
    "mdac_quarter": {"ota": "OTA_QUARTER", "amplifier": "cells/ota_quarter.sp", "array": "ARRAY_QUARTER",
                     "switches": "SWITCHES_QUARTER"},
}

# the mdac puts the p-side summing node on the amplifier's inverting input
PORTS = {"inp": "sumn", "inn": "sump"}

# the mdac's switches outside the cmfb, less the side letter of their names
SWITCH_NAMES = ("xtop", "xrp", "xrn", "xrz", "xins", "xinf", "xfb")
CAPACITOR_GROUPS = {"A": "xcsp", "B": "xcfp", "C": "xcsn", "D": "xcfn"}


def layout_table(name):
    tree = ast.parse((ROOT / "layout/mdac.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [t.id for t in node.targets] == [name]:
            return ast.literal_eval(node.value)
    raise ValueError(f"layout/mdac.py has no {name} table")


def instances(path):
    """Instance lines of a schematic as name, terminals, model and parameters."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        terms = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        found[words[0]] = (terms[:-1], terms[-1].replace("sky130_fd_pr__", ""), params)
    if not found:
        raise ValueError(f"{path} has no devices")
    return found


def schematic_devices(path):
    devices = {}
    for name, (nets, model, params) in instances(path).items():
        nets = [PORTS.get(net, net) for net in nets]
        devices[name] = {"nets": nets, "model": model, "w": float(params["w"]), "l": float(params["l"])}
    return devices


def drawn_devices(table):
    devices = {}
    for name, model, w, l, drain, gate, source, body, row, position in table:
        if model == "pair":
            for side, (d, g) in zip("pn", zip(drain.split(), gate.split())):
                devices["xin" + side] = {"nets": [d, g, source, body], "model": "pfet_01v8_lvt",
                                         "w": float(w), "l": float(l)}
        elif model.startswith("cap"):
            devices[name] = {"nets": [drain, gate], "model": model, "w": float(w), "l": float(l)}
        else:
            devices[name] = {"nets": [drain, gate, source, body], "model": model, "w": float(w), "l": float(l)}
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_table_matches_schematic(cell):
    names = CELLS[cell]
    assert drawn_devices(layout_table(names["ota"])) == schematic_devices(names["amplifier"])


@pytest.mark.parametrize("cell", CELLS)
def test_switches_match_schematic(cell):
    drawn = layout_table(CELLS[cell]["switches"])
    assert set(drawn) == set(SWITCH_NAMES)
    seen = set()
    for name, (_, model, params) in instances(f"cells/{cell}.sp").items():
        kind = name[:-1]
        if kind not in SWITCH_NAMES:
            continue
        sizes = (float(params["w"]),) if model != "tgate" else (float(params["wn"]), float(params["wp"]))
        assert sizes == tuple(float(w) for w in drawn[kind]), name
        seen.add(kind)
    assert seen == set(SWITCH_NAMES)


@pytest.mark.parametrize("cell", CELLS)
def test_array_holds_the_schematic_units(cell):
    array = "".join(layout_table(CELLS[cell]["array"]))
    units = [name for name, (_, model, _) in instances(f"cells/{cell}.sp").items() if model == "cap_mim_m3_1"]
    for letter, group in CAPACITOR_GROUPS.items():
        assert array.count(letter) == len([name for name in units if name.startswith(group)]), group


@pytest.mark.parametrize("cell", CELLS)
def test_array_is_common_centroid(cell):
    array = layout_table(CELLS[cell]["array"])
    centre = (len(array) - 1) / 2
    for pair in ("AB", "CD"):
        spots = [(r, c) for r, line in enumerate(array) for c, letter in enumerate(line) if letter in pair]
        assert sum(r for r, _ in spots) / len(spots) == centre, pair
        assert sum(c for _, c in spots) / len(spots) == centre, pair


@pytest.mark.parametrize("cell", CELLS)
def test_every_position_has_its_mirror_twin(cell):
    table = layout_table(CELLS[cell]["ota"])
    placed = {(row, position): (model, w, l) for _, model, w, l, *_, row, position in table}
    for (row, position), size in placed.items():
        assert placed.get((row, -position)) == size, (row, position)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("net", BOOSTER_NETS)
def test_booster_nodes_stay_in_one_row(cell, net):
    rows = {entry[8] for entry in layout_table(CELLS[cell]["ota"]) if net in entry[4:8]}
    assert len(rows) == 1, (net, rows)

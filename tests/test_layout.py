import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOOSTER_NETS = ["shiftp", "shiftn", "gatep", "gaten", "shpp", "shpn", "gpp", "gpn"]

# the mdac puts the p-side summing node on the amplifier's inverting input
PORTS = {"inp": "sumn", "inn": "sump"}


def layout_table():
    tree = ast.parse((ROOT / "layout/mdac.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [t.id for t in node.targets] == ["OTA"]:
            return ast.literal_eval(node.value)
    raise ValueError("layout/mdac.py has no OTA table")


def schematic_devices():
    devices = {}
    for line in (ROOT / "cells/ota.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=") for word in words[6:])
        nets = [PORTS.get(net, net) for net in words[1:5]]
        devices[words[0]] = {"nets": nets, "model": words[5].replace("sky130_fd_pr__", ""),
                             "w": float(params["w"]), "l": float(params["l"])}
    if not devices:
        raise ValueError("cells/ota.sp has no devices")
    return devices


def drawn_devices():
    devices = {}
    for name, model, w, l, drain, gate, source, body, row, position in layout_table():
        if model == "pair":
            for side, (d, g) in zip("pn", zip(drain.split(), gate.split())):
                devices["xin" + side] = {"nets": [d, g, source, body], "model": "pfet_01v8_lvt",
                                         "w": float(w), "l": float(l)}
        else:
            devices[name] = {"nets": [drain, gate, source, body], "model": model, "w": float(w), "l": float(l)}
    return devices


def test_table_matches_schematic():
    assert drawn_devices() == schematic_devices()


def test_every_position_has_its_mirror_twin():
    placed = {(row, position): (model, w, l) for _, model, w, l, *_, row, position in layout_table()}
    for (row, position), size in placed.items():
        assert placed.get((row, -position)) == size, (row, position)


@pytest.mark.parametrize("net", BOOSTER_NETS)
def test_booster_nodes_stay_in_one_row(net):
    rows = {entry[8] for entry in layout_table() if net in entry[4:8]}
    assert len(rows) == 1, (net, rows)


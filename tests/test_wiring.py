import pytest

from astpipe import wiring

CASE = "tests/cases/wiring_mdac.spice"


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        name, node, ground, farads = line.split()
        assert ground == "0" and farads.endswith("f")
        assert node not in found, name
        found[node] = float(farads[:-1])
    return found


def test_nets_summed_as_if_to_ground():
    ports, totals = wiring.net_wiring(CASE)
    assert ports[:4] == ["inp", "inn", "outp", "outn"]
    femto = {net: round(c * 1e15, 6) for net, c in totals.items()}
    assert femto["sump"] == 42.5
    assert femto["outp"] == 24
    assert femto["cmfb"] == 5.5
    assert femto["xcmfb_topp"] == 4.5
    assert femto["vss"] == 69
    assert "comparator" not in femto and femto["inp"] == 1


def test_stage_names(tmp_path):
    wiring.write(CASE, tmp_path / "first.inc", tmp_path / "wiring.param")
    assert capacitors(tmp_path / "first.inc") == {
        "sump": 42.5, "botsp": 10, "xota.tail": 2.5, "o1p": 24, "cmfb": 5.5, "xcmfb.topp": 4.5,
        "xcmfb.botp": 7, "xcmfb.xsop.well": 12, "p1": 3, "inp": 1, "p1e": 1}


def test_parameters_under_extracted_names(tmp_path):
    path = tmp_path / "wiring.param"
    wiring.write(CASE, tmp_path / "first.inc", path)
    lines = path.read_text().splitlines()[1:]
    found = {}
    for line in lines:
        keyword, name, equals, farads = line.split()
        assert keyword == ".param" and equals == "=" and farads.endswith("f")
        found[name] = float(farads[:-1])
    assert found["wiring_xcmfb_xsop_well"] == 12 and found["wiring_sump"] == 42.5
    assert found["wiring_outp"] == 24 and "wiring_vss" not in found


def test_shared_ports_keep_their_names():
    assert wiring.bench_node("vcmi", ["vcmi"]) == "vcmi"
    assert wiring.bench_node("vdd", ["vdd"]) == "vdd"


@pytest.mark.parametrize("net", ["a_120_n40#", "w_n31_n98#", "bot_extra"])
def test_unlabelled_net_fails(net):
    with pytest.raises(ValueError):
        wiring.bench_node(net, ["inp"])


def test_unknown_port_fails(tmp_path):
    path = tmp_path / "mdac.spice"
    path.write_text(".subckt mdac inp trim vss\nC0 inp trim 1f\n.ends mdac\n")
    with pytest.raises(ValueError):
        wiring.write(path, tmp_path / "first.inc", tmp_path / "wiring.param")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring.net_wiring(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", [
    ".subckt ota inp inn\nC0 inp inn 1f\n.ends ota\n",
    ".subckt mdac inp inn vss\nX1 inp inn sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends mdac\n",
    ".subckt mdac inp inn vss\nC0 inp inn one\n.ends mdac\n",
    ".subckt mdac inp inn vss\nC0 inp inn\n.ends mdac\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "mdac.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        wiring.net_wiring(path)


def test_every_net_is_a_schematic_node():
    cells = {"mdac": {"nodes": {"inp", "sump", "cmfb"}, "instances": {"xota": "ota", "xcmfb": "cmfb"}},
             "ota": {"nodes": {"tail", "foldp"}, "instances": {}},
             "cmfb": {"nodes": {"topp"}, "instances": {"xsop": "tgate"}},
             "tgate": {"nodes": {"well"}, "instances": {}}}
    wiring.check_schematic(["inp", "sump", "xota_tail", "xcmfb_topp", "xcmfb_xsop_well", "vss"], ["inp", "vss"], cells)
    for net in ("sumq", "xota_trunk", "xeq_well", "xcmfb_xrcp_well", "xcmfb_xsop_gate"):
        with pytest.raises(ValueError):
            wiring.check_schematic([net], ["inp", "vss"], cells)


def test_schematic_cells_read_from_the_project():
    cells = wiring.schematic_cells()
    assert cells["mdac"]["instances"]["xota"] == "ota"
    assert cells["cmfb"]["instances"]["xsop"] == "tgate"
    assert {"sump", "botsp", "cmfb"} <= cells["mdac"]["nodes"]


def test_net_missing_from_the_schematic_fails(tmp_path):
    path = tmp_path / "mdac.spice"
    text = open(CASE).read().replace("Cw9 inp pse 1f", "Cw9 inp xota_spare 1f")
    path.write_text(text)
    first = tmp_path / "first.inc"
    first.write_text("* from an earlier layout\n")
    with pytest.raises(ValueError):
        wiring.write(path, first, tmp_path / "wiring.param")
    assert not first.exists()


def test_named_cell_checked_against_its_own_schematic(tmp_path):
    path = tmp_path / "mdac_quarter.spice"
    text = open(CASE).read().replace(".subckt mdac ", ".subckt mdac_quarter ").replace(".ends mdac", ".ends mdac_quarter")
    path.write_text(text.replace("Cw9 inp pse 1f", "Cw9 inp pse 1f\nCw10 xota_dsp1 vss 2f"))
    first = tmp_path / "quarter.inc"
    wiring.write(path, first, tmp_path / "wiring.param", cell="mdac_quarter")
    assert first.read_text().startswith("* wiring of the extracted mdac_quarter")
    assert capacitors(first)["xota.dsp1"] == 2
    with pytest.raises(ValueError):
        wiring.write(path, first, tmp_path / "wiring.param")


def test_next_stage_input_side(tmp_path):
    path = tmp_path / "mdac.spice"
    lines = [".subckt mdac inp inn outp outn vss"]
    for number, net in enumerate(wiring.NEXT):
        lines.append(f"Cw{number} {net} vss {number + 1}f")
    lines += ["Cw90 outp vss 30f", "Cw91 xota_tail vss 5f", ".ends mdac"]
    path.write_text("\n".join(lines) + "\n")
    cells = {"mdac": {"nodes": {"inp", "inn", "outp", "outn", "botsp", "botfp", "botsn", "botfn", "sump", "sumn"},
                      "instances": {"xota": "ota", "xinsp": "tgate", "xinfp": "tgate", "xinsn": "tgate", "xinfn": "tgate"}},
             "ota": {"nodes": {"tail"}, "instances": {}},
             "tgate": {"nodes": {"well"}, "instances": {}}}
    following = tmp_path / "next.inc"
    wiring.write(path, tmp_path / "first.inc", tmp_path / "wiring.param", cells=cells, following=following)
    found = capacitors(following)
    assert found["o1p"] == 1 and found["o1n"] == 2
    assert found["botsp2"] == 3 and found["sumn2"] == 8 and found["xinfn2.well"] == 12
    assert len(found) == len(wiring.NEXT)
    assert "o2p" not in found and "xota2.tail" not in found


def test_next_stage_needs_every_input_net(tmp_path):
    following = tmp_path / "next.inc"
    following.write_text("* from an earlier layout\n")
    with pytest.raises(ValueError):
        wiring.write(CASE, tmp_path / "first.inc", tmp_path / "wiring.param", following=following)
    assert not following.exists()

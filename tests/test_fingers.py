import pytest

from astpipe.fingers import fold, main

NETLIST = """.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=8.8 as=0.8 ps=4.4 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=1.6 ps=8.8 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=8.8 as=0.8
+ ps=4.4 w=4 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.15
X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=1.6 pd=8.8 as=0.8 ps=4.4 w=4 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
C0 a b 1e-15
.ends cell
"""


def instances(lines):
    return [line for line in lines if line[:1] in "xXcC"]


def test_parallel_fingers_fold_with_their_own_junctions():
    folded = instances(fold(NETLIST.splitlines(True)))
    assert folded[0] == ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 "
                         "ad=1.6 pd=8.8 as=0.8 ps=4.4 m=3")
    assert folded[1].endswith("ad=0.8 pd=4.4 as=0.8 ps=4.4 m=1")
    assert "pfet" in folded[2] and folded[2].endswith("m=1")


def test_capacitors_kept_and_shorted_dummies_dropped():
    folded = instances(fold(NETLIST.splitlines(True)))
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74" in folded
    assert not any(line.startswith("X6") for line in folded)
    assert "C0 a b 1e-15" in folded
    assert len(folded) == 5


def test_missing_junction_raises():
    with pytest.raises(ValueError, match="no ps"):
        fold(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=4 l=0.15\n"])


def test_garbled_transistor_raises():
    with pytest.raises(ValueError, match="terminals"):
        fold(["X0 a g vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15\n"])


def test_file_without_subcircuit_raises(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        main(str(source), str(tmp_path / "out.spice"))

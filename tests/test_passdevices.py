import pytest

from passdevices import NetlistError, pass_devices, subcircuits, total_current, vectors

# a schematic array: slices whose pass device sits inside, beside a bias device on the same supply
SCHEMATIC = """* schematic
.subckt slice vdd vss vg out xd xg ibp
XMf xd vg out vss sky130_fd_pr__nfet_05v0_nvt L=2 W=50 nf=5
XMb xd ibp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=2 ; gate on the bias, not a pass device
XMp out xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=40 mult=1
.ends slice
.subckt col_array vdd vss vg out xd xg ibp ibn
X1 vdd vss vg out xd xg ibp slice
X2 vdd vss vg out xd xg ibp slice
XMu xd pu vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50
XMx xd xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5
.ends
"""

# a flat extraction: fingers in both orientations, and a pfet on the pass gate that feeds another node
EXTRACTED = """* extracted
.subckt ssf_array vdd vss vg out xd xg ibp ibn
X0 vdd xg out vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=0.5
X1 kref kref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X2 out xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29
+ as=3.625 ps=25.29 w=25 l=0.5
X3 xd xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
.ends
"""


def test_the_pass_device_inside_each_slice_is_found():
    assert pass_devices(SCHEMATIC, "col_array") == ["x1.xmp", "x2.xmp"]


def test_fingers_of_a_flat_extraction_are_found_in_either_orientation():
    assert pass_devices(EXTRACTED, "ssf_array") == ["x0", "x2"]


def test_a_slice_whose_ports_are_named_otherwise_is_followed_by_position():
    netlist = """.subckt leg a b c
Mq1 c b a a sky130_fd_pr__pfet_g5v0d10v5
Xq c b a a sky130_fd_pr__pfet_g5v0d10v5
.ends
.subckt arr vdd out xg
X7 vdd xg out leg
X8 out xg vdd leg
.ends
"""
    # in X8 the leg's channel runs from out to vdd as well; only x-instances are devices of the kit
    assert pass_devices(netlist, "arr") == ["x7.xq", "x8.xq"]


def test_the_vectors_name_the_kits_inner_device():
    assert vectors(["x1.xmp", "x0"], "xdut.xopen.xcolarray") == [
        "@m.xdut.xopen.xcolarray.x1.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]",
        "@m.xdut.xopen.xcolarray.x0.msky130_fd_pr__pfet_g5v0d10v5[id]"]


@pytest.mark.parametrize("netlist, cell", [
    (SCHEMATIC, "ssf_array"),                                         # no such cell
    (SCHEMATIC.replace("XMp out xg", "XMp out xd"), "col_array"),     # no pass device left
    (SCHEMATIC.replace(".ends slice", ""), "col_array"),              # a subcircuit left open
    (SCHEMATIC.replace("X2 vdd vss vg out xd xg ibp slice", "X2 vdd vss vg out xd xg slice"), "col_array"),
    (SCHEMATIC.replace(".subckt col_array vdd vss vg out xd xg", ".subckt col_array vdd vss vg out xd"), "col_array"),
    ("+ w=1\n" + EXTRACTED, "ssf_array"),                              # a continuation with nothing before it
    (EXTRACTED + EXTRACTED, "ssf_array"),                              # defined twice
    ("", "ssf_array"),
])
def test_a_netlist_without_a_clear_answer_fails(netlist, cell):
    with pytest.raises(NetlistError):
        pass_devices(netlist, cell)


def test_subcircuits_keep_their_ports_without_parameters():
    assert subcircuits(".subckt a p q w=1 l = 2\nX1 p q b\n.ends\n.subckt b m n params: k=3\n.ends\n") == {
        "a": (["p", "q"], [["x1", "p", "q", "b"]]), "b": (["m", "n"], [])}


NAMES = ["@m.a.x0.m[id]", "@m.a.x2.m[id]"]


def test_total_current_sums_each_device_once():
    lines = ["ngspice 3 -> print @m.a.x0.m[id]", "@m.a.x0.m[id] = 2.681766e-07",
             "ngspice 4 -> print @m.a.x2.m[id]", "@m.a.x2.m[id] = 1.0e-06", "@m.b.x9.m[id] = 5e-3"]
    assert total_current(lines, NAMES) == pytest.approx(1.2681766e-6)


@pytest.mark.parametrize("lines", [
    ["@m.a.x0.m[id] = 2e-07"],                                        # one missing
    ["@m.a.x0.m[id] = 2e-07", "@m.a.x2.m[id] = 2e-07", "@m.a.x2.m[id] = 2e-07"],
    ["@m.a.x0.m[id] = 2e-07", "@m.a.x2.m[id] = nan"],
    ["@m.a.x0.m[id] = 2e-07", "@m.a.x2.m[id] = two"],
    ["@m.a.x0.m[id] = 2e-07", "@m.a.x2.m[id] = -3e-06"],              # conducting from the output to the supply
    ["Error: no such vector @m.a.x0.m[id]", "@m.a.x2.m[id] = 2e-07"],
    [],
])
def test_total_current_refuses_a_missing_or_garbled_answer(lines):
    with pytest.raises(NetlistError):
        total_current(lines, NAMES)

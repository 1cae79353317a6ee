# ============================================================================
# tests/test_control_cone.py  fan-in cone of the control netlist
# ============================================================================

import pytest

from synth.control_cone import ConeError, main, subcircuit

NETLIST = """* test netlist
.subckt control clk a b done x y z vdd vss
x1 a b vss vss vdd vdd n1 sky130_fd_sc_hd__and2_0
x2 clk n1 done vss vss vdd vdd x sky130_fd_sc_hd__dfrtp_1
x3 clk b done vss vss vdd vdd y sky130_fd_sc_hd__dfrtp_1
x4 x y vss vss vdd vdd z sky130_fd_sc_hd__or2_0
.ends control
"""


def instances(text):
    return [line.split()[0] for line in text.split("\n") if line.startswith("x")]


def ports(text):
    return next(line for line in text.split("\n") if line.startswith(".subckt")).split()[2:]


def test_cone_follows_inputs_through_other_cells():
    result = subcircuit(NETLIST, "cone", ["x"])
    assert instances(result) == ["x1", "x2"]
    assert ports(result) == ["clk", "a", "b", "done", "x", "vdd", "vss"]


def test_cone_of_a_late_output_holds_every_cell_before_it():
    assert instances(subcircuit(NETLIST, "cone", ["z"])) == ["x1", "x2", "x3", "x4"]


def test_cone_of_one_register_leaves_the_others_out():
    result = subcircuit(NETLIST, "cone", ["y"])
    assert instances(result) == ["x3"]
    assert "a" not in ports(result)


def test_connections_are_kept_as_they_are():
    line = next(l for l in subcircuit(NETLIST, "cone", ["x"]).split("\n") if l.startswith("x2"))
    assert line == "x2 clk n1 done vss vss vdd vdd x sky130_fd_sc_hd__dfrtp_1"


def test_unknown_output_fails():
    with pytest.raises(ConeError):
        subcircuit(NETLIST, "cone", ["w"])


def test_two_drivers_fail():
    text = NETLIST.replace("x y vss vss vdd vdd z", "x y vss vss vdd vdd x")
    with pytest.raises(ConeError):
        subcircuit(text, "cone", ["x"])


def test_garbled_line_fails():
    text = NETLIST.replace("x4 x y", "r4 x y")
    with pytest.raises(ConeError):
        subcircuit(text, "cone", ["z"])


def test_missing_ends_fails():
    with pytest.raises(ConeError):
        subcircuit(NETLIST.replace(".ends control", ""), "cone", ["x"])


def test_missing_file_exits_non_zero(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "cone", "x"]) != 0
    assert not (tmp_path / "out.spice").exists()

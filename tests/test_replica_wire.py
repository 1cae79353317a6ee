# ============================================================================
# tests/test_replica_wire.py  replica bitline wire against the drawn column
# ============================================================================

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPLICA = ROOT / "spice" / "replica.spice"
LOADS = ROOT / "build" / "layout" / "column_loads.spice"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def replica_wire(text):
    """Capacitance of cwire_rbl in farads."""
    match = re.search(r"^cwire_rbl\s+\S+\s+\S+\s+([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpn]?)(?=\s|$)", text, re.M)
    if match is None:
        raise ValueError("no cwire_rbl in the replica")
    return float(match.group(1)) * SCALE[match.group(2)]


def drawn_wire(text):
    """col_wire_bl of the column's extraction in farads."""
    match = re.search(r"^\.param\s+col_wire_bl\s*=\s*([0-9.eE+-]+)", text, re.M)
    if match is None:
        raise ValueError("no col_wire_bl in the column's loads")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# parsers
# ----------------------------------------------------------------------------
def test_replica_wire_parsed():
    assert replica_wire("xpre rbl\ncwire_rbl rbl vss 10.9f    $ wire\n") == pytest.approx(10.9e-15)


def test_replica_wire_in_farads():
    assert replica_wire("cwire_rbl rbl vss 1.09e-14\n") == pytest.approx(10.9e-15)


def test_drawn_wire_parsed():
    assert drawn_wire(".param col_wire_pch_b  = 4.8e-15\n.param col_wire_bl     = 1.0900e-14\n") \
        == pytest.approx(10.9e-15)


@pytest.mark.parametrize("text", ["", "cwire_rbl rbl vss\n", "cwire_bl rbl vss 10f\n", "cwire_rbl rbl vss 10.9x\n"])
def test_garbled_replica_fails(text):
    with pytest.raises(ValueError):
        replica_wire(text)


@pytest.mark.parametrize("text", ["", ".param col_wire_pch_b = 4.8e-15\n"])
def test_garbled_loads_fail(text):
    with pytest.raises(ValueError):
        drawn_wire(text)


# ----------------------------------------------------------------------------
# replica against the extraction
# ----------------------------------------------------------------------------
def test_replica_wire_follows_drawn_column():
    assert REPLICA.is_file(), f"{REPLICA} is missing"
    assert LOADS.is_file(), f"{LOADS} is missing"
    replica = replica_wire(REPLICA.read_text())
    drawn = drawn_wire(LOADS.read_text())
    assert abs(replica - drawn) <= 0.05 * drawn, \
        f"replica bitline wire {replica * 1e15:.2f} fF against the drawn {drawn * 1e15:.2f} fF"

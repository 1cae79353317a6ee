# ============================================================================
# test_loads.py  line loads follow the cell's flavours
# ============================================================================

import pathlib
import re

import pytest

from doe import cell

ROOT = pathlib.Path(__file__).resolve().parent.parent

# load device, file, the cell device whose gate or drain it stands for
LOADS = [
    ("xwl", "row_load.spice", "xm1"),
    ("xlc", "row_load.spice", "xm7"),
    ("xlcb", "row_load.spice", "xm6"),
    ("xaccess", "column_load.spice", "xm1"),
]


def model_of(text, device):
    match = re.search(rf"^{device}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise LookupError(f"no {device}")
    return match.group(1)


@pytest.mark.parametrize("load, name, device", LOADS)
def test_load_flavour_is_the_cells(load, name, device):
    _, devices = cell.read()
    text = (ROOT / "spice" / name).read_text()
    assert model_of(text, load) == devices[device][1]


def test_missing_device_fails():
    with pytest.raises(LookupError):
        model_of("xother a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "xwl")


def gate_widths(text, subckt, net):
    """Widths of the devices in a subcircuit whose gate is on net."""
    body = text[text.index(f".subckt {subckt} "):]
    body = body[: body.index(".ends")]
    widths = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xm") and words[2] == net:
            widths.append(float(re.search(r"\bw=([0-9.]+)", line).group(1)))
    return sorted(widths)


def test_column_gate_load_matches_the_sense_block():
    sense = (ROOT / "spice" / "sense.spice").read_text()
    load = (ROOT / "spice" / "column_load.spice").read_text()
    assert gate_widths(sense, "sense", "sae") == [0.64, 0.64]
    assert gate_widths(sense, "sense_stage", "en") == [0.42, 0.42]
    assert gate_widths(sense, "sense", "en") == [0.64]
    assert "w={columns*2*0.64}" in load
    assert "w={columns*0.42}" in load
    assert "w={columns*(0.42+0.64)}" in load


def test_gate_widths_of_a_missing_subcircuit_fail():
    with pytest.raises(ValueError):
        gate_widths("* nothing\n", "sense", "sae")

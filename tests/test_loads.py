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
    assert gate_widths(sense, "sense", "sae") == [0.42]
    assert gate_widths(sense, "sense_stage", "en") == [0.42, 0.42]
    assert gate_widths(sense, "sense", "sen") == [0.42, 0.42]
    assert "w={columns*0.42}" in load
    assert "w={columns*2*0.42}" in load


def test_gate_widths_of_a_missing_subcircuit_fail():
    with pytest.raises(ValueError):
        gate_widths("* nothing\n", "sense", "sae")


# ----------------------------------------------------------------------------
# sizes written as numbers beside their parameters
# ----------------------------------------------------------------------------
def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line):
                found[name] = float(number)
    return found


def device(text, subckt, name):
    """w, l, ad, as, pd and ps of one device, continuation lines included."""
    body = text[text.index(f".subckt {subckt} "):]
    body = body[: body.index(".ends")].replace("\n+", " ")
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            return {key: float(value) for key, value in
                    re.findall(r"\b(w|l|ad|as|pd|ps)=([0-9.eE+-]+)", " ".join(words))}
    raise LookupError(f"no {name} in {subckt}")


def diffusions(width, inner=()):
    """ad, as, pd, ps of a device with 0.29 um diffusions, 0.15 um on the
    sides named in inner (drain 'd', source 's') between stacked gates."""
    area = {side: (0.15 if side in inner else 0.29) * width for side in "ds"}
    perimeter = {side: (0.3 if side in inner else 2 * width + 0.58) for side in "ds"}
    return {"ad": area["d"], "as": area["s"], "pd": perimeter["d"], "ps": perimeter["s"]}


# file, subcircuit, device, width parameter, length parameter, stacked sides
SIZED = [("sram7t.spice", "sram7t", f"xm{k}", f"cell_w{k}", f"cell_l{k}", ()) for k in range(1, 8)] + [
    ("precharge_write.spice", "precharge_write", "xm1", "col_w_pre", "col_l_pre", ()),
    ("precharge_write.spice", "precharge_write", "xm2", "col_w_inv_p", "col_l_inv", ()),
    ("precharge_write.spice", "precharge_write", "xm3", "col_w_inv_n", "col_l_inv", ()),
    ("precharge_write.spice", "precharge_write", "xm4", "col_w_inv_p", "col_l_inv", ()),
    ("precharge_write.spice", "precharge_write", "xm5", "col_w_inv_n", "col_l_inv", ()),
    ("precharge_write.spice", "precharge_write", "xm6", "col_w_wn", "col_l_wn", ("s",)),
    ("precharge_write.spice", "precharge_write", "xm7", "col_w_wn", "col_l_wn", ("d",)),
    ("precharge_write.spice", "precharge_write", "xm8", "col_w_wp", "col_l_wp", ("s",)),
    ("precharge_write.spice", "precharge_write", "xm9", "col_w_wp", "col_l_wp", ("d",)),
    ("row_driver.spice", "row_stage", "xm2", "row_w_enable_p", "row_l_enable", ()),
    ("row_driver.spice", "row_stage", "xm3", "row_w_enable_n", "row_l_enable", ()),
    ("row_driver.spice", "row_stage", "xm8", "row_w_cut_p", "row_l_cut", ()),
    ("row_driver.spice", "row_stage", "xm9", "row_w_cut_n", "row_l_cut", ()),
]


# The drawn column's blocks carry the diffusions of their drawing, which LVS
# and the extraction hold, so only their width and length are compared here.
DRAWN = {"sram7t.spice", "precharge_write.spice"}


@pytest.mark.parametrize("name, subckt, dev, width, length, inner", SIZED)
def test_device_sizes_equal_their_parameters(name, subckt, dev, width, length, inner):
    text = (ROOT / "spice" / name).read_text()
    values = parameters(text)
    found = device(text, subckt, dev)
    expected = {"w": values[width], "l": values[length]}
    if name in DRAWN:
        found = {key: found[key] for key in expected}
    else:
        expected.update(diffusions(values[width], inner))
    assert found == pytest.approx(expected, abs=1e-9)


def test_a_size_off_its_parameter_fails():
    text = (ROOT / "spice" / "sram7t.spice").read_text().replace(
        "xm3 qb q vss vss    sky130_fd_pr__nfet_01v8 w=1.5 ", "xm3 qb q vss vss    sky130_fd_pr__nfet_01v8 w=0.75 ")
    found = device(text, "sram7t", "xm3")
    assert found["w"] != pytest.approx(parameters(text)["cell_w3"])


def test_a_missing_device_fails():
    with pytest.raises(LookupError):
        device((ROOT / "spice" / "sram7t.spice").read_text(), "sram7t", "xm9")

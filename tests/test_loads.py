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

# ============================================================================
# doe/cell.py  bit cell variants by threshold flavour
# ============================================================================

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "sram7t.spice"

DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7")
BASES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
LVT = "_lvt"

_DEVICE = re.compile(r"^(xm[1-7])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
_SIZE = re.compile(r"(cell_[wl][1-7])\s*=\s*([0-9.eE+-]+)")
SIZES = tuple(f"cell_{kind}{k}" for k in range(1, 8) for kind in "wl")


class CellError(Exception):
    pass


def read(path=None):
    """Returns (lines, {device: (line index, model)}) of the sram7t subcircuit."""
    path = pathlib.Path(path or CELL)
    if not path.is_file():
        raise CellError(f"no cell netlist {path}")
    lines = path.read_text().split("\n")
    devices = {}
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "sram7t":
            inside = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        match = _DEVICE.match(line.strip()) if inside else None
        if match:
            name = match.group(1).lower()
            if name in devices:
                raise CellError(f"{path}: {name} appears twice")
            devices[name] = (index, match.group(6))
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise CellError(f"{path}: no {', '.join(missing)} in subcircuit sram7t")
    return lines, devices


def sizes(path=None):
    """Global size parameters of the cell (um), from the .param lines."""
    path = pathlib.Path(path or CELL)
    if not path.is_file():
        raise CellError(f"no cell netlist {path}")
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, number in _SIZE.findall(line):
                try:
                    found[name] = float(number)
                except ValueError:
                    raise CellError(f"{path}: {name} is not a number") from None
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise CellError(f"{path}: no {', '.join(missing)}")
    return found


def parameters(values):
    """.param lines that set the cell's sizes."""
    return "\n".join(f".param cell_w{k}={values[f'cell_w{k}']:.6g} cell_l{k}={values[f'cell_l{k}']:.6g}"
                     for k in range(1, 8))


def flavour_of(model):
    """0 for the standard device, 1 for its low-threshold variant."""
    for base in BASES:
        if model == base:
            return 0
        if model == base + LVT:
            return 1
    raise CellError(f"unknown device {model}")


def flavours(path=None):
    _, devices = read(path)
    return tuple(flavour_of(devices[name][1]) for name in DEVICES)


def model_for(model, level):
    base = model[:-len(LVT)] if model.endswith(LVT) else model
    if base not in BASES:
        raise CellError(f"unknown device {model}")
    return base + (LVT if level else "")


def code(levels):
    return "".join(str(int(level)) for level in levels)


def variant(levels, name=None, path=None):
    """Subcircuit text of the cell with transistor k at levels[k-1], without
    the size parameters, so that several variants share one set of them."""
    if len(levels) != len(DEVICES) or any(level not in (0, 1) for level in levels):
        raise CellError(f"levels {levels} are not seven 0/1 values")
    lines, devices = read(path)
    lines = list(lines)
    for name_, level in zip(DEVICES, levels):
        index, model = devices[name_]
        lines[index] = lines[index].replace(model, model_for(model, level), 1)
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "sram7t"])
    stop = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"])
    text = "\n".join(line for line in lines[start:stop + 1] if line.strip() and not line.lstrip().startswith("*"))
    subckt = name or f"sram7t_{code(levels)}"
    return re.sub(r"(\.subckt\s+)sram7t\b", r"\g<1>" + subckt, text).replace(
        ".ends sram7t", f".ends {subckt}")


def set_flavours(levels, path=None):
    """Rewrites the cell file in place with transistor k at levels[k-1]."""
    path = pathlib.Path(path or CELL)
    lines, devices = read(path)
    for name, level in zip(DEVICES, levels):
        index, model = devices[name]
        lines[index] = lines[index].replace(model, model_for(model, level), 1)
    path.write_text("\n".join(lines))

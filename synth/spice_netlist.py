# ============================================================================
# synth/spice_netlist.py  Yosys JSON netlist to a SPICE subcircuit
# ============================================================================
"""Writes a mapped Yosys netlist as one SPICE subcircuit of kit cells.

    python3 synth/spice_netlist.py build/control/control.json \\
        build/control/control.spice [--top control] [--cells FILE]

The subcircuit's ports follow the module's port order, a bus bit by bit with
its index appended (addr0 ... addr3), then vdd and vss. Each instance follows
the port order of its .subckt line in the cell library, with VPWR and VPB on
vdd and VGND and VNB on vss.
"""

import argparse
import json
import os
import pathlib
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
LINE_LIMIT = 78


class NetlistError(Exception):
    pass


def default_cells():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (pathlib.Path(pdk_root)
            / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------
def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, continuations joined."""
    pins = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def bit_names(name, info):
    """Names of a wire's bits, lowest index first as stored by Yosys."""
    bits = info["bits"]
    if len(bits) == 1 and "offset" not in info:
        return [clean(name)]
    offset = info.get("offset", 0)
    width = len(bits)
    if width == 1:
        return [clean(name)] if offset == 0 and not info.get("upto") else \
            [f"{clean(name)}{offset}"]
    if info.get("upto"):
        return [f"{clean(name)}{offset + width - 1 - i}" for i in range(width)]
    return [f"{clean(name)}{offset + i}" for i in range(width)]


def net_of(bit, names):
    if isinstance(bit, str):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        raise NetlistError(f"undefined constant bit '{bit}'")
    return names[bit]


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def choose_top(design, top):
    modules = design.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    if top is None:
        # Yosys writes attribute values as binary strings
        tops = [n for n, m in modules.items()
                if "1" in str(m.get("attributes", {}).get("top", ""))]
        if len(tops) != 1:
            raise NetlistError("no single top module; name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module '{top}' not in the JSON netlist")
    return top, modules[top]


def convert(design, cell_pins, top=None, source="netlist"):
    top, module = choose_top(design, top)
    ports = module.get("ports")
    cells = module.get("cells")
    if not isinstance(ports, dict) or not isinstance(cells, dict):
        raise NetlistError(f"module '{top}' has no ports or cells")

    # port nets
    names = {}
    port_nodes = []
    for name, info in ports.items():
        if name in ("vdd", "vss"):
            raise NetlistError(f"port '{name}' clashes with a supply")
        for bit, node in zip(info["bits"], bit_names(name, info)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {node} is tied to constant "
                                   f"'{bit}'; map constants to tie cells")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one "
                                   f"net; insert a buffer")
            names[bit] = node
            port_nodes.append(node)
    used = set(port_nodes) | {"vdd", "vss"}

    # internal nets, public names first
    netnames = module.get("netnames", {})
    ordered = sorted(netnames.items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in ordered:
        for bit, node in zip(info["bits"], bit_names(name, info)):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0) or node in used:
                continue
            names[bit] = node
            used.add(node)

    # instances
    lines = []
    instance_names = set()
    for index, (name, cell) in enumerate(cells.items()):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell type '{kind}' of '{name}' is not in "
                               f"the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"pin {pin} of '{name}' is not a pin "
                                   f"of {kind}")
        label = f"x{clean(name)}" if not (cell.get("hide_name", 0)
                                          or name.startswith("$")) else ""
        if not label or label in instance_names:
            label = f"x{index + 1}"
            while label in instance_names:
                label += "_"
        instance_names.add(label)

        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) == "output":
                    nodes.append(f"{label}_{pin.lower()}_open")
                    continue
                raise NetlistError(f"input {pin} of '{name}' is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of '{name}' is {len(bits)} "
                                   f"bits wide")
            bit = bits[0]
            if not isinstance(bit, str) and bit not in names:
                names[bit] = f"n{bit}"
                used.add(names[bit])
            nodes.append(net_of(bit, names))
        lines.append(wrap([label] + nodes + [kind]))

    header = [f"* generated by synth/spice_netlist.py from {source}, "
              f"do not edit", ""]
    body = [wrap([".subckt", top] + port_nodes + ["vdd", "vss"])]
    return "\n".join(header + body + lines + [f".ends {top}", ""])


def wrap(words):
    lines = []
    line = words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_LIMIT:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the top)")
    parser.add_argument("--cells", default=None,
                        help="SPICE cell library (default: sky130_fd_sc_hd)")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        pins = read_cell_pins(args.cells or default_cells())
        text = convert(design, pins, args.top,
                       source=pathlib.Path(args.json).name)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.spice)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# synth/energy_netlist.py  top level with each part on its own supply
# ============================================================================
"""Types a copy of the sram16x16 top level in which every block, buffer and
the decoder's rows draw from supplies of their own, for the energy split.
``python3 -m synth.energy_netlist CELLS > sram16x16_split.spice`` takes the
decoder from the block netlist CELLS."""

import re
import sys

from synth import top_netlist

# supply of each part, in the order of the subcircuit's ports
SUPPLIES = {
    "control": "vdd_control",
    "en_buffer": "vdd_en",
    "wen_buffer": "vdd_wen",
    "pch_b_buffer": "vdd_pch_b",
    "decoder": "vdd_decoder",
    "rows": "vdd_rows",
    "replica": "vdd_replica",
    "replica_vdda": "vdda_replica",
    "columns": "vdd_columns",
    "columns_vdda": "vdda_columns",
}

# instance, its pins on the shared supply, the same pins in the copy
PINS = [
    (r"xcontrol\b", "vdd vss control", "vdd_control vss control"),
    (r"xbuf_en\b", "vss vss vdd vdd en", "vss vss vdd_en vdd_en en"),
    (r"xbuf_wen\b", "vss vss vdd vdd wen", "vss vss vdd_wen vdd_wen wen"),
    (r"xbuf_pch\b", "vss vss vdd vdd pch_b", "vss vss vdd_pch_b vdd_pch_b pch_b"),
    (r"xdecoder\b", "vdd vss decoder", "vdd_decoder vdd_rows vss decoder_split"),
    (r"xreplica\b", "vdd vdda vss replica", "vdd_replica vdda_replica vss replica"),
    (r"xcol\d+\b", "vdd vdda vss column", "vdd_columns vdda_columns vss column"),
]


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# decoder with its rows apart
# ----------------------------------------------------------------------------
def decoder_split(cells_text):
    """The decoder subcircuit of the block netlist as decoder_split, whose
    row stages sit on a port of their own, vdd_rows, after vdd."""
    match = re.search(r"^\.subckt decoder\s.*?^\.ends\b[^\n]*", cells_text, re.M | re.S | re.I)
    if match is None:
        raise NetlistError("the block netlist holds no decoder")
    text = match.group(0)
    header = re.match(r"\.subckt decoder\s((?:.*\n\+.*)*.*)", text, re.I)
    ports = header.group(1).replace("\n+", " ").split()
    if ports[-2:] != ["vdd", "vss"]:
        raise NetlistError(f"the decoder's last ports are {ports[-2:]}, not vdd vss")
    body = text[header.end():]
    rows, count = re.subn(r"\bvdd vss row_stage\b", "vdd_rows vss row_stage", body)
    if count == 0:
        raise NetlistError("the decoder holds no row_stage on vdd")
    rows = re.sub(r"^\.ends\b.*\Z", ".ends decoder_split", rows, flags=re.M)
    ports = ports[:-1] + ["vdd_rows", "vss"]
    return f".subckt decoder_split {' '.join(ports)}{rows}\n"


# ----------------------------------------------------------------------------
# top level
# ----------------------------------------------------------------------------
def join_continuations(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_top(top_text):
    """The top level as sram16x16_split, with one supply port per part."""
    lines = join_continuations(top_text)
    found = {pattern: 0 for pattern, _, _ in PINS}
    out = []
    for line in lines:
        if not out and not line.startswith(".subckt"):
            continue
        if re.match(r"\.subckt sram16x16\b", line, re.I):
            if not line.endswith(" vdd vdda vss"):
                raise NetlistError("the top level's ports do not end in vdd vdda vss")
            line = line[:-len(" vdd vdda vss")].replace("sram16x16", "sram16x16_split", 1)
            line += " " + " ".join(SUPPLIES.values()) + " vss"
        elif re.match(r"\.ends\b", line, re.I):
            line = ".ends sram16x16_split"
        else:
            for pattern, pins, split in PINS:
                if re.match(pattern, line):
                    line, count = re.subn(rf"(?<= ){pins}(?= |$)", split, line)
                    if count != 1:
                        raise NetlistError(f"{line.split()[0]} does not hold '{pins}' once")
                    found[pattern] += 1
        if re.search(r"\bvdda?\b", line) and not line.startswith("*"):
            raise NetlistError(f"left on the shared supply: {line[:60]}")
        out.append(line)
    missing = [pattern for pattern, count in found.items() if count == 0]
    if missing:
        raise NetlistError(f"the top level has no instance matching {', '.join(missing)}")
    return "\n".join(out) + "\n"


def netlist(cells_text, top_text=None):
    top_text = top_netlist.netlist() if top_text is None else top_text
    return "\n".join(["* sram16x16_split: top level with a supply for each part",
                      decoder_split(cells_text), split_top(top_text)])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m synth.energy_netlist CELLS")
    try:
        with open(sys.argv[1]) as cells:
            print(netlist(cells.read()), end="")
    except (OSError, NetlistError) as error:
        sys.exit(f"energy_netlist: {error}")

# ============================================================================
# measure/energy_split.py  read energy of each part, whole macro
# ============================================================================
"""The energy_split bench's command, ``python3 -m measure.energy_split``.
The read of zeros of read_energy runs on a copy of the top level that
synth/energy_netlist.py types with each part on a supply of its own."""

import os
import pathlib
import re

from measure.model import BENCHES, expand, kit_cells, simulate, standard_cells
from measure.read_energy import window
from measure.waveforms import MeasureError, expectations, integral, load, main
from synth import energy_netlist

def energies(wave, start, stop, vdd):
    """Energy drawn from each part's supply between start and stop, in
    joules, and their total. ngspice gives a source's current flowing into
    its positive terminal, so current drawn by the macro is negative."""
    missing = [supply for supply in energy_netlist.SUPPLIES.values() if f"i({supply})" not in wave]
    if missing:
        raise MeasureError(f"energy_split.dat lacks the current of {', '.join(missing)}")
    parts = {}
    for part, supply in energy_netlist.SUPPLIES.items():
        drawn = -wave[f"i({supply})"]
        parts[part] = integral(wave["time"], drawn, start, stop, f"window of {supply}") * vdd
    parts["total"] = sum(parts.values())
    return parts


def schematic_probes(deck_text, cells_text):
    """The stimulus names each cell's qr as the drawn column's flat
    extraction does (x5_qr). With the column's schematic in the block
    netlist, the probes are given its hierarchical names (x5.qr)."""
    column = re.search(r"^\.subckt column\s.*?^\.ends", cells_text, re.M | re.S | re.I)
    if column is None:
        raise MeasureError("the block netlist holds no column")
    if re.search(r"\bx0_qr\b", column.group(0)):
        return deck_text
    return re.sub(r"\b(xmem\.xcol\d+)\.x(\d+)_qr\b", r"\1.x\2.qr", deck_text)


def measure(folder, vdd):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells_text = pathlib.Path(netlist).read_text()

    # split copy of the top level, after the blocks
    try:
        split = energy_netlist.netlist(cells_text)
    except energy_netlist.NetlistError as error:
        raise MeasureError(str(error)) from None
    run = folder / "split"
    run.mkdir(parents=True, exist_ok=True)
    (run / "sram16x16_split.spice").write_text(split)
    blocks = folder / "blocks_split.spice"
    blocks.write_text(f".include {netlist}\n.include {run / 'sram16x16_split.spice'}\n")

    deck = run / "energy_split.sp"
    deck.write_text(schematic_probes(expand(BENCHES / "energy_split.sp"), cells_text) + "\n")
    cells = kit_cells(cells_text, standard_cells() / "spice/sky130_fd_sc_hd.spice")
    simulate(deck, run, header, blocks, cells)
    start, stop = window(expectations("read_energy"))
    parts = energies(load(run / "energy_split.dat"), start, stop, vdd)
    return {f"{part}_fj": value * 1e15 for part, value in parts.items()}


if __name__ == "__main__":
    main(measure)

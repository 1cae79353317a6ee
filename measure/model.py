# ============================================================================
# measure/model.py  model parameters from block runs, and its access error
# ============================================================================
"""Run as the model bench's command at one corner:

    python3 -m measure.model

It simulates the row side (benches/model_rows.sp) and the read slice with the
drawn column (benches/model_read.sp) through signoff's header and netlist,
writes the model's parameter file, runs the model in Icarus on the read
sequence of the read_access bench, runs that bench's read on the whole macro,
and prints the model's access time against the transistors'."""

import os
import pathlib
import re
import subprocess
import sys

from measure import read_access
from measure.waveforms import MeasureError, crossing, expectations, load, main

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# kit cells that the decks instance besides the listed blocks' own
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8",
             "sky130_fd_sc_hd__dfxtp_1"]

# model parameters in the order of the parameter file
PARAMETERS = ["t_clk_wl", "t_wl_sae", "t_sae_dout_rise", "t_sae_dout_fall",
              "t_wl_done_write", "t_done_wl", "t_pch_done"]


# ----------------------------------------------------------------------------
# timing
# ----------------------------------------------------------------------------
def delay(wave, start_signal, start_edge, end_signal, end_edge, after, before, vdd):
    """From start_signal's first 50% crossing after `after` to end_signal's
    first 50% crossing after that, both before `before`. Returns
    (seconds, time of the second crossing)."""
    time = wave["time"]
    start = crossing(time, wave[start_signal], vdd / 2, start_edge, after, before)
    if start is None:
        raise MeasureError(f"{start_signal} has no {start_edge} between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    end = crossing(time, wave[end_signal], vdd / 2, end_edge, start, before)
    if end is None:
        raise MeasureError(f"{end_signal} has no {end_edge} after {start_signal}'s at {start * 1e9:.2f} ns")
    return end - start, end


def require(wave, names, what):
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"{what} lacks {', '.join(missing)}")


def accesses(expected, operation):
    """(edge, row) of each access of one kind, in seconds."""
    return [(edge * 1e-9, row) for edge, (kind, row, _) in zip(expected["edges_ns"], expected["cycles"])
            if kind == operation]


def row_side(wave, expected, vdd):
    """Clock to wordline, the stop and restore of a read, and the write
    timer, from the row-side run."""
    period = expected["period_ns"] * 1e-9
    reads, writes = accesses(expected, "R"), accesses(expected, "W")
    if not reads or not writes:
        raise MeasureError("the row-side run needs a read and a write")
    edge, row = reads[0]
    require(wave, ["clk", f"wl{row}", "done", "pch_b"], "the row-side run")
    clock_to_line = read_access.clock_to_wordline(wave, edge, row, period, vdd)
    stop, done_fall_from = delay(wave, "done", "rise", f"wl{row}", "fall", edge, edge + period, vdd)
    restore, _ = delay(wave, "pch_b", "fall", "done", "fall", done_fall_from, edge + period, vdd)

    edge, row = writes[0]
    require(wave, [f"wl{row}"], "the row-side run")
    timer, _ = delay(wave, f"wl{row}", "rise", "done", "rise", edge, edge + period, vdd)
    return {"t_clk_wl": clock_to_line, "t_done_wl": stop, "t_pch_done": restore, "t_wl_done_write": timer}


def read_path(wave, expected, vdd):
    """Wordline to sae, and sae to dout in a read of 1 and a read of 0,
    from the read slice. The reads must return 1 and then 0 on bit 0."""
    period = expected["period_ns"] * 1e-9
    reads = accesses(expected, "R")
    words = [s["word"] & 1 for s in expected["samples"] if s["what"].startswith("read")]
    if sorted(words) != [0, 1] or len(reads) != 2:
        raise MeasureError("the read slice needs one read of 1 and one of 0")
    figures = {"t_wl_sae": 0.0}
    for (edge, row), bit in zip(reads, words):
        require(wave, [f"wl{row}", "sae", "dout0"], "the read slice")
        line_to_sense, sense = delay(wave, f"wl{row}", "rise", "sae", "rise", edge, edge + period, vdd)
        edge_name = "rise" if bit else "fall"
        to_dout = crossing(wave["time"], wave["dout0"], vdd / 2, edge_name, sense, edge + period)
        if to_dout is None:
            raise MeasureError(f"dout0 has no {edge_name} after sae at {sense * 1e9:.2f} ns")
        figures["t_wl_sae"] = max(figures["t_wl_sae"], line_to_sense)
        figures[f"t_sae_dout_{edge_name}"] = to_dout - sense
    return figures


# ----------------------------------------------------------------------------
# parameter file and the model's read
# ----------------------------------------------------------------------------
def write_parameters(figures, path, corner):
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    lines = [f"# sram16x16 model parameters at {corner}, ns, written by measure/model.py from block runs"]
    lines += [f"{name:<16} {figures[name] * 1e9:.4f}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_access(log_text):
    """Largest access time that the model's read sequence printed, in
    seconds. The sequence reads twice, so exactly two lines are expected."""
    found = re.findall(r"^access_ns = (\S+)\s*$", log_text, re.M)
    if len(found) != 2:
        raise MeasureError(f"the model's read printed {len(found)} access times, not 2")
    try:
        times = [float(text) * 1e-9 for text in found]
    except ValueError:
        raise MeasureError(f"unreadable access time in {found}") from None
    if any(not t > 0 for t in times):
        raise MeasureError(f"access times {found} are not positive")
    return max(times)


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError("the transistors' access time is not positive")
    return abs(model - transistors) / transistors * 100


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def standard_cells():
    """The kit's sky130_fd_sc_hd folder."""
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


def kit_cells(netlist_text, kit_file):
    """The kit's subcircuits of KIT_CELLS that the netlist does not hold."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    text = pathlib.Path(kit_file).read_text()
    cells = []
    for name in KIT_CELLS:
        if name in defined:
            continue
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends", text, re.M | re.S)
        if match is None:
            raise MeasureError(f"{kit_file} has no {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def expand(path, seen=()):
    """Deck text with every relative .include of a project file inlined."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            lines.append(f"* {line.strip()}")
            lines.append(expand(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(deck, folder, header, netlist, cells):
    """Runs one deck in its own folder after signoff's header, the listed
    blocks and the kit cells, with the deck's own title line first."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = expand(deck).partition("\n")
    (folder / "kit_cells.spice").write_text(cells)
    text = "\n".join([title, f".include {header}", f".include {netlist}", ".include kit_cells.spice", body])
    (folder / "run.sp").write_text(text + "\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", log_text, re.M | re.I):
        raise MeasureError(f"ngspice failed on {deck.name}, see {folder / 'run.log'}")


def run_model(parameters, folder):
    kit = standard_cells() / "verilog"
    binary = folder / "read_access.vvp"
    (folder / "model.log").unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary),
                       str(ROOT / "model/read_access_tb.sv"), str(ROOT / "model/sram16x16.sv"),
                       str(ROOT / "rtl/control.sv"), str(kit / "primitives.v"), "-l", str(kit / "sky130_fd_sc_hd.v")]
    for command in (compile_command, ["vvp", "-n", str(binary), f"+params={parameters}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(folder / "model.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} failed, see {folder / 'model.log'}")
    return model_access((folder / "model.log").read_text())


def measure(folder, vdd):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells = kit_cells(pathlib.Path(netlist).read_text(), standard_cells() / "spice/sky130_fd_sc_hd.spice")

    # block runs
    simulate(BENCHES / "model_rows.sp", folder / "rows", header, netlist, cells)
    figures = row_side(load(folder / "rows/model_rows.dat"), expectations("model_rows"), vdd)
    simulate(BENCHES / "model_read.sp", folder / "read", header, netlist, cells)
    figures.update(read_path(load(folder / "read/model_read.dat"), expectations("model_read"), vdd))

    # model
    parameters = folder / "sram16x16.params"
    write_parameters(figures, parameters, os.environ.get("SIGNOFF_CORNER", "?"))
    model = run_model(parameters, folder)

    # whole macro
    simulate(BENCHES / "read_access.sp", folder / "macro", header, netlist, cells)
    transistors = read_access.measure(folder / "macro", vdd)["t_access_ns"] * 1e-9

    result = {"access_error_pct": error_pct(model, transistors),
              "model_access_ns": model * 1e9, "transistor_access_ns": transistors * 1e9}
    result.update({f"{name}_ns": figures[name] * 1e9 for name in PARAMETERS})
    return result


if __name__ == "__main__":
    main(measure)

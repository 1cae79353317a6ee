# ============================================================================
# tests/logic/run.py  logic bench and reset test of sram16x16 in Icarus
# ============================================================================
"""Compiles the model (model/sram16x16.sv) around the control
(rtl/control.sv) with each of the two benches in Icarus, runs them on
tests/cases/logic.params and prints their figures:

    failures = N          failed checks of the self-checking bench
    unknown_outputs = N   output bits unknown after reset

    python3 tests/logic/run.py [FOLDER]

The builds and logs go to FOLDER, else $SIGNOFF_DIR, else build/logic.
Exits non-zero, printing no figure, when a compilation or a simulation
fails or a result line is missing or garbled.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMS = ROOT / "tests" / "cases" / "logic.params"
DESIGN = [ROOT / "rtl" / "control.sv", ROOT / "model" / "sram16x16.sv"]
# top module, its file and the figure that it prints
BENCHES = [("logic_bench", ROOT / "tests" / "logic" / "bench.sv", "failures"),
           ("reset_test", ROOT / "tests" / "logic" / "reset_test.sv", "unknown_outputs")]


class RunError(Exception):
    pass


def cell_models():
    """The kit's functional models of the standard cells that the control
    instantiates, read as libraries so that only the used cells elaborate."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise RunError(f"no cell models {', '.join(missing)}")
    return files


def result(text, name):
    """The count N of the one line 'NAME = N' in a simulation's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise RunError(f"{len(lines)} result lines of {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise RunError(f"garbled result line: {lines[0]}")
    return int(match.group(1))


def execute(command, log, folder):
    """Runs command in folder with its output in log; its output, or
    RunError when it cannot start or exits non-zero."""
    env = {**os.environ, "TMPDIR": "/tmp"}
    try:
        done = subprocess.run([str(c) for c in command], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"cannot run {command[0]}: {error}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise RunError(f"{command[0]} exited {done.returncode}, see {log}")
    return done.stdout


def compile(folder, top, bench):
    """Compiles the design under the bench whose top module is top; the
    simulation image."""
    libraries = [arg for f in cell_models() for arg in ("-l", f)]
    image = folder / f"{top}.vvp"
    execute(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", image,
             *libraries, *DESIGN, bench], folder / f"{top}.compile.log", folder)
    return image


def simulate(folder, top, bench, name, params=PARAMS):
    """Compiles and runs one bench; the figure that it prints."""
    image = compile(folder, top, bench)
    output = execute(["vvp", "-n", image, f"+params={params}"], folder / f"{top}.log", folder)
    return result(output, name)


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(name, simulate(folder.resolve(), top, bench, name)) for top, bench, name in BENCHES]
    except RunError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ============================================================================
# benches/stimulus.py  input waveforms and array states of the macro benches
# ============================================================================
"""Types out benches/stimulus/BENCH.spice and BENCH.json for the whole-macro
benches: PWL sources into sky130_fd_sc_hd__buf_2 drivers on their own supply
(vdrv), the dout loads, and .ic lines for the array. The JSON holds what the
bench's post script needs: sample times and the words expected there.

    python3 benches/stimulus.py benches/stimulus
"""

import json
import pathlib
import sys

WORDS = 16
BITS = 16
PERIOD = 10.0        # ns
FIRST_EDGE = 10.0    # ns, first rising clock edge
SETUP = 0.5          # ns, inputs change this long before an edge
EDGE = 0.1           # ns, 0-100% source edge ahead of each driver
RESET_END = 3.0      # ns, rst_n rises here
SAMPLE = 9.0         # ns after an edge, where dout is read
DECODER_PERIOD = 7.0 # ns, decoder bench only

# Benches that start from .ic and measure one or two accesses ramp their
# supplies within 1 ns, release the reset once the precharge has restored
# the bitlines and clock the first access with no idle cycle before it.
SHORT_RESET_END = 1.5
SHORT_FIRST_EDGE = 4.0

# ---------------------------------------------------------------------------
# bench sequences: (operation, address, word), operation W, R or idle (-)
# ---------------------------------------------------------------------------
PATTERN = [(0, 0x5A5A), (5, 0xA5A5), (10, 0xFFFF), (15, 0x0000)]


def address_circuit(count=WORDS, start=0):
    """Eulerian circuit over every ordered address change (a, b), a != b,
    found by Hierholzer's method; count * (count - 1) + 1 addresses."""
    unused = {a: [b for b in range(count - 1, -1, -1) if b != a] for a in range(count)}
    stack, circuit = [start], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


CIRCUIT = address_circuit()
HALF = (len(CIRCUIT) - 1) // 2

def decoder_writes(addresses):
    """The decoder bench's writes over a run of addresses."""
    return {
        "cycles": [("W", a, 0) for a in addresses],
        "array": {},
        "period": DECODER_PERIOD,
        "stop": FIRST_EDGE + DECODER_PERIOD * len(addresses),
        "columns": [],
        "pins": ["clk", "rst_n", "cs", "we", "addr0", "addr1", "addr2", "addr3"],
    }


SEQUENCES = {
    "function": {
        "cycles": [("W", a, w) for a, w in PATTERN] + [("R", a, 0) for a, _ in PATTERN],
        # written rows start at the complement, so every bit must flip
        "array": {**{r: (0x3C3C if r % 2 else 0xC3C3) for r in range(WORDS)},
                  **{a: w ^ 0xFFFF for a, w in PATTERN}},
        "stop": 90.0,
    },
    "read_access": {
        # ones over the reset's zeros, then zeros, so every dout bit rises
        # and falls; the run ends once the second access is over
        "cycles": [("R", 5, 0), ("R", 10, 0)],
        "array": {r: (0xFFFF if r == 5 else 0x0000 if r == 10 else 0x5555) for r in range(WORDS)},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + PERIOD + 8.0,
    },
    "write": {
        # a 1 over a 0, then a 0 over that 1, in row 5; the slice has one
        # cell of one column and one row stage, so the address pins and the
        # other rows' cells are left out
        "cycles": [("W", 5, 0xFFFF), ("W", 5, 0x0000)],
        "array": {r: (0x0000 if r == 5 else 0x5555) for r in range(WORDS)},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + 2 * PERIOD,
        "columns": [0],
        "rows": [5],
        "pins": ["clk", "rst_n", "cs", "we", "din0"],
        "slice": True,
    },
    "standby": {"cycles": [], "array": "pattern", "stop": 0.0},
    "retention": {
        # a checkerboard held through vdda's fall to the hold supply and back
        # (benches/retention.sp), then a read of each half of it; the clock
        # stays low until vdda is back at 1.98 V, the highest corner supply
        "cycles": [("R", 5, 0), ("R", 10, 0)],
        "array": {r: (0xAAAA if r % 2 == 0 else 0x5555) for r in range(WORDS)},
        "save": "array",
        "reset_end": SHORT_RESET_END,
        "first_edge": 226.0,
        "stop": 226.0 + PERIOD + SAMPLE + 0.5,
    },
    # writes only, at the shortest period that the slowest corner needs; the
    # slice has no columns and no din pins. At ss (1.62 V, -40 C) the en
    # flop's reset is released 6.44 ns after the clock edge, which leaves
    # 0.56 ns of the period for its recovery.
    "decoder": decoder_writes(CIRCUIT),
    # the address circuit in two halves that run side by side; the second
    # starts from reset at the first half's last address, so together they
    # hold every ordered address change
    "decoder_first": decoder_writes(CIRCUIT[:HALF + 1]),
    "decoder_second": decoder_writes(CIRCUIT[HALF:]),
    "read_energy": {
        # a read of all ones, then the measured read of all zeros, whose
        # cycle runs from its address change for one period
        "cycles": [("R", 5, 0), ("R", 10, 0)],
        "array": {r: (0xFFFF if r == 5 else 0x0000 if r == 10 else 0x5555) for r in range(WORDS)},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + 2 * PERIOD,
    },
    "read_margin": {
        # in row 5 of the read slice: a read of 1 after reset, a read of 0
        # after that 1 and a read of 1 after that 0, with writes between
        # them; the run ends once the last read's dout is sampled
        "cycles": [("R", 5, 0), ("W", 5, 0x0000), ("R", 5, 0), ("W", 5, 0xFFFF), ("R", 5, 0)],
        "array": {5: 0xFFFF},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + 4 * PERIOD + SAMPLE + 0.5,
        "slice": True,
        "columns": [0],
        "rows": [5],
        "pins": ["clk", "rst_n", "cs", "we", "din0"],
    },
    # model bench, row side: a read of row 5, then a write of row 10
    "model_rows": {
        "cycles": [("R", 5, 0), ("W", 10, 0)],
        "array": {5: 0x0000},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + 2 * PERIOD,
        "columns": [],
        "pins": ["clk", "rst_n", "cs", "we", "addr0", "addr1", "addr2", "addr3"],
    },
    # model bench, read slice: a read of 1, a write of 0 and a read of 0 in
    # row 5 of the drawn column 0, whose other rows store 1
    "model_read": {
        "cycles": [("R", 5, 0), ("W", 5, 0x0000), ("R", 5, 0)],
        "array": {r: (0xFFFF if r == 5 else 0x5555) for r in range(WORDS)},
        "reset_end": SHORT_RESET_END,
        "first_edge": SHORT_FIRST_EDGE,
        "stop": SHORT_FIRST_EDGE + 2 * PERIOD + 8.0,
        "columns": [0],
        "pins": ["clk", "rst_n", "cs", "we", "din0"],
    },
}


def edge_time(cycle, period=PERIOD, first=FIRST_EDGE):
    return first + period * cycle


def pwl(points):
    """points: [(t_ns, level 0/1)], held between changes."""
    text, level = ["0 0" if points[0][1] == 0 else "0 {vdd}"], points[0][1]
    for t, new in points[1:]:
        if new == level:
            continue
        value = "{vdd}" if new else "0"
        old = "{vdd}" if level else "0"
        text.append(f"{t:.3f}n {old} {t + EDGE:.3f}n {value}")
        level = new
    if len(text) == 1:
        return "dc " + ("{vdd}" if level else "0")
    return "pwl(" + " ".join(text) + ")"


def waveforms(cycles, stop, period=PERIOD, first=FIRST_EDGE, reset_end=RESET_END):
    pins = {"clk": [(0, 0)], "rst_n": [(0, 0), (reset_end, 1)], "cs": [(0, 0)], "we": [(0, 0)]}
    for bit in range(4):
        pins[f"addr{bit}"] = [(0, 0)]
    for bit in range(BITS):
        pins[f"din{bit}"] = [(0, 0)]

    cycle = 0
    while edge_time(cycle, period, first) < stop:
        edge = edge_time(cycle, period, first)
        pins["clk"] += [(edge, 1), (edge + period / 2, 0)]
        operation, address, word = cycles[cycle] if cycle < len(cycles) else ("-", 0, 0)
        change = edge - SETUP
        pins["cs"].append((change, int(operation != "-")))
        pins["we"].append((change, int(operation == "W")))
        if operation != "-":
            for bit in range(4):
                pins[f"addr{bit}"].append((change, (address >> bit) & 1))
        if operation == "W":
            for bit in range(BITS):
                pins[f"din{bit}"].append((change, (word >> bit) & 1))
        cycle += 1
    return pins


def deck_lines(bench, spec):
    lines = [
        f"* stimulus of the {bench} bench",
        "* Generated by benches/stimulus.py; edit the generator, not this file.",
        "",
        "* input drivers on their own supply",
    ]
    driven = waveforms(spec["cycles"], spec["stop"], spec.get("period", PERIOD),
                       spec.get("first_edge", FIRST_EDGE), spec.get("reset_end", RESET_END))
    for pin, points in driven.items():
        if pin not in spec.get("pins", driven):
            continue
        lines.append(f"vsrc_{pin} src_{pin} 0 {pwl(sorted(points))}")
        lines.append(f"xdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2")
    columns = spec.get("columns", range(BITS))
    lines += ["", "* dout loads: one flip-flop input and estimated wire each"]
    for bit in columns:
        lines.append(f"xload{bit} 0 dout{bit} 0 0 vdrv vdrv nc_q{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} dout{bit} 0 10f")
    lines += ["", "* array state at the start"]
    lines += ic_lines(spec["array"], columns, spec.get("rows", range(WORDS)), drawn=not spec.get("slice"))
    if spec.get("save") == "array":
        lines += ["", "* storage nodes kept for the post script"]
        for row in range(WORDS):
            nodes = [f"v(xmem.xcol{bit}.{node}{row})" for bit in range(BITS) for node in ("q", "qb")]
            lines.append(".save " + " ".join(nodes))
    return lines


def levels(array, row, bit):
    """.ic levels of q and qb. A fixed word gives rails of vdd; 'pattern' is
    all zeros or all ones by the parameter pattern."""
    if array == "pattern":
        return "{pattern*vdd}", "{(1-pattern)*vdd}"
    return ("{vdd}", "0") if (array[row] >> bit) & 1 else ("0", "{vdd}")


def ic_lines(array, columns, rows=range(WORDS), drawn=True):
    """In the drawn column qr is named as in its flat extraction (x5/qr
    becomes x5_qr). signoff renames a deck's own probes for the extraction
    but not those of an included file, so these lines hold for the extracted
    column only, and a whole-macro run with --schematic fails on them. A
    slice's column is the bench's own schematic subcircuit (drawn=False)."""
    lines = []
    for row in rows:
        for bit in columns:
            high, low = levels(array, row, bit)
            column = f"xmem.xcol{bit}"
            qr = f"x{row}_qr" if drawn else f"x{row}.qr"
            lines.append(f".ic v({column}.q{row})={high} v({column}.{qr})={high} "
                         f"v({column}.qb{row})={low}")
    return lines


def expectations(spec):
    first = spec.get("first_edge", FIRST_EDGE)
    samples = [{"time_ns": spec.get("reset_end", RESET_END) + 4.0, "word": 0, "what": "after reset"}]
    if isinstance(spec["array"], str):
        return {"array": spec["array"], "samples": samples}
    memory = dict(spec["array"])
    period = spec.get("period", PERIOD)
    for cycle, (operation, address, word) in enumerate(spec["cycles"]):
        edge = edge_time(cycle, period, first)
        if operation == "W":
            memory[address] = word
        elif operation == "R":
            samples.append({"time_ns": edge + SAMPLE, "word": memory[address],
                            "what": f"read of address {address}",
                            "address_ns": edge - SETUP, "edge_ns": edge})
    return {"samples": samples, "period_ns": period,
            "edges_ns": [edge_time(c, period, first) for c in range(len(spec["cycles"]))],
            "cycles": [list(c) for c in spec["cycles"]]}


def main(out):
    folder = pathlib.Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for bench, spec in SEQUENCES.items():
        (folder / f"{bench}.spice").write_text("\n".join(deck_lines(bench, spec)) + "\n")
        (folder / f"{bench}.json").write_text(json.dumps(expectations(spec), indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/stimulus")

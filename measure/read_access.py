# ============================================================================
# measure/read_access.py  access time and bitline margin of the reads
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, load, main, value_at

BITS = 16


def address_edge(wave, start, stop, vdd):
    """Earliest 50% crossing of any address pin between start and stop."""
    times = []
    for bit in range(4):
        for edge in ("rise", "fall"):
            t = crossing(wave["time"], wave[f"addr{bit}"], vdd / 2, edge, start, stop)
            if t is not None:
                times.append(t)
    return min(times) if times else None


def access_time(wave, sample, previous, period, vdd):
    """Address edge to the 50% crossing of the last dout bit that changes.
    A bit that must change and does not within the cycle makes the access
    as long as the cycle. Returns (seconds, late bits), or None when no bit
    changes."""
    time = wave["time"]
    address = sample["address_ns"] * 1e-9
    start = address_edge(wave, address - 0.5e-9, sample["edge_ns"] * 1e-9, vdd)
    if start is None:
        raise MeasureError(f"no address edge before the edge at {sample['edge_ns']} ns")
    stop = address + period
    changed = previous ^ sample["word"]
    if not changed:
        return None
    last, late = start, 0
    for bit in range(BITS):
        if not (changed >> bit) & 1:
            continue
        edge = "rise" if (sample["word"] >> bit) & 1 else "fall"
        t = crossing(time, wave[f"dout{bit}"], vdd / 2, edge, start, stop)
        if t is None:
            late += 1
            t = stop
        last = max(last, t)
    return last - start, late


def sense_times(wave, start, stop, vdd):
    t = crossing(wave["time"], wave["sae"], vdd / 2, "rise", start, stop)
    if t is None:
        raise MeasureError(f"sae did not rise between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return t


def clock_to_wordline(wave, edge, row, period, vdd):
    """From the clock's 50% rise at the edge to the addressed wordline's 50%
    rise after it."""
    time = wave["time"]
    clock = crossing(time, wave["clk"], vdd / 2, "rise", edge - 0.5e-9, edge + period)
    if clock is None:
        raise MeasureError(f"clk did not rise near {edge * 1e9:.1f} ns")
    line = crossing(time, wave[f"wl{row}"], vdd / 2, "rise", clock, edge + period)
    if line is None:
        raise MeasureError(f"wl{row} did not rise after the edge at {edge * 1e9:.1f} ns")
    return line - clock


def bitline_margins(wave, sample, period, vdd):
    """At sae's rise: the least distance of a bitline past the trip point, on
    its own side (below for a 0, above for a 1). Returns (zeros, ones) in
    volts, None for a side with no bit."""
    time = wave["time"]
    start = sample["edge_ns"] * 1e-9
    at = sense_times(wave, start, start + period, vdd)
    trip = value_at(time, wave["trip"], at)
    zeros, ones = [], []
    for bit in range(BITS):
        level = value_at(time, wave[f"xcol{bit}.bl"], at)
        if (sample["word"] >> bit) & 1:
            ones.append(level - trip)
        else:
            zeros.append(trip - level)
    return (min(zeros) if zeros else None), (min(ones) if ones else None)


def measure(folder, vdd):
    wave = load(folder / "read_access.dat")
    expected = expectations("read_access")
    rows = sorted({row for operation, row, _ in expected["cycles"] if operation == "R"})
    needed = ["sae", "trip", "clk"] + [f"addr{b}" for b in range(4)] + [f"wl{r}" for r in rows] \
        + [f"dout{b}" for b in range(BITS)] + [f"xcol{b}.bl" for b in range(BITS)]
    missing = [n for n in needed if n not in wave]
    if missing:
        raise MeasureError(f"read_access.dat lacks {', '.join(missing)}")
    period = expected["period_ns"] * 1e-9

    reads = [s for s in expected["samples"] if s["what"].startswith("read")]
    if not reads:
        raise MeasureError("the bench has no read")
    wordline = [clock_to_wordline(wave, edge * 1e-9, row, period, vdd)
                for edge, (operation, row, _) in zip(expected["edges_ns"], expected["cycles"])
                if operation == "R"]
    previous, access, late = 0, [], 0
    zero_margin, one_margin = [], []
    for sample in reads:
        result = access_time(wave, sample, previous, period, vdd)
        if result is not None:
            access.append(result[0])
            late += result[1]
        zeros, ones = bitline_margins(wave, sample, period, vdd)
        if zeros is not None:
            zero_margin.append(zeros)
        if ones is not None:
            one_margin.append(ones)
        previous = sample["word"]
    if not access or not zero_margin or not one_margin:
        raise MeasureError("the reads do not change every dout bit both ways")
    return {"t_access_ns": max(access) * 1e9, "clk_to_wl_ns": max(wordline) * 1e9, "late_bits": late,
            "zero_margin_mv": min(zero_margin) * 1e3, "one_margin_mv": min(one_margin) * 1e3}


if __name__ == "__main__":
    main(measure)

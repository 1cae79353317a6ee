# ============================================================================
# measure/read_margin.py  sense margins and dout of the read slice
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, load, main, value_at

BITS = 16


def margin(wave, edge, period, word, vdd):
    """At sae's 50% rise after the edge: the least distance of a data
    bitline past the trip on its own side (below for a 0, above for a 1),
    in volts. Bitlines are the xcolN.bl present in the waveform."""
    time = wave["time"]
    at = crossing(time, wave["sae"], vdd / 2, "rise", edge, edge + period)
    if at is None:
        raise MeasureError(f"sae did not rise after the edge at {edge * 1e9:.1f} ns")
    trip = value_at(time, wave["trip"], at)
    distances = []
    for bit in range(BITS):
        name = f"xcol{bit}.bl"
        if name not in wave:
            continue
        level = value_at(time, wave[name], at)
        distances.append(level - trip if (word >> bit) & 1 else trip - level)
    if not distances:
        raise MeasureError("no data bitline in the waveform")
    return min(distances)


def one_margin(wave, edge, period, word, vdd):
    """While sen is high after the edge: the least distance of a sense
    output below the next gate's trip, over the bits that read 1, in volts.
    sen falls only once sae has latched, so its high time is the window in
    which the latch can see the output."""
    time = wave["time"]
    start = crossing(time, wave["sen"], vdd / 2, "rise", edge, edge + period)
    if start is None:
        raise MeasureError(f"sen did not rise after the edge at {edge * 1e9:.1f} ns")
    stop = crossing(time, wave["sen"], vdd / 2, "fall", start, edge + period)
    if stop is None:
        raise MeasureError(f"sen did not fall after its rise at {start * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    trip = np.interp(grid, time, wave["next"])
    distances = []
    for bit in range(BITS):
        name = f"xcol{bit}.xsa.bl_n"
        if name in wave and (word >> bit) & 1:
            distances.append(float(np.min(trip - np.interp(grid, time, wave[name]))))
    if not distances:
        raise MeasureError("no sense output of a bit that reads 1 in the waveform")
    return min(distances)


def failures(wave, sample, vdd):
    """Bits whose dout lies on the wrong side of mid-rail at the sample."""
    time = wave["time"]
    at = sample["time_ns"] * 1e-9
    wrong = 0
    found = False
    for bit in range(BITS):
        name = f"dout{bit}"
        if name not in wave:
            continue
        found = True
        high = value_at(time, wave[name], at) > vdd / 2
        wrong += high != bool((sample["word"] >> bit) & 1)
    if not found:
        raise MeasureError("no dout in the waveform")
    return wrong


def measure(folder, vdd):
    wave = load(folder / "read_margin.dat")
    expected = expectations("read_margin")
    missing = [n for n in ("sae", "sen", "trip", "next") if n not in wave]
    if missing:
        raise MeasureError(f"read_margin.dat lacks {', '.join(missing)}")
    reads = [s for s in expected["samples"] if s["what"].startswith("read of")]
    zeros = [s for s in reads if s["word"] & 1 == 0]
    ones = [s for s in reads if s["word"] & 1]
    if not zeros or not ones:
        raise MeasureError("the bench needs a read of 0 and a read of 1")
    period = expected["period_ns"] * 1e-9
    low = min(margin(wave, s["edge_ns"] * 1e-9, period, s["word"], vdd) for s in zeros)
    high = min(one_margin(wave, s["edge_ns"] * 1e-9, period, s["word"], vdd) for s in ones)
    wrong = sum(failures(wave, s, vdd) for s in reads)
    return {"margin_mv": low * 1e3, "one_margin_mv": high * 1e3, "failures": wrong}


if __name__ == "__main__":
    main(measure)

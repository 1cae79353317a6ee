# ============================================================================
# measure/read_margin.py  data bitline past the sense trip at sae
# ============================================================================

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


def measure(folder, vdd):
    wave = load(folder / "read_margin.dat")
    expected = expectations("read_margin")
    missing = [n for n in ("sae", "trip") if n not in wave]
    if missing:
        raise MeasureError(f"read_margin.dat lacks {', '.join(missing)}")
    reads = [s for s in expected["samples"] if s["what"].startswith("read of")]
    if not reads:
        raise MeasureError("the bench has no read")
    period = expected["period_ns"] * 1e-9
    worst = min(margin(wave, s["edge_ns"] * 1e-9, period, s["word"], vdd) for s in reads)
    return {"margin_mv": worst * 1e3}


if __name__ == "__main__":
    main(measure)

# ============================================================================
# measure/decoder.py  row selection and glitches of the decoder bench
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, load, main

WORDS = 16
ADDRESS_BITS = 4


def windows(time, edges, period):
    """One window per access, from its clock edge to the next."""
    spans = []
    for edge in edges:
        stop = edge + period
        if stop > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.2f} ns, "
                               f"inside the access at {edge * 1e9:.1f} ns")
        spans.append((edge, stop))
    return spans


def selection(wave, addresses, spans, vdd):
    """Bad accesses and the largest excursion of an unselected wordline.
    An access is bad unless exactly its own row rises above vdd/2."""
    time = wave["time"]
    bad, glitch = [], 0.0
    for number, (address, (start, stop)) in enumerate(zip(addresses, spans)):
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise MeasureError(f"no samples in the access at {start * 1e9:.1f} ns")
        risen = []
        for row in range(WORDS):
            values = wave[f"wl{row}"][inside]
            if values.max() > vdd / 2:
                risen.append(row)
            if row != address:
                glitch = max(glitch, float(np.abs(values).max()))
        if risen != [address]:
            bad.append((number, address, risen))
    return bad, glitch


def address_time(wave, start, stop, vdd):
    """Last addr_q crossing of vdd/2 in the window, or None."""
    time = wave["time"]
    found = None
    for bit in range(ADDRESS_BITS):
        for edge in ("rise", "fall"):
            t = crossing(time, wave[f"addr_q{bit}"], vdd / 2, edge, start, stop)
            if t is not None and (found is None or t > found):
                found = t
    return found


def rise_times(wave, addresses, spans, vdd):
    """Worst 50% delays to the addressed wordline's rise, from en and from
    the last address bit. Accesses whose row never rose are skipped, since
    they already count as bad."""
    time = wave["time"]
    from_enable, from_address = [], []
    for address, (start, stop) in zip(addresses, spans):
        rise = crossing(time, wave[f"wl{address}"], vdd / 2, "rise", start, stop)
        if rise is None:
            continue
        enable = crossing(time, wave["en"], vdd / 2, "rise", start, rise)
        if enable is not None:
            from_enable.append(rise - enable)
        changed = address_time(wave, start, rise, vdd)
        if changed is not None:
            from_address.append(rise - changed)
    if not from_enable or not from_address:
        raise MeasureError("no access gives a wordline rise after en and an address change")
    return max(from_enable), max(from_address)


def figures(wave, cycles, edges, period, vdd):
    needed = [f"wl{r}" for r in range(WORDS)] + ["en"] + [f"addr_q{b}" for b in range(ADDRESS_BITS)]
    missing = [n for n in needed if n not in wave]
    if missing:
        raise MeasureError(f"the waveform lacks {', '.join(missing)}")
    if len(cycles) != len(edges) or not cycles:
        raise MeasureError("the expectations hold no accesses, or edges and cycles differ")
    addresses = [int(address) for _, address, _ in cycles]
    spans = windows(wave["time"], edges, period)
    bad, glitch = selection(wave, addresses, spans, vdd)
    from_enable, from_address = rise_times(wave, addresses, spans, vdd)
    return {"bad_cycles": len(bad), "glitch_mv": glitch * 1e3,
            "wl_from_en_ps": from_enable * 1e12, "wl_from_addr_ps": from_address * 1e12}


def measure(folder, vdd, stimulus="decoder"):
    """stimulus names the expectations, decoder or one of its halves."""
    wave = load(folder / "decoder.dat")
    expected = expectations(stimulus)
    if "period_ns" not in expected or "cycles" not in expected:
        raise MeasureError(f"the expectations of {stimulus} hold no accesses")
    edges = [e * 1e-9 for e in expected["edges_ns"]]
    return figures(wave, expected["cycles"], edges, expected["period_ns"] * 1e-9, vdd)


if __name__ == "__main__":
    import sys

    if len(sys.argv) > 2 or not all(name.startswith("decoder") for name in sys.argv[1:]):
        sys.exit(f"usage: python3 -m measure.decoder [decoder|decoder_first|decoder_second], not {sys.argv[1:]}")
    chosen = sys.argv[1] if len(sys.argv) > 1 else "decoder"
    main(lambda folder, vdd: measure(folder, vdd, chosen))

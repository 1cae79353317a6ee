# ============================================================================
# measure/write.py  write time and loop order of one cell through its row
# ============================================================================

from measure.waveforms import MeasureError, crossing, expectations, last_crossing, load, main

ROW = 5


def row_edges(wave, edge, period, vdd, row=ROW):
    """50% times of the wordline's rise, the loop's close after it (the later
    of lc falling and lcb rising) and the wordline's fall after that. Any of
    them is None where the edge is missing from the access."""
    time = wave["time"]
    stop = edge + period
    try:
        wl, lc, lcb = wave[f"wl{row}"], wave[f"lc{row}"], wave[f"lcb{row}"]
    except KeyError as missing:
        raise MeasureError(f"write.dat lacks {missing}") from None

    rise = crossing(time, wl, 0.5 * vdd, "rise", edge, stop)
    if rise is None:
        return None, None, None
    lc_fall = crossing(time, lc, 0.5 * vdd, "fall", rise, stop)
    lcb_rise = crossing(time, lcb, 0.5 * vdd, "rise", rise, stop)
    closed = None if lc_fall is None or lcb_rise is None else max(lc_fall, lcb_rise)
    fall = crossing(time, wl, 0.5 * vdd, "fall", rise, stop)
    return rise, closed, fall


def write_time(wave, edge, period, one, vdd, row=ROW, column=0):
    """Time from the wordline's 50% rise to the later of the loop closing
    (lc below and lcb above 50%) and q and qb settling within 10% of their
    new levels for good. None where the write did not complete."""
    time = wave["time"]
    stop = edge + period
    try:
        q, qb = wave[f"xcol{column}.q{row}"], wave[f"xcol{column}.qb{row}"]
    except KeyError as missing:
        raise MeasureError(f"write.dat lacks {missing}") from None

    rise, closed, _ = row_edges(wave, edge, period, vdd, row)
    if rise is None or closed is None:
        return None

    settled = []
    for node, high in ((q, one), (qb, not one)):
        band = 0.9 * vdd if high else 0.1 * vdd
        final = node[time <= stop][-1]
        if (final < band) if high else (final > band):
            return None
        entered = last_crossing(time, node, band, rise, stop)
        settled.append(entered if entered is not None else rise)
    return max(closed, *settled) - rise


def loop_order(wave, edge, period, vdd, row=ROW):
    """Wordline 50% fall minus the loop's close, positive when the loop
    closed first. None where the wordline or the loop-cut pair lacks an edge."""
    rise, closed, fall = row_edges(wave, edge, period, vdd, row)
    if rise is None or closed is None or fall is None:
        return None
    return fall - closed


def summarise(wave, cycles, edges, period, vdd):
    """Failures over the write cycles, the slowest write where none failed,
    and the least loop order where every write has one."""
    times, orders, failures = [], [], 0
    for (operation, _address, word), edge in zip(cycles, edges):
        if operation != "W":
            continue
        result = write_time(wave, edge, period, bool(word & 1), vdd)
        if result is None:
            failures += 1
        else:
            times.append(result)
        orders.append(loop_order(wave, edge, period, vdd))
    if not orders:
        raise MeasureError("the expectations hold no write")
    figures = {"failures": failures}
    if failures == 0:
        figures["t_write_ns"] = max(times) * 1e9
    if None not in orders:
        figures["order_ps"] = min(orders) * 1e12
    return figures


def measure(folder, vdd):
    expected = expectations("write")
    return summarise(load(folder / "write.dat"), expected["cycles"],
                     [e * 1e-9 for e in expected["edges_ns"]], expected["period_ns"] * 1e-9, vdd)


if __name__ == "__main__":
    main(measure)

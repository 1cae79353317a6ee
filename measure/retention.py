# ============================================================================
# measure/retention.py  bits lost, vdd current and done on the hold supply
# ============================================================================

from measure.waveforms import MeasureError, crossing, integral, load, main, value_at

WORDS = 16
BITS = 16
HOLD_WINDOW = (5e-9, 15e-9)   # s, vdda at the hold supply, reset long over


def lost_bits(wave, flip, hold):
    """Cells whose final q and qb disagree with the checkerboard (bit
    (row + bit) mod 2, inverted by flip) or lie within 30% of hold of each other."""
    lost = 0
    for row in range(WORDS):
        for bit in range(BITS):
            try:
                q = wave[f"xcol{bit}.q{row}"][-1]
                qb = wave[f"xcol{bit}.qb{row}"][-1]
            except KeyError:
                raise MeasureError(f"no q or qb of row {row}, bit {bit}") from None
            expected = ((row + bit) % 2) ^ flip
            split = (q - qb) if expected else (qb - q)
            lost += split < 0.3 * hold
    return lost


def vdd_current(wave, start=HOLD_WINDOW[0], stop=HOLD_WINDOW[1]):
    """Mean current drawn from vdd between start and stop, in amperes.
    ngspice gives a source's current into its positive terminal, so current
    drawn by the macro is negative."""
    # wrdata names a source's current vdd#branch when it writes all vectors
    current = wave.get("i(vdd)", wave.get("vdd#branch"))
    if current is None:
        raise MeasureError("no vdd current in the waveform")
    return -integral(wave["time"], current, start, stop, "hold window") / (stop - start)


def done_at_edges(wave, vdd):
    """Rising clock edges after vdda is back within 5% of vdd at which done
    is above mid-rail; an error when no such edge was simulated."""
    for name in ("vdda", "clk", "done"):
        if name not in wave:
            raise MeasureError(f"no {name} in the waveform")
    time = wave["time"]
    back = crossing(time, wave["vdda"], 0.95 * vdd, "rise")
    if back is None:
        raise MeasureError("vdda did not return to vdd")
    edges, at = [], back
    while True:
        at = crossing(time, wave["clk"], vdd / 2, "rise", at)
        if at is None:
            break
        edges.append(at)
        at += 1e-12
    if not edges:
        raise MeasureError("no clock edge after vdda returned")
    return sum(value_at(time, wave["done"], t) > vdd / 2 for t in edges)


def measure(folder, vdd, hold=1.0):
    lost, current, done = 0, [], 0
    for flip in (0, 1):
        wave = load(folder / f"retention_{flip}.dat")
        lost += lost_bits(wave, flip, hold)
        current.append(vdd_current(wave))
        done += done_at_edges(wave, vdd)
    return {"bits_lost": lost, "vdd_current_ua": max(current) * 1e6, "done_high": done}


if __name__ == "__main__":
    import os
    main(lambda folder, vdd: measure(folder, vdd, float(os.environ.get("SIGNOFF_VHOLD", "1.0"))))

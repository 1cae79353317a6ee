# ============================================================================
# measure/retention.py  bits lost, read-back and vdd current of the hold
# ============================================================================

from measure.waveforms import MeasureError, crossing, expectations, integral, load, main, value_at

WORDS = 16
BITS = 16
HOLD_END = 213e-9        # s, vdda leaves the hold supply here (benches/retention.sp)
CURRENT_WINDOW = 20e-9   # s, averaged up to the hold's end


def checkerboard(row, bit):
    """The stored bit of the bench's array: (row + bit) mod 2."""
    return (row + bit) % 2


def lost_bits(wave, at, hold):
    """Cells whose q and qb at time at disagree with the checkerboard or lie
    within 30% of hold of each other."""
    time = wave["time"]
    if at > time[-1]:
        raise MeasureError(f"the run ends before {at * 1e9:.1f} ns")
    lost = 0
    for row in range(WORDS):
        for bit in range(BITS):
            try:
                q = value_at(time, wave[f"xcol{bit}.q{row}"], at)
                qb = value_at(time, wave[f"xcol{bit}.qb{row}"], at)
            except KeyError:
                raise MeasureError(f"no q or qb of row {row}, bit {bit}") from None
            split = (q - qb) if checkerboard(row, bit) else (qb - q)
            lost += split < 0.3 * hold
    return lost


def vdd_current(wave, stop=HOLD_END, window=CURRENT_WINDOW):
    """Mean current drawn from vdd over the window that ends at stop, in
    amperes. ngspice gives a source's current into its positive terminal, so
    current drawn by the macro is negative."""
    # wrdata names a source's current vdd#branch when it writes all vectors
    current = wave.get("i(vdd)", wave.get("vdd#branch"))
    if current is None:
        raise MeasureError("no vdd current in the waveform")
    return -integral(wave["time"], current, stop - window, stop, "hold's end") / window


def returned(wave, vdd):
    """When vdda is back within 5% of vdd after its fall to the hold supply."""
    time = wave["time"]
    if "vdda" not in wave:
        raise MeasureError("no vdda in the waveform")
    fall = crossing(time, wave["vdda"], 0.95 * vdd, "fall")
    back = None if fall is None else crossing(time, wave["vdda"], 0.95 * vdd, "rise", fall)
    if back is None:
        raise MeasureError("vdda did not fall and return to vdd")
    return back


def done_at_edges(wave, back, vdd):
    """Rising clock edges after back at which done is above mid-rail; the
    first such edge only, since a read raises done after its own edge."""
    for name in ("clk", "done"):
        if name not in wave:
            raise MeasureError(f"no {name} in the waveform")
    time = wave["time"]
    edge = crossing(time, wave["clk"], vdd / 2, "rise", back)
    if edge is None:
        raise MeasureError("no clock edge after vdda returned")
    return int(value_at(time, wave["done"], edge) > vdd / 2)


def read_errors(wave, samples, vdd):
    """dout bits that differ from the word expected at each read's sample."""
    reads = [s for s in samples if s["what"].startswith("read of")]
    if not reads:
        raise MeasureError("the bench has no read")
    time, errors = wave["time"], 0
    for sample in reads:
        at = sample["time_ns"] * 1e-9
        if at > time[-1]:
            raise MeasureError(f"the run ends before the read sample at {sample['time_ns']} ns")
        for bit in range(BITS):
            if f"dout{bit}" not in wave:
                raise MeasureError(f"no dout{bit} in the waveform")
            level = value_at(time, wave[f"dout{bit}"], at) > vdd / 2
            errors += level != bool((sample["word"] >> bit) & 1)
    return errors


def measure(folder, vdd, hold=1.0):
    wave = load(folder / "retention.dat")
    expected = expectations("retention")
    back = returned(wave, vdd)
    first_edge = expected["edges_ns"][0] * 1e-9
    if back >= first_edge:
        raise MeasureError("vdda returns after the first clock edge")
    return {"bits_lost": lost_bits(wave, (back + first_edge) / 2, hold),
            "read_errors": read_errors(wave, expected["samples"], vdd),
            "vdd_current_ua": vdd_current(wave) * 1e6,
            "done_high": done_at_edges(wave, back, vdd)}


if __name__ == "__main__":
    import os
    main(lambda folder, vdd: measure(folder, vdd, float(os.environ.get("SIGNOFF_VHOLD", "1.0"))))

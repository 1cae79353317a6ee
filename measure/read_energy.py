# ============================================================================
# measure/read_energy.py  energy and bitline swing of the read of zeros
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, integral, load, main, value_at

BITS = 16
ROW = 10


def energy(wave, start, stop, vdd):
    """Energy drawn from vdd and vdda between start and stop, in joules.
    ngspice gives a source's current flowing into its positive terminal, so
    current drawn by the macro is negative."""
    drawn = -(wave["i(vdd)"] + wave["i(vdda)"])
    return integral(wave["time"], drawn, start, stop, "energy window") * vdd


def swing(wave, start, stop, vdd):
    """Largest data bitline swing, from its level at the wordline's rise,
    at the instant the replica bitline falls through the sense trip and at
    the wordline's fall through 50%; and the number of bitlines that went
    below the sense trip while the wordline was up."""
    time = wave["time"]
    rise = crossing(time, wave[f"wl{ROW}"], vdd / 2, "rise", start, stop)
    if rise is None:
        raise MeasureError(f"wl{ROW} did not rise in the measured read")
    fall = crossing(time, wave[f"wl{ROW}"], vdd / 2, "fall", rise, stop)
    if fall is None:
        raise MeasureError(f"wl{ROW} did not fall in the measured read")
    trip = value_at(time, wave["trip"], rise)
    detected = crossing(time, wave["xreplica.rbl"], trip, "fall", rise, stop)
    if detected is None:
        raise MeasureError("the replica bitline did not reach the sense trip")
    at_trip, at_fall, tripped = [], [], 0
    for bit in range(BITS):
        line = wave[f"xcol{bit}.bl"]
        before = value_at(time, line, rise)
        at_trip.append(before - value_at(time, line, detected))
        at_fall.append(before - value_at(time, line, fall))
        window = (time >= rise) & (time <= fall)
        tripped += bool(np.any(line[window] < trip))
    return max(at_trip), max(at_fall), tripped


def window(expected):
    """The cycle of the read of zeros, from its address change for one
    period, in seconds."""
    reads = [s for s in expected.get("samples", []) if s.get("what") == f"read of address {ROW}"]
    if len(reads) != 1 or reads[0].get("word") != 0 or "period_ns" not in expected:
        raise MeasureError(f"the bench must read zeros from address {ROW} once")
    start = reads[0]["address_ns"] * 1e-9
    return start, start + expected["period_ns"] * 1e-9


def measure(folder, vdd):
    wave = load(folder / "read_energy.dat")
    expected = expectations("read_energy")
    needed = ["i(vdd)", "i(vdda)", "trip", f"wl{ROW}", "xreplica.rbl"] + [f"xcol{b}.bl" for b in range(BITS)]
    missing = [n for n in needed if n not in wave]
    if missing:
        raise MeasureError(f"read_energy.dat lacks {', '.join(missing)}")
    start, stop = window(expected)
    at_trip, at_fall, tripped = swing(wave, start, stop, vdd)
    return {"energy_pj": energy(wave, start, stop, vdd) * 1e12,
            "bitlines_tripped": tripped,
            "swing_trip_mv": at_trip * 1e3,
            "swing_mv": at_fall * 1e3}


if __name__ == "__main__":
    main(measure)

# ============================================================================
# measure/read_energy.py  energy and bitline swing of the read of zeros
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, load, main, value_at

BITS = 16
ROW = 10


def energy(wave, start, stop, vdd):
    """Energy drawn from vdd and vdda between start and stop, in joules.
    ngspice gives a source's current flowing into its positive terminal, so
    current drawn by the macro is negative."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the energy window lies outside the waveform")
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -(np.interp(grid, time, wave["i(vdd)"]) + np.interp(grid, time, wave["i(vdda)"]))
    return float(np.sum(np.diff(grid) * (drawn[1:] + drawn[:-1]) / 2) * vdd)


def swing(wave, start, stop, vdd):
    """Bitline swings at the wordline's fall through 50%, and the number of
    bitlines that went below the sense trip before it."""
    time = wave["time"]
    fall = crossing(time, wave[f"wl{ROW}"], vdd / 2, "fall", start, stop)
    if fall is None:
        raise MeasureError(f"wl{ROW} did not fall in the measured read")
    rise = crossing(time, wave[f"wl{ROW}"], vdd / 2, "rise", start, stop)
    if rise is None or rise > fall:
        raise MeasureError(f"wl{ROW} did not rise before its fall")
    trip = value_at(time, wave["trip"], rise)
    swings, tripped = [], 0
    for bit in range(BITS):
        line = wave[f"xcol{bit}.bl"]
        before = value_at(time, line, rise)
        swings.append(before - value_at(time, line, fall))
        window = (time >= rise) & (time <= fall)
        tripped += bool(np.any(line[window] < trip))
    return swings, tripped


def measure(folder, vdd):
    wave = load(folder / "read_energy.dat")
    expected = expectations("read_energy")
    needed = ["i(vdd)", "i(vdda)", "trip", f"wl{ROW}"] + [f"xcol{b}.bl" for b in range(BITS)]
    missing = [n for n in needed if n not in wave]
    if missing:
        raise MeasureError(f"read_energy.dat lacks {', '.join(missing)}")
    reads = [s for s in expected["samples"] if s["what"] == f"read of address {ROW}"]
    if len(reads) != 1 or reads[0]["word"] != 0:
        raise MeasureError(f"the bench must read zeros from address {ROW} once")

    # one cycle, from the address change of the read of zeros
    start = reads[0]["address_ns"] * 1e-9
    stop = start + expected["period_ns"] * 1e-9
    swings, tripped = swing(wave, start, stop, vdd)
    return {"energy_pj": energy(wave, start, stop, vdd) * 1e12,
            "bl_swing_mv": float(np.mean(swings)) * 1e3,
            "bl_swing_max_mv": float(np.max(swings)) * 1e3,
            "bitlines_tripped": tripped}


if __name__ == "__main__":
    main(measure)

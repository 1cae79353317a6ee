# ============================================================================
# tests/wavefile.py  synthetic wrdata tables for the measurement tests
# ============================================================================

import numpy as np


def write(path, time, signals):
    """signals: {name: array}; written as ngspice's wrdata with vector names."""
    names = ["time"] + [f"v({n})" if not n.startswith("i(") else n for n in signals]
    table = np.column_stack([time] + [signals[n] for n in signals])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def steps(time, changes, vdd, start=0.0, edge=50e-12):
    """A logic waveform: changes is [(t, level 0/1)], ramps of length edge."""
    values = np.full_like(time, start * vdd)
    for t, level in changes:
        before = np.interp(t, time, values)
        ramp = np.clip((time - t) / edge, 0, 1)
        values = np.where(time >= t, before + (level * vdd - before) * ramp, values)
    return values

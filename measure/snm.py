# ============================================================================
# measure/snm.py  read static noise margin from a butterfly
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, main

CURVE_A = "curve_a.txt"
CURVE_B = "curve_b.txt"


def load_sweep(path):
    """Reads a DC sweep written by wrdata with wr_singlescale and wr_vecnames.
    Returns {name: array}, without the sweep column."""
    try:
        lines = open(path).read().split("\n")
    except OSError:
        raise MeasureError(f"no sweep file {path}") from None
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "v-sweep":
        raise MeasureError(f"{path}: the first column is not v-sweep")
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 3 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: ragged or short table")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return {name: table[:, column] for column, name in enumerate(names) if column > 0}


def _chord_map(c, s, where):
    """Orders one curve by c = q - qb, which must be strictly monotonic
    along the sweep."""
    step = np.diff(c)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError(f"{where}: the transfer curve is not monotonic")
    order = np.argsort(c)
    return c[order], s[order]


def lobes(curve_a, curve_b):
    """Sides (V) of the largest squares in the two lobes of a butterfly.

    curve_a is (q, qb) with q forced, so qb follows inverter A.  curve_b is
    (q, qb) with qb forced, so q follows inverter B through the loop.
    Returns (lobe with q low, lobe with q high).  A lobe that has closed
    gives zero or less.
    """
    q_a, qb_a = (np.asarray(v, dtype=float) for v in curve_a)
    q_b, qb_b = (np.asarray(v, dtype=float) for v in curve_b)
    if q_a.shape != qb_a.shape or q_b.shape != qb_b.shape or q_a.size < 3 or q_b.size < 3:
        raise MeasureError("curves of unequal or too short length")

    # A square's diagonal lies on a line q - qb = c.  Its corners touch the
    # curves, and its side is half the difference of q + qb between them.
    c_a, s_a = _chord_map(q_a - qb_a, q_a + qb_a, "curve A")
    c_b, s_b = _chord_map(q_b - qb_b, q_b + qb_b, "curve B")
    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    # Both maps are linear between samples, so their joint breakpoints
    # hold the extremes exactly.
    c = np.union1d(c_a, c_b)
    c = np.concatenate(([low], c[(c > low) & (c < high)], [high]))
    gap = np.interp(c, c_a, s_a) - np.interp(c, c_b, s_b)
    return float(gap.max() / 2), float(-gap.min() / 2)


def snm(curve_a, curve_b):
    """Read SNM (V): the side of the largest square in the smaller lobe."""
    return min(lobes(curve_a, curve_b))


def snm_files(folder, q="v(q)", qb="v(qb)"):
    curves = []
    for name in (CURVE_A, CURVE_B):
        sweep = load_sweep(folder / name)
        if q not in sweep or qb not in sweep:
            raise MeasureError(f"{name}: no {q} or {qb} column")
        curves.append((sweep[q], sweep[qb]))
    return snm(*curves)


def measure(folder, vdd):
    value = snm_files(folder)
    if not -vdd < value < vdd:
        raise MeasureError(f"SNM of {value:.3f} V lies outside the supply")
    return {"snm_mv": 1000 * value}


if __name__ == "__main__":
    main(measure)

# ============================================================================
# measure/retention.py  bits lost on the hold supply
# ============================================================================

from measure.waveforms import MeasureError, load, main

WORDS = 16
BITS = 16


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


def measure(folder, vdd, hold=1.0):
    figures = {}
    lost = 0
    for flip in (0, 1):
        lost += lost_bits(load(folder / f"retention_{flip}.dat"), flip, hold)
    figures["bits_lost"] = lost
    return figures


if __name__ == "__main__":
    import os
    main(lambda folder, vdd: measure(folder, vdd, float(os.environ.get("SIGNOFF_VHOLD", "1.0"))))

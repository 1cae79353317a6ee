# ============================================================================
# measure/function.py  bit errors and access order of the function bench
# ============================================================================

import numpy as np

from measure.waveforms import MeasureError, crossing, expectations, load, main, value_at

BITS = 16
WORDS = 16


def read_word(wave, at, vdd, prefix="dout"):
    """Word on dout at time at; a bit between 20% and 80% of vdd is unknown (None)."""
    word, unknown = 0, []
    for bit in range(BITS):
        level = value_at(wave["time"], wave[f"{prefix}{bit}"], at) / vdd
        if level >= 0.8:
            word |= 1 << bit
        elif level > 0.2:
            unknown.append(bit)
    return word, unknown


def bit_errors(wave, samples, vdd):
    errors, reset_errors = 0, 0
    for sample in samples:
        word, unknown = read_word(wave, sample["time_ns"] * 1e-9, vdd)
        wrong = bin((word ^ sample["word"]) & ~sum(1 << b for b in unknown)).count("1") + len(unknown)
        errors += wrong
        if sample["what"] == "after reset":
            reset_errors += wrong
    return errors, reset_errors


def wordline_to_precharge(wave, edges, period, vdd):
    """Least time, over the accesses, from the last wordline falling through
    20% of vdd to pch_b falling through 80% of vdd (precharge turning on)."""
    time = wave["time"]
    gaps = []
    for edge in edges:
        start, stop = edge, edge + period
        falls = [crossing(time, wave[f"wl{row}"], 0.2 * vdd, "fall", start, stop) for row in range(WORDS)]
        falls = [t for t in falls if t is not None]
        if not falls:
            raise MeasureError(f"no wordline fell in the access at {edge * 1e9:.1f} ns")
        precharge = crossing(time, wave["pch_b"], 0.8 * vdd, "fall", start, stop)
        if precharge is None:
            raise MeasureError(f"pch_b did not fall in the access at {edge * 1e9:.1f} ns")
        gaps.append(precharge - max(falls))
    return min(gaps)


def measure(folder, vdd):
    wave = load(folder / "function.dat")
    expected = expectations("function")
    missing = [n for n in ["pch_b"] + [f"wl{r}" for r in range(WORDS)] + [f"dout{b}" for b in range(BITS)]
               if n not in wave]
    if missing:
        raise MeasureError(f"function.dat lacks {', '.join(missing)}")
    errors, reset_errors = bit_errors(wave, expected["samples"], vdd)
    edges = [e * 1e-9 for e in expected["edges_ns"]]
    gap = wordline_to_precharge(wave, edges, expected["period_ns"] * 1e-9, vdd)
    return {"bit_errors": errors, "reset_errors": reset_errors, "wl_to_precharge_ps": gap * 1e12}


def show(folder, vdd):
    """Prints each word written and each word read, against the expectation."""
    import pathlib
    wave = load(pathlib.Path(folder) / "function.dat")
    expected = expectations("function")
    for operation, address, word in expected["cycles"]:
        if operation == "W":
            print(f"write  address {address:2d}  0x{word:04X}")
    for sample in expected["samples"]:
        word, unknown = read_word(wave, sample["time_ns"] * 1e-9, vdd)
        verdict = "ok" if word == sample["word"] and not unknown else "WRONG"
        print(f"{sample['what']:<20s} expected 0x{sample['word']:04X}  dout 0x{word:04X}"
              f"{'  unknown bits ' + str(unknown) if unknown else ''}  {verdict}")


if __name__ == "__main__":
    import sys
    if len(sys.argv) == 3 and sys.argv[1] == "--show":
        show(sys.argv[2], float(__import__("os").environ.get("SIGNOFF_VDD", "1.8")))
    else:
        main(measure)

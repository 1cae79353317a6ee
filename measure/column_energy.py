# ============================================================================
# measure/column_energy.py  energy of each supply over the read of 0
# ============================================================================

from measure.waveforms import MeasureError, integral, load, main, value_at

START = 13.5e-9
PERIOD = 10e-9

# figure, supply
SUPPLIES = [
    ("sense_fj", "vdd_sense"),
    ("write_fj", "vdd_write"),
    ("precharge_fj", "vdda_precharge"),
    ("cells_fj", "vdda_cells"),
    ("pch_b_fj", "vdd_pch_b"),
    ("wen_fj", "vdd_wen"),
    ("en_fj", "vdd_en"),
    ("control_fj", "vdd_control"),
    ("rows_fj", "vdd_rows"),
    ("replica_fj", "vdd_replica"),
    ("replica_bitline_fj", "vdda_replica"),
]


def measure(folder, vdd):
    wave = load(folder / "column_energy.dat")
    needed = [f"i({supply})" for _, supply in SUPPLIES] + ["dout0"]
    missing = [n for n in needed if n not in wave]
    if missing:
        raise MeasureError(f"column_energy.dat lacks {', '.join(missing)}")

    # the read of 1 must have set dout, and the read of 0 cleared it
    time = wave["time"]
    stop = START + PERIOD
    if value_at(time, wave["dout0"], START) < 0.9 * vdd:
        raise MeasureError("dout0 is not 1 after the read of row 5")
    if value_at(time, wave["dout0"], stop) > 0.1 * vdd:
        raise MeasureError("dout0 is not 0 after the read of row 10")

    # ngspice gives a source's current into its positive terminal, so the
    # current drawn from a supply is negative
    figures = {}
    for figure, supply in SUPPLIES:
        charge = -integral(time, wave[f"i({supply})"], START, stop, "read of 0")
        figures[figure] = charge * vdd * 1e15
    figures["total_fj"] = sum(figures.values())
    return figures


if __name__ == "__main__":
    main(measure)

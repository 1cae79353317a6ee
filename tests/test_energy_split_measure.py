# ============================================================================
# tests/test_energy_split_measure.py  energy of each part and its netlist
# ============================================================================

import numpy as np
import pytest

from measure import energy_split
from measure.waveforms import MeasureError, load
from synth import energy_netlist
from tests.wavefile import write

VDD = 1.8
NS = 1e-9
START, STOP = 13.5 * NS, 23.5 * NS


# ----------------------------------------------------------------------------
# energy of each supply
# ----------------------------------------------------------------------------
def split_wave(tmp_path, drawn_ua, leave_out=None):
    """Constant currents drawn from the named supplies (1 uA from the others),
    and 1 mA from every supply in 9 to 10 ns, outside the measured cycle."""
    time = np.linspace(0, 24 * NS, 4801)
    pulse = (time > 9 * NS) & (time < 10 * NS)
    signals = {}
    for supply in energy_netlist.SUPPLIES.values():
        if supply == leave_out:
            continue
        level = drawn_ua.get(supply, 1) * 1e-6
        signals[f"i({supply})"] = np.where(pulse, -1e-3, -level)
    write(tmp_path / "energy_split.dat", time, signals)
    return load(tmp_path / "energy_split.dat")


def test_energy_of_known_currents(tmp_path):
    # 10 uA at 1.8 V over the 10 ns cycle is 180 fJ, 1 uA is 18 fJ
    parts = energy_split.energies(split_wave(tmp_path, {"vdd_decoder": 10}), START, STOP, VDD)
    assert parts["decoder"] * 1e15 == pytest.approx(180, rel=0.01)
    assert parts["control"] * 1e15 == pytest.approx(18, rel=0.01)
    assert parts["total"] * 1e15 == pytest.approx(180 + 18 * 9, rel=0.01)


@pytest.mark.parametrize("first, second", [("vdd_rows", "vdda_columns"), ("vdda_columns", "vdd_rows")])
def test_supplies_are_not_swapped(tmp_path, first, second):
    parts = energy_split.energies(split_wave(tmp_path, {first: 20, second: 5}), START, STOP, VDD)
    names = {supply: part for part, supply in energy_netlist.SUPPLIES.items()}
    assert parts[names[first]] * 1e15 == pytest.approx(360, rel=0.01)
    assert parts[names[second]] * 1e15 == pytest.approx(90, rel=0.01)


def test_current_returned_to_a_supply_counts_negative(tmp_path):
    parts = energy_split.energies(split_wave(tmp_path, {"vdda_replica": -2}), START, STOP, VDD)
    assert parts["replica_vdda"] * 1e15 == pytest.approx(-36, rel=0.01)


def test_missing_supply_fails(tmp_path):
    with pytest.raises(MeasureError):
        energy_split.energies(split_wave(tmp_path, {}, leave_out="vdd_pch_b"), START, STOP, VDD)


def test_window_past_the_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        energy_split.energies(split_wave(tmp_path, {}), START, 30 * NS, VDD)


def test_window_is_the_read_of_zeros():
    expected = {"period_ns": 10.0, "samples": [
        {"what": "read of address 5", "word": 65535, "address_ns": 3.5},
        {"what": "read of address 10", "word": 0, "address_ns": 13.5}]}
    assert energy_split.window(expected) == pytest.approx((START, STOP))


def test_read_of_ones_at_the_row_fails():
    expected = {"period_ns": 10.0, "samples": [{"what": "read of address 10", "word": 65535, "address_ns": 13.5}]}
    with pytest.raises(MeasureError):
        energy_split.window(expected)


# ----------------------------------------------------------------------------
# column probes
# ----------------------------------------------------------------------------
DECK = ".ic v(xmem.xcol3.q12)={vdd} v(xmem.xcol3.x12_qr)={vdd} v(xmem.xcol3.qb12)=0"


def test_probes_keep_the_extraction_names():
    cells = ".subckt column bl\nX0 x0_qr qb0 vss vss nfet\n.ends column\n"
    assert energy_split.schematic_probes(DECK, cells) == DECK


def test_probes_take_the_schematic_names():
    cells = ".subckt column bl\nx0 bl wl0 lc0 lcb0 q0 qb0 vdda vss sram7t\n.ends column\n"
    assert "v(xmem.xcol3.x12.qr)" in energy_split.schematic_probes(DECK, cells)


def test_netlist_without_a_column_fails():
    with pytest.raises(MeasureError):
        energy_split.schematic_probes(DECK, ".subckt decoder a vdd vss\n.ends decoder\n")


# ----------------------------------------------------------------------------
# split netlist
# ----------------------------------------------------------------------------
DECODER = """.subckt decoder addr_q0 en
+ wl0 vdd vss
xb0 addr_q0 a0_b vdd vss address_buffer
xr0 sel0 line0 lce wl0 lc0 lcb0 vdd vss row_stage
.ends decoder
"""


def test_rows_leave_the_decoder_supply():
    text = energy_netlist.decoder_split(DECODER)
    assert text.startswith(".subckt decoder_split addr_q0 en wl0 vdd vdd_rows vss")
    assert "xb0 addr_q0 a0_b vdd vss address_buffer" in text
    assert "xr0 sel0 line0 lce wl0 lc0 lcb0 vdd_rows vss row_stage" in text
    assert text.rstrip().endswith(".ends decoder_split")


def test_every_part_has_its_own_supply():
    text = energy_netlist.split_top(energy_netlist.top_netlist.netlist())
    assert "xbuf_pch pch_b_c vss vss vdd_pch_b vdd_pch_b pch_b" in text
    assert "vdd_decoder vdd_rows vss decoder_split" in text
    assert "rwl vdd_replica vdda_replica vss replica" in text
    assert text.count("vdd_columns vdda_columns vss column") == 16
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.endswith(" ".join(energy_netlist.SUPPLIES.values()) + " vss")


def test_instance_left_on_vdd_fails():
    top = energy_netlist.top_netlist.netlist() + "xextra a b vdd vss spare\n"
    top = top.replace(".ends sram16x16\n", "") + ".ends sram16x16\n"
    with pytest.raises(energy_netlist.NetlistError):
        energy_netlist.split_top(top)


def test_missing_block_fails():
    top = "\n".join(line for line in energy_netlist.top_netlist.netlist().splitlines()
                    if not line.startswith("xbuf_wen"))
    with pytest.raises(energy_netlist.NetlistError):
        energy_netlist.split_top(top)


def test_decoder_without_rows_fails():
    with pytest.raises(energy_netlist.NetlistError):
        energy_netlist.decoder_split(DECODER.replace("row_stage", "row_other"))

# ============================================================================
# tests/test_column_energy_measure.py  column energy measurement
# ============================================================================

import numpy as np
import pytest

from measure import column_energy
from measure.waveforms import MeasureError
from tests.wavefile import steps, write

VDD = 1.8
NS = 1e-9


def energy_wave(tmp_path, drawn_ua, dout=None, leave_out=None):
    """Constant currents drawn from the named supplies (1 uA from the others),
    1 mA from every supply in 9 to 10 ns, outside the measured cycle (13.5 to
    23.5 ns), and dout high from 7 to 17 ns unless given."""
    time = np.linspace(0, 24 * NS, 4801)
    pulse = (time > 9 * NS) & (time < 10 * NS)
    signals = {}
    for _, supply in column_energy.SUPPLIES:
        if supply == leave_out:
            continue
        level = drawn_ua.get(supply, 1) * 1e-6
        signals[f"i({supply})"] = np.where(pulse, -1e-3, -level)
    signals["dout0"] = dout if dout is not None else steps(time, [(7 * NS, 1), (17 * NS, 0)], VDD)
    write(tmp_path / "column_energy.dat", time, signals)
    return tmp_path


def test_energy_of_known_currents(tmp_path):
    # 10 uA at 1.8 V over the 10 ns cycle is 180 fJ, 1 uA is 18 fJ
    figures = column_energy.measure(energy_wave(tmp_path, {"vdd_sense": 10}), VDD)
    assert figures["sense_fj"] == pytest.approx(180, rel=0.01)
    assert figures["write_fj"] == pytest.approx(18, rel=0.01)
    assert figures["total_fj"] == pytest.approx(180 + 18 * 10, rel=0.01)


@pytest.mark.parametrize("first, second", [("vdd_sense", "vdd_pch_b"), ("vdd_pch_b", "vdd_sense")])
def test_supplies_are_not_swapped(tmp_path, first, second):
    figures = column_energy.measure(energy_wave(tmp_path, {first: 20, second: 5}), VDD)
    names = dict((supply, figure) for figure, supply in column_energy.SUPPLIES)
    assert figures[names[first]] == pytest.approx(360, rel=0.01)
    assert figures[names[second]] == pytest.approx(90, rel=0.01)


def test_current_returned_to_a_supply_counts_negative(tmp_path):
    figures = column_energy.measure(energy_wave(tmp_path, {"vdda_precharge": -2}), VDD)
    assert figures["precharge_fj"] == pytest.approx(-36, rel=0.01)


def test_read_of_zero_that_left_dout_high_fails(tmp_path):
    time = np.linspace(0, 24 * NS, 4801)
    with pytest.raises(MeasureError):
        column_energy.measure(energy_wave(tmp_path, {}, dout=steps(time, [(7 * NS, 1)], VDD)), VDD)


def test_read_of_one_that_left_dout_low_fails(tmp_path):
    time = np.linspace(0, 24 * NS, 4801)
    with pytest.raises(MeasureError):
        column_energy.measure(energy_wave(tmp_path, {}, dout=np.zeros_like(time)), VDD)


def test_missing_supply_fails(tmp_path):
    with pytest.raises(MeasureError):
        column_energy.measure(energy_wave(tmp_path, {}, leave_out="vdd_sense"), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        column_energy.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "column_energy.dat").write_text("time i(vdd_sense)\n0 x\n1e-9 0\n")
    with pytest.raises(MeasureError):
        column_energy.measure(tmp_path, VDD)

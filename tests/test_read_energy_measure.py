# ============================================================================
# tests/test_read_energy_measure.py  read energy measurement
# ============================================================================

import numpy as np
import pytest

from measure import read_energy
from measure.waveforms import MeasureError
from tests.wavefile import steps, write

VDD = 1.8
NS = 1e-9
TRIP = 1.2


def energy_wave(tmp_path, vdd_ua, vdda_ua, slopes=None, replica=0.6):
    """Constant supply currents, except 1 mA on vdd in 9-10 ns, outside the
    measured cycle (13.5 to 23.5 ns); wl10 high from 15.5 to 17.5 ns; bitlines fall
    from 1.8 V at 0.4 V/ns (or slopes[bit]) while it is up, and the replica
    bitline at replica V/ns from 15.5 ns."""
    time = np.linspace(0, 24 * NS, 4801)
    slopes = slopes or {}
    signals = {"i(vdd)": np.where((time > 9 * NS) & (time < 10 * NS), -1e-3, -vdd_ua * 1e-6),
               "i(vdda)": np.full_like(time, -vdda_ua * 1e-6),
               "trip": np.full_like(time, TRIP),
               "xmem.wl10": steps(time, [(15.5 * NS, 1), (17.5 * NS, 0)], VDD),
               "xmem.xreplica.rbl": VDD - np.clip((time - 15.5 * NS) / NS, 0, 3) * replica}
    for bit in range(16):
        fall = np.clip((time - 15.5 * NS) / NS, 0, 2) * slopes.get(bit, 0.4)
        signals[f"xmem.xcol{bit}.bl"] = VDD - fall
    write(tmp_path / "read_energy.dat", time, signals)
    return tmp_path


def test_energy_of_known_currents(tmp_path):
    # 100 uA and 50 uA at 1.8 V over the 10 ns cycle: 1.8 pJ and 0.9 pJ
    figures = read_energy.measure(energy_wave(tmp_path, 100, 50), VDD)
    assert figures["energy_pj"] == pytest.approx(2.7, rel=0.01)


def test_supplies_are_not_swapped_or_doubled(tmp_path):
    one = read_energy.measure(energy_wave(tmp_path, 100, 0), VDD)["energy_pj"]
    other = read_energy.measure(energy_wave(tmp_path, 0, 100), VDD)["energy_pj"]
    assert one == pytest.approx(1.8, rel=0.01)
    assert other == pytest.approx(1.8, rel=0.01)


def test_swing_at_detector_trip_and_wordline_fall(tmp_path):
    # the replica reaches 1.2 V 1 ns into the bitlines' 0.4 V/ns fall; the
    # wordline's 50% fall is 25 ps after they stop
    figures = read_energy.measure(energy_wave(tmp_path, 10, 10), VDD)
    assert figures["swing_trip_mv"] == pytest.approx(400, abs=15)
    assert figures["swing_mv"] == pytest.approx(800, abs=15)
    assert figures["bitlines_tripped"] == 16


@pytest.mark.parametrize("fast", [0, 15])
def test_largest_swing_is_taken(tmp_path, fast):
    figures = read_energy.measure(energy_wave(tmp_path, 10, 10, slopes={fast: 0.5}), VDD)
    assert figures["swing_trip_mv"] == pytest.approx(500, abs=15)
    assert figures["swing_mv"] == pytest.approx(1000, abs=15)


def test_bitlines_short_of_trip_are_counted(tmp_path):
    # 0.2 V/ns stops at 1.4 V, above the 1.2 V trip
    figures = read_energy.measure(energy_wave(tmp_path, 10, 10, slopes={2: 0.2, 11: 0.2}), VDD)
    assert figures["bitlines_tripped"] == 14
    assert figures["swing_mv"] == pytest.approx(800, abs=15)


def test_replica_short_of_trip_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_energy.measure(energy_wave(tmp_path, 10, 10, replica=0.1), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_energy.measure(tmp_path, VDD)


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 24 * NS, 101)
    write(tmp_path / "read_energy.dat", time, {"i(vdd)": time * 0})
    with pytest.raises(MeasureError):
        read_energy.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read_energy.dat").write_text("time v(xmem.wl10)\n0 1.8\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_energy.measure(tmp_path, VDD)

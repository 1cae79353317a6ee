# ============================================================================
# tests/test_read_access_measure.py  read access measurement
# ============================================================================

import numpy as np
import pytest

from measure import read_access
from measure.waveforms import MeasureError, load
from tests.wavefile import steps, write

VDD = 1.8
NS = 1e-9
TRIP = 1.2

# reads at the bench's edges: ones, zeros, ones
WORDS = [0xFFFF, 0x0000, 0xFFFF]
EDGES = [10, 20, 30]


def read_wave(tmp_path, dout_delay, slow_bit, slow_delay, zero_level=None, one_level=None):
    """Address pins change 0.5 ns before each edge, sae rises 2 ns after it,
    dout bits settle dout_delay after the address change, except slow_bit in
    each cycle, which takes slow_delay[cycle]."""
    time = np.linspace(0, 40 * NS, 8001)
    signals = {}
    for bit in range(4):
        signals[f"addr{bit}"] = steps(time, [((e - 0.5) * NS, (cycle + bit) % 2) for cycle, e in enumerate(EDGES)], VDD)
    signals["xmem.sae"] = steps(time, [c for e in EDGES for c in (((e + 2) * NS, 1), ((e + 3) * NS, 0))], VDD)
    signals["trip"] = np.full_like(time, TRIP)
    zero_level = zero_level or {}
    one_level = one_level or {}
    for bit in range(16):
        changes = []
        for cycle, edge in enumerate(EDGES):
            delay = slow_delay[cycle] if bit == slow_bit else dout_delay
            changes.append(((edge - 0.5 + delay) * NS, (WORDS[cycle] >> bit) & 1))
        signals[f"dout{bit}"] = steps(time, changes, VDD)
        line = np.full_like(time, 1.75)
        low = zero_level.get(bit, 0.8)
        window = (time > 21 * NS) & (time < 23.5 * NS)
        line[window] = low
        line[(time > 11 * NS) & (time < 13.5 * NS)] = one_level.get(bit, 1.75)
        signals[f"xmem.xcol{bit}.bl"] = line
    path = tmp_path / "read_access.dat"
    write(path, time, signals)
    return tmp_path


def test_access_time_is_address_to_last_bit(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [3.0, 2.5, 2.2])
    figures = read_access.measure(folder, VDD)
    assert figures["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["late_bits"] == 0


def test_slowest_cycle_wins_in_either_order(tmp_path):
    first = read_access.measure(read_wave(tmp_path, 2.0, 3, [3.4, 2.5, 2.2]), VDD)
    last = read_access.measure(read_wave(tmp_path, 2.0, 3, [2.2, 2.5, 3.4]), VDD)
    assert first["t_access_ns"] == pytest.approx(3.4, abs=0.01)
    assert last["t_access_ns"] == pytest.approx(3.4, abs=0.01)


def test_bit_that_never_changes_is_late(tmp_path):
    folder = read_wave(tmp_path, 2.0, 5, [2.0, 2.0, 20.0])
    figures = read_access.measure(folder, VDD)
    assert figures["late_bits"] == 1
    assert figures["t_access_ns"] == pytest.approx(10.0, abs=0.05)


def test_weakest_bitline_margin(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [2.1, 2.1, 2.1], zero_level={3: 1.0, 9: 0.9}, one_level={12: 1.5})
    figures = read_access.measure(folder, VDD)
    assert figures["zero_margin_mv"] == pytest.approx(200, abs=1)
    assert figures["one_margin_mv"] == pytest.approx(300, abs=1)


def test_bitline_short_of_trip_is_negative(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [2.1, 2.1, 2.1], zero_level={4: 1.3})
    assert read_access.measure(folder, VDD)["zero_margin_mv"] == pytest.approx(-100, abs=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 40 * NS, 101)
    write(tmp_path / "read_access.dat", time, {"dout0": time * 0})
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read_access.dat").write_text("time v(dout0)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)

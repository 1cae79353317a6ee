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

# reads at the bench's edges: ones over the reset's zeros, then zeros
WORDS = [0xFFFF, 0x0000]
ROWS = [5, 10]
EDGES = [4.0, 14.0]


def read_wave(tmp_path, dout_delay, slow_bit, slow_delay, zero_level=None, one_level=None, wordline=(1.2, 1.2)):
    """Address pins change 0.5 ns before each edge, the addressed wordline
    rises wordline[cycle] after the clock, sae rises 2 ns after it, and dout
    bits settle dout_delay after the address change, except slow_bit, which
    takes slow_delay[cycle]."""
    time = np.linspace(0, 22 * NS, 4401)
    signals = {"clk": steps(time, [c for e in EDGES for c in ((e * NS, 1), ((e + 5) * NS, 0))], VDD)}
    for bit in range(4):
        signals[f"addr{bit}"] = steps(time, [((e - 0.5) * NS, (ROWS[cycle] >> bit) & 1) for cycle, e in enumerate(EDGES)], VDD)
    for cycle, (edge, row) in enumerate(zip(EDGES, ROWS)):
        # the 50% points of steps() lie 25 ps after each change
        rise = edge + wordline[cycle]
        signals[f"xmem.wl{row}"] = steps(time, [(rise * NS, 1), ((rise + 1.5) * NS, 0)], VDD)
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
        line[(time > 15 * NS) & (time < 17.5 * NS)] = zero_level.get(bit, 0.8)
        line[(time > 5 * NS) & (time < 7.5 * NS)] = one_level.get(bit, 1.75)
        signals[f"xmem.xcol{bit}.bl"] = line
    path = tmp_path / "read_access.dat"
    write(path, time, signals)
    return tmp_path


def test_access_time_is_address_to_last_bit(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [3.0, 2.5])
    figures = read_access.measure(folder, VDD)
    assert figures["t_access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["late_bits"] == 0


def test_slowest_cycle_wins_in_either_order(tmp_path):
    first = read_access.measure(read_wave(tmp_path, 2.0, 3, [3.4, 2.2]), VDD)
    last = read_access.measure(read_wave(tmp_path, 2.0, 3, [2.2, 3.4]), VDD)
    assert first["t_access_ns"] == pytest.approx(3.4, abs=0.01)
    assert last["t_access_ns"] == pytest.approx(3.4, abs=0.01)


def test_bit_that_never_changes_is_late(tmp_path):
    folder = read_wave(tmp_path, 2.0, 5, [2.0, 20.0])
    figures = read_access.measure(folder, VDD)
    assert figures["late_bits"] == 1
    assert figures["t_access_ns"] == pytest.approx(10.0, abs=0.05)


def test_clock_to_wordline_takes_the_later_cycle(tmp_path):
    first = read_access.measure(read_wave(tmp_path, 2.0, 7, [2.1, 2.1], wordline=(1.6, 0.8)), VDD)
    last = read_access.measure(read_wave(tmp_path, 2.0, 7, [2.1, 2.1], wordline=(0.8, 1.6)), VDD)
    assert first["clk_to_wl_ns"] == pytest.approx(1.6, abs=0.01)
    assert last["clk_to_wl_ns"] == pytest.approx(1.6, abs=0.01)


def test_wordline_that_never_rises_fails(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [2.1, 2.1], wordline=(1.2, 30.0))
    with pytest.raises(MeasureError):
        read_access.measure(folder, VDD)


def test_weakest_bitline_margin(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [2.1, 2.1], zero_level={3: 1.0, 9: 0.9}, one_level={12: 1.5})
    figures = read_access.measure(folder, VDD)
    assert figures["zero_margin_mv"] == pytest.approx(200, abs=1)
    assert figures["one_margin_mv"] == pytest.approx(300, abs=1)


def test_bitline_short_of_trip_is_negative(tmp_path):
    folder = read_wave(tmp_path, 2.0, 7, [2.1, 2.1], zero_level={4: 1.3})
    assert read_access.measure(folder, VDD)["zero_margin_mv"] == pytest.approx(-100, abs=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 22 * NS, 101)
    write(tmp_path / "read_access.dat", time, {"dout0": time * 0})
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read_access.dat").write_text("time v(dout0)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_access.measure(tmp_path, VDD)

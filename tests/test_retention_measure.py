# ============================================================================
# tests/test_retention_measure.py  retention bench measurement
# ============================================================================

import numpy as np
import pytest

from measure import retention
from measure.waveforms import MeasureError, load
from tests.wavefile import steps, write

HOLD = 1.0
VDD = 1.8
NS = 1e-9


def array_wave(tmp_path, flip, wrong=(), weak=(), name="retention_0.dat", current_ua=0.2,
               done=(), back=16.0, edges=(18.0, 28.0)):
    """Checkerboard cells, vdd drawing current_ua throughout except a 50 uA
    pulse at 2-3 ns (before the hold window), vdda back at vdd from back ns,
    clock edges at edges ns, done high from each time in done for 1 ns."""
    time = np.linspace(0, 28.5 * NS, 571)
    signals = {"i(vdd)": np.where((time > 2 * NS) & (time < 3 * NS), -50e-6, -current_ua * 1e-6),
               "vdda": HOLD + (VDD - HOLD) * np.clip((time - (back - 1) * NS) / NS, 0, 1),
               "clk": steps(time, [c for e in edges for c in ((e * NS, 1), ((e + 0.3) * NS, 0))], VDD),
               "xmem.done": steps(time, [c for d in done for c in ((d * NS, 1), ((d + 1) * NS, 0))], VDD)}
    for row in range(16):
        for bit in range(16):
            one = ((row + bit) % 2) ^ flip
            if (row, bit) in wrong:
                one ^= 1
            q, qb = (VDD, 0.0) if one else (0.0, VDD)
            if (row, bit) in weak:
                q, qb = 0.95, 0.85
            signals[f"xmem.xcol{bit}.q{row}"] = np.full_like(time, q)
            signals[f"xmem.xcol{bit}.qb{row}"] = np.full_like(time, qb)
    path = tmp_path / name
    write(path, time, signals)
    return load(path)


@pytest.mark.parametrize("flip", [0, 1])
def test_held_checkerboard_loses_nothing(tmp_path, flip):
    assert retention.lost_bits(array_wave(tmp_path, flip), flip, HOLD) == 0


def test_wrong_checkerboard_loses_every_bit(tmp_path):
    assert retention.lost_bits(array_wave(tmp_path, 0), 1, HOLD) == 256


def test_flipped_and_collapsed_cells_are_counted(tmp_path):
    wave = array_wave(tmp_path, 1, wrong=[(3, 4), (15, 0)], weak=[(7, 7)])
    assert retention.lost_bits(wave, 1, HOLD) == 3


def test_both_files_are_read(tmp_path):
    array_wave(tmp_path, 0, wrong=[(1, 1)], name="retention_0.dat")
    array_wave(tmp_path, 1, wrong=[(2, 2), (3, 3)], name="retention_1.dat")
    assert retention.measure(tmp_path, VDD, HOLD)["bits_lost"] == 3


def test_vdd_current_in_the_hold_window(tmp_path):
    # the 50 uA pulse at 2-3 ns lies before the window and must not count
    array_wave(tmp_path, 0, current_ua=0.4, name="retention_0.dat")
    array_wave(tmp_path, 1, current_ua=0.4, name="retention_1.dat")
    assert retention.measure(tmp_path, VDD, HOLD)["vdd_current_ua"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("currents", [(0.3, 0.7), (0.7, 0.3)])
def test_larger_current_of_the_two_patterns(tmp_path, currents):
    array_wave(tmp_path, 0, current_ua=currents[0], name="retention_0.dat")
    array_wave(tmp_path, 1, current_ua=currents[1], name="retention_1.dat")
    assert retention.measure(tmp_path, VDD, HOLD)["vdd_current_ua"] == pytest.approx(0.7, rel=0.01)


def test_done_counted_at_edges_after_return(tmp_path):
    # done high across the edge at 18 ns in one run; high at 10 ns, before
    # vdda returns and away from an edge, in the other
    array_wave(tmp_path, 0, done=[17.5], name="retention_0.dat")
    array_wave(tmp_path, 1, done=[10.0], name="retention_1.dat")
    figures = retention.measure(tmp_path, VDD, HOLD)
    assert figures["done_high"] == 1
    assert figures["bits_lost"] == 0


def test_done_low_at_every_edge(tmp_path):
    array_wave(tmp_path, 0, done=[20.0], name="retention_0.dat")
    array_wave(tmp_path, 1, name="retention_1.dat")
    assert retention.measure(tmp_path, VDD, HOLD)["done_high"] == 0


def test_no_edge_after_return_fails(tmp_path):
    array_wave(tmp_path, 0, edges=(10.0,), name="retention_0.dat")
    array_wave(tmp_path, 1, name="retention_1.dat")
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_vdda_that_never_returns_fails(tmp_path):
    array_wave(tmp_path, 0, back=40.0, name="retention_0.dat")
    array_wave(tmp_path, 1, name="retention_1.dat")
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_missing_second_file_fails(tmp_path):
    array_wave(tmp_path, 0, name="retention_0.dat")
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    write(tmp_path / "retention_0.dat", time, {"xmem.xcol0.q0": time})
    with pytest.raises(MeasureError):
        retention.lost_bits(load(tmp_path / "retention_0.dat"), 0, HOLD)


def test_current_under_its_wrdata_name(tmp_path):
    time = np.linspace(0, 28.5 * NS, 11)
    path = tmp_path / "retention_0.dat"
    path.write_text("time vdd#branch\n" + "\n".join(f"{t:.6e} -3e-07" for t in time) + "\n")
    assert retention.vdd_current(load(path)) == pytest.approx(0.3e-6, rel=1e-3)


def test_missing_current_fails(tmp_path):
    time = np.linspace(0, 28.5 * NS, 11)
    write(tmp_path / "retention_0.dat", time, {"vdda": time * 0 + VDD})
    with pytest.raises(MeasureError):
        retention.vdd_current(load(tmp_path / "retention_0.dat"))

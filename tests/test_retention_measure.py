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
EDGES = (226.0, 236.0)
READS = [{"time_ns": 5.5, "word": 0, "what": "after reset"},
         {"time_ns": 235.0, "word": 0x5555, "what": "read of address 5"},
         {"time_ns": 245.0, "word": 0xAAAA, "what": "read of address 10"}]


def hold_wave(tmp_path, wrong=(), weak=(), current_ua=0.2, done=(), back=221.0, edges=EDGES,
              words=(0x5555, 0xAAAA), stop=245.5):
    """Checkerboard cells; vdda at vdd, down to the hold supply from 3 to
    11 ns and back at back ns; vdd drawing current_ua except a 50 uA pulse
    at 100-101 ns, before the averaging window; clock edges at edges ns;
    done high for 1 ns from each time in done; dout showing words[0] from
    230 ns and words[1] from 240 ns."""
    time = np.linspace(0, stop * NS, int(stop * 10) + 1)
    vdda = np.interp(time, [0, 3 * NS, 11 * NS, (back - 8) * NS, back * NS, stop * NS],
                     [VDD, VDD, HOLD, HOLD, VDD, VDD])
    signals = {"i(vdd)": np.where((time > 100 * NS) & (time < 101 * NS), -50e-6, -current_ua * 1e-6),
               "vdda": vdda,
               "clk": steps(time, [c for e in edges for c in ((e * NS, 1), ((e + 5) * NS, 0))], VDD),
               "xmem.done": steps(time, [c for d in done for c in ((d * NS, 1), ((d + 1) * NS, 0))], VDD)}
    for bit in range(16):
        changes = [(230 * NS, (words[0] >> bit) & 1), (240 * NS, (words[1] >> bit) & 1)]
        signals[f"dout{bit}"] = steps(time, changes, VDD)
    for row in range(16):
        for bit in range(16):
            one = (row + bit) % 2
            if (row, bit) in wrong:
                one ^= 1
            q, qb = (VDD, 0.0) if one else (0.0, VDD)
            if (row, bit) in weak:
                q, qb = 0.95, 0.85
            signals[f"xmem.xcol{bit}.q{row}"] = np.full_like(time, q)
            signals[f"xmem.xcol{bit}.qb{row}"] = np.full_like(time, qb)
    path = tmp_path / "retention.dat"
    write(path, time, signals)
    return load(path)


@pytest.fixture
def expected(monkeypatch):
    monkeypatch.setattr(retention, "expectations",
                        lambda bench: {"samples": READS, "edges_ns": list(EDGES)})


def test_held_checkerboard_loses_nothing(tmp_path, expected):
    hold_wave(tmp_path)
    figures = retention.measure(tmp_path, VDD, HOLD)
    assert figures["bits_lost"] == 0
    assert figures["read_errors"] == 0
    assert figures["done_high"] == 0


def test_flipped_and_collapsed_cells_are_counted(tmp_path, expected):
    hold_wave(tmp_path, wrong=[(3, 4), (15, 0)], weak=[(7, 7)])
    assert retention.measure(tmp_path, VDD, HOLD)["bits_lost"] == 3


def test_every_cell_inverted_is_lost(tmp_path):
    wrong = [(r, b) for r in range(16) for b in range(16)]
    wave = hold_wave(tmp_path, wrong=wrong)
    assert retention.lost_bits(wave, 223 * NS, HOLD) == 256


def test_read_back_bits_are_counted(tmp_path, expected):
    # two bits of the first word and the whole second word swapped
    hold_wave(tmp_path, words=(0x5555 ^ 0x0003, 0x5555))
    assert retention.measure(tmp_path, VDD, HOLD)["read_errors"] == 18


def test_vdd_current_at_the_hold_end(tmp_path, expected):
    # the 50 uA pulse at 100-101 ns lies before the window and must not count
    hold_wave(tmp_path, current_ua=0.4)
    assert retention.measure(tmp_path, VDD, HOLD)["vdd_current_ua"] == pytest.approx(0.4, rel=0.01)


def test_vdd_current_window_ends_at_the_hold(tmp_path):
    wave = hold_wave(tmp_path)
    wave["i(vdd)"] = np.where(wave["time"] > 203 * NS, -1e-6, 0.0)
    # half of the 20 ns window draws 1 uA
    assert retention.vdd_current(wave) == pytest.approx(0.5e-6, rel=0.01)


def test_done_high_at_the_first_edge(tmp_path, expected):
    hold_wave(tmp_path, done=[225.5])
    assert retention.measure(tmp_path, VDD, HOLD)["done_high"] == 1


def test_done_after_the_first_edge_is_not_counted(tmp_path, expected):
    # a read raises done after its own edge
    hold_wave(tmp_path, done=[227.0, 237.0])
    assert retention.measure(tmp_path, VDD, HOLD)["done_high"] == 0


def test_no_edge_after_return_fails(tmp_path):
    wave = hold_wave(tmp_path, edges=(10.0,))
    with pytest.raises(MeasureError):
        retention.done_at_edges(wave, 221 * NS, VDD)


def test_vdda_that_never_returns_fails(tmp_path, expected):
    hold_wave(tmp_path, back=260.0)
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_vdda_back_after_the_first_edge_fails(tmp_path, expected):
    hold_wave(tmp_path, back=228.0)
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_run_cut_short_fails(tmp_path, expected):
    hold_wave(tmp_path, stop=240.0)
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_missing_file_fails(tmp_path, expected):
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, VDD, HOLD)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    write(tmp_path / "retention.dat", time, {"xmem.xcol0.q0": time})
    with pytest.raises(MeasureError):
        retention.lost_bits(load(tmp_path / "retention.dat"), 0.5e-9, HOLD)


def test_current_under_its_wrdata_name(tmp_path):
    time = np.linspace(0, 245 * NS, 11)
    path = tmp_path / "retention.dat"
    path.write_text("time vdd#branch\n" + "\n".join(f"{t:.6e} -3e-07" for t in time) + "\n")
    assert retention.vdd_current(load(path)) == pytest.approx(0.3e-6, rel=1e-3)


def test_missing_current_fails(tmp_path):
    time = np.linspace(0, 245 * NS, 11)
    write(tmp_path / "retention.dat", time, {"vdda": time * 0 + VDD})
    with pytest.raises(MeasureError):
        retention.vdd_current(load(tmp_path / "retention.dat"))

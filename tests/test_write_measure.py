# ============================================================================
# tests/test_write_measure.py  write bench measurement
# ============================================================================

import numpy as np
import pytest

from measure import write
from measure.waveforms import MeasureError, load
from tests.wavefile import steps, write as write_file

VDD = 1.62
NS = 1e-9


def one_write(tmp_path, one, wl_rise=1.0, lc_fall=2.0, q_settle=2.3, fail=False):
    """A write at edge 0 into row 5, times in ns after the edge."""
    time = np.linspace(0, 10 * NS, 2001)
    old = 0 if one else 1
    new = old if fail else 1 - old
    signals = {
        "xmem.wl5": steps(time, [(wl_rise * NS, 1), (lc_fall * NS, 0)], VDD),
        "xmem.lc5": steps(time, [(wl_rise * NS - 0.1 * NS, 1), (lc_fall * NS, 0)], VDD),
        "xmem.lcb5": steps(time, [(wl_rise * NS - 0.1 * NS, 0), (lc_fall * NS, 1)], VDD, start=1),
        "xmem.xcol0.q5": steps(time, [(q_settle * NS - 1 * NS, 0.5), (q_settle * NS, new)], VDD, start=old),
        "xmem.xcol0.qb5": steps(time, [(q_settle * NS - 0.5 * NS, 1 - new)], VDD, start=1 - old),
    }
    path = tmp_path / "write.dat"
    write_file(path, time, signals)
    return load(path)


@pytest.mark.parametrize("one", [True, False])
def test_settling_after_loop_close_sets_the_time(tmp_path, one):
    wave = one_write(tmp_path, one)
    # q enters its 10% band 90% up a 50 ps ramp from mid-level: within 50 ps of 2.3 ns
    result = write.write_time(wave, 0.0, 10 * NS, one, VDD)
    assert result == pytest.approx(1.3 * NS, abs=60e-12)


def test_loop_close_sets_the_time_when_q_is_early(tmp_path):
    wave = one_write(tmp_path, True, lc_fall=2.5, q_settle=1.6)
    assert write.write_time(wave, 0.0, 10 * NS, True, VDD) == pytest.approx(1.5 * NS, abs=40e-12)


def test_failed_write_is_none(tmp_path):
    wave = one_write(tmp_path, True, fail=True)
    assert write.write_time(wave, 0.0, 10 * NS, True, VDD) is None


def test_wrong_polarity_expectation_is_none(tmp_path):
    wave = one_write(tmp_path, True)
    assert write.write_time(wave, 0.0, 10 * NS, False, VDD) is None


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    write_file(tmp_path / "write.dat", time, {"xmem.wl5": time * 0})
    with pytest.raises(MeasureError):
        write.write_time(load(tmp_path / "write.dat"), 0.0, NS, True, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        write.measure(tmp_path, VDD)


def two_writes(tmp_path, first, second):
    """A 1 written at edge 0 and a 0 at edge 10 ns, each settling the given
    ns after its wordline rise at 1 ns past the edge."""
    time = np.linspace(0, 20 * NS, 4001)
    wl = [(1 * NS, 1), (2 * NS, 0), (11 * NS, 1), (12 * NS, 0)]
    lc = [(0.9 * NS, 1), (1.9 * NS, 0), (10.9 * NS, 1), (11.9 * NS, 0)]
    lcb = [(0.9 * NS, 0), (1.9 * NS, 1), (10.9 * NS, 0), (11.9 * NS, 1)]
    q = [((1 + first) * NS, 1), ((11 + second) * NS, 0)]
    qb = [((1 + first) * NS, 0), ((11 + second) * NS, 1)]
    signals = {"xmem.wl5": steps(time, wl, VDD), "xmem.lc5": steps(time, lc, VDD),
               "xmem.lcb5": steps(time, lcb, VDD, start=1),
               "xmem.xcol0.q5": steps(time, q, VDD), "xmem.xcol0.qb5": steps(time, qb, VDD, start=1)}
    write_file(tmp_path / "write.dat", time, signals)
    return load(tmp_path / "write.dat")


@pytest.mark.parametrize("first, second", [(1.8, 1.2), (1.2, 1.8)])
def test_slower_write_is_the_figure_in_either_order(tmp_path, first, second):
    wave = two_writes(tmp_path, first, second)
    cycles = [("W", 5, 0xFFFF), ("W", 5, 0x0000)]
    figures = write.summarise(wave, cycles, [0.0, 10 * NS], 10 * NS, VDD)
    assert figures["failures"] == 0
    assert figures["t_write_ns"] == pytest.approx(1.8, abs=0.06)


def test_a_failed_write_drops_the_time(tmp_path):
    wave = two_writes(tmp_path, 1.2, 1.2)
    cycles = [("W", 5, 0xFFFF), ("W", 5, 0xFFFF)]
    figures = write.summarise(wave, cycles, [0.0, 10 * NS], 10 * NS, VDD)
    assert figures["failures"] == 1
    assert "t_write_ns" not in figures


# ----------------------------------------------------------------------------
# loop order
# ----------------------------------------------------------------------------
def ordered_write(tmp_path, lc_fall, lcb_rise, wl_fall=2.0):
    """One write with the wordline up at 1 ns; times in ns after the edge."""
    time = np.linspace(0, 10 * NS, 2001)
    signals = {
        "xmem.wl5": steps(time, [(1 * NS, 1), (wl_fall * NS, 0)], VDD),
        "xmem.lc5": steps(time, [(0.9 * NS, 1), (lc_fall * NS, 0)], VDD),
        "xmem.lcb5": steps(time, [(0.9 * NS, 0), (lcb_rise * NS, 1)], VDD, start=1),
    }
    write_file(tmp_path / "write.dat", time, signals)
    return load(tmp_path / "write.dat")


@pytest.mark.parametrize("lc_fall, lcb_rise", [(1.6, 1.7), (1.7, 1.6)])
def test_order_takes_the_later_of_the_loop_pair(tmp_path, lc_fall, lcb_rise):
    wave = ordered_write(tmp_path, lc_fall, lcb_rise)
    assert write.loop_order(wave, 0.0, 10 * NS, VDD) == pytest.approx(300e-12, abs=5e-12)


def test_order_is_negative_when_the_wordline_falls_first(tmp_path):
    wave = ordered_write(tmp_path, 2.2, 2.25, wl_fall=2.0)
    assert write.loop_order(wave, 0.0, 10 * NS, VDD) == pytest.approx(-250e-12, abs=5e-12)


def test_order_is_none_without_a_wordline_fall(tmp_path):
    wave = ordered_write(tmp_path, 1.6, 1.7, wl_fall=12.0)
    assert write.loop_order(wave, 0.0, 10 * NS, VDD) is None


def two_ordered_writes(tmp_path, first, second):
    """Two writes whose wordlines fall first and second ns after their loops
    close, at 1.9 and 11.9 ns."""
    time = np.linspace(0, 20 * NS, 4001)
    wl = [(1 * NS, 1), ((1.9 + first) * NS, 0), (11 * NS, 1), ((11.9 + second) * NS, 0)]
    lc = [(0.9 * NS, 1), (1.9 * NS, 0), (10.9 * NS, 1), (11.9 * NS, 0)]
    lcb = [(0.9 * NS, 0), (1.9 * NS, 1), (10.9 * NS, 0), (11.9 * NS, 1)]
    q = [(1.5 * NS, 1), (11.5 * NS, 0)]
    qb = [(1.5 * NS, 0), (11.5 * NS, 1)]
    signals = {"xmem.wl5": steps(time, wl, VDD), "xmem.lc5": steps(time, lc, VDD),
               "xmem.lcb5": steps(time, lcb, VDD, start=1),
               "xmem.xcol0.q5": steps(time, q, VDD), "xmem.xcol0.qb5": steps(time, qb, VDD, start=1)}
    write_file(tmp_path / "write.dat", time, signals)
    return load(tmp_path / "write.dat")


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_least_order_is_the_figure_in_either_order(tmp_path, first, second):
    wave = two_ordered_writes(tmp_path, first, second)
    cycles = [("W", 5, 0xFFFF), ("W", 5, 0x0000)]
    figures = write.summarise(wave, cycles, [0.0, 10 * NS], 10 * NS, VDD)
    assert figures["failures"] == 0
    assert figures["order_ps"] == pytest.approx(100, abs=5)


def test_order_is_left_out_when_a_write_lacks_it(tmp_path):
    wave = two_ordered_writes(tmp_path, 0.1, 9.0)
    cycles = [("W", 5, 0xFFFF), ("W", 5, 0x0000)]
    figures = write.summarise(wave, cycles, [0.0, 10 * NS], 10 * NS, VDD)
    assert "order_ps" not in figures


def test_no_write_in_the_expectations_fails(tmp_path):
    wave = two_ordered_writes(tmp_path, 0.1, 0.1)
    with pytest.raises(MeasureError):
        write.summarise(wave, [("R", 5, 0)], [0.0], 10 * NS, VDD)

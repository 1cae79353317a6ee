# ============================================================================
# tests/test_function_measure.py  function bench measurement
# ============================================================================

import numpy as np
import pytest

from measure import function
from measure.waveforms import MeasureError, load
from tests.wavefile import steps, write

VDD = 1.8
NS = 1e-9


def macro_wave(tmp_path, words, wl_fall, pch_fall, name="function.dat"):
    """Two accesses (edges 10 and 20 ns) on rows 3 and 7; dout shows words[0]
    from 12 ns and words[1] from 22 ns; dout is 0 before."""
    time = np.linspace(0, 30 * NS, 3001)
    signals = {"xmem.pch_b": steps(time, [(10 * NS, 1), (pch_fall[0], 0), (20 * NS, 1), (pch_fall[1], 0)], VDD)}
    for row in range(16):
        changes = []
        if row == 3:
            changes = [(10.3 * NS, 1), (wl_fall[0], 0)]
        if row == 7:
            changes = [(20.3 * NS, 1), (wl_fall[1], 0)]
        signals[f"xmem.wl{row}"] = steps(time, changes, VDD)
    for bit in range(16):
        changes = [(12 * NS, (words[0] >> bit) & 1), (22 * NS, (words[1] >> bit) & 1)]
        signals[f"dout{bit}"] = steps(time, changes, VDD)
    path = tmp_path / name
    write(path, time, signals)
    return load(path)


SAMPLES = [{"time_ns": 5, "word": 0, "what": "after reset"},
           {"time_ns": 19, "word": 0x5A5A, "what": "read"},
           {"time_ns": 29, "word": 0xFFFF, "what": "read"}]


def test_clean_reads_have_no_errors(tmp_path):
    wave = macro_wave(tmp_path, [0x5A5A, 0xFFFF], [12 * NS, 22 * NS], [12.5 * NS, 22.5 * NS])
    assert function.bit_errors(wave, SAMPLES, VDD) == (0, 0)


def test_flipped_bits_are_counted(tmp_path):
    wave = macro_wave(tmp_path, [0x5A5B, 0x7FFE], [12 * NS, 22 * NS], [12.5 * NS, 22.5 * NS])
    assert function.bit_errors(wave, SAMPLES, VDD) == (3, 0)


def test_dout_after_reset_is_checked(tmp_path):
    samples = [{"time_ns": 15, "word": 0, "what": "after reset"}]
    wave = macro_wave(tmp_path, [0x0003, 0], [12 * NS, 22 * NS], [12.5 * NS, 22.5 * NS])
    assert function.bit_errors(wave, samples, VDD) == (2, 2)


def test_half_level_counts_as_error(tmp_path):
    wave = macro_wave(tmp_path, [0, 0], [12 * NS, 22 * NS], [12.5 * NS, 22.5 * NS])
    wave["dout4"] = np.full_like(wave["time"], 0.5 * VDD)
    assert function.bit_errors(wave, [{"time_ns": 19, "word": 0, "what": "read"}], VDD) == (1, 0)


@pytest.mark.parametrize("gaps", [(0.5, 0.2), (0.2, 0.5)])
def test_least_wordline_to_precharge_gap_in_either_order(tmp_path, gaps):
    falls = [12 * NS, 22 * NS]
    pch = [falls[0] + gaps[0] * NS, falls[1] + gaps[1] * NS]
    wave = macro_wave(tmp_path, [0, 0], falls, pch)
    gap = function.wordline_to_precharge(wave, [10 * NS, 20 * NS], 10 * NS, VDD)
    # wl crosses 20% 80% of the way down a 50 ps ramp, pch_b crosses 80% 20% of the way
    assert gap == pytest.approx(min(gaps) * NS - 30e-12, abs=3e-12)


def test_precharge_before_wordline_fall_is_negative(tmp_path):
    wave = macro_wave(tmp_path, [0, 0], [12 * NS, 22 * NS], [11.5 * NS, 22.5 * NS])
    assert function.wordline_to_precharge(wave, [10 * NS, 20 * NS], 10 * NS, VDD) < -0.4 * NS


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        function.measure(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "function.dat").write_text("time v(dout0)\n0 0.1\n1e-9 garbage\n")
    with pytest.raises(MeasureError):
        function.measure(tmp_path, VDD)


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 30 * NS, 11)
    write(tmp_path / "function.dat", time, {"dout0": time * 0})
    with pytest.raises(MeasureError):
        function.measure(tmp_path, VDD)

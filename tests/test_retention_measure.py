# ============================================================================
# tests/test_retention_measure.py  retention bench measurement
# ============================================================================

import numpy as np
import pytest

from measure import retention
from measure.waveforms import MeasureError, load
from tests.wavefile import write

HOLD = 1.0


def array_wave(tmp_path, flip, wrong=(), weak=(), name="retention_0.dat"):
    time = np.linspace(0, 100e-9, 5)
    signals = {}
    for row in range(16):
        for bit in range(16):
            one = ((row + bit) % 2) ^ flip
            if (row, bit) in wrong:
                one ^= 1
            q, qb = (HOLD, 0.0) if one else (0.0, HOLD)
            if (row, bit) in weak:
                q, qb = 0.55, 0.45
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
    assert retention.measure(tmp_path, 1.8, HOLD)["bits_lost"] == 3


def test_missing_second_file_fails(tmp_path):
    array_wave(tmp_path, 0, name="retention_0.dat")
    with pytest.raises(MeasureError):
        retention.measure(tmp_path, 1.8, HOLD)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    write(tmp_path / "retention_0.dat", time, {"xmem.xcol0.q0": time})
    with pytest.raises(MeasureError):
        retention.lost_bits(load(tmp_path / "retention_0.dat"), 0, HOLD)

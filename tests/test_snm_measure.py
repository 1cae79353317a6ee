# ============================================================================
# tests/test_snm_measure.py  read SNM from butterfly curves
# ============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import snm
from measure.waveforms import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"
VDD = 1.62
RAMP = 0.01


def inverter(x, trip):
    """A near-ideal inverter: a linear ramp of RAMP volts centred on trip."""
    return VDD * np.clip((trip + RAMP / 2 - x) / RAMP, 0, 1)


def butterfly(trip_a, trip_b, points=811):
    sweep = np.linspace(0, VDD, points)
    curve_a = (sweep, inverter(sweep, trip_a))      # q forced, qb follows
    curve_b = (inverter(sweep, trip_b), sweep)      # qb forced, q follows
    return curve_a, curve_b


def write_sweeps(folder, curve_a, curve_b):
    sweep = np.linspace(0, VDD, len(curve_a[0]))
    for name, (q, qb) in ((snm.CURVE_A, curve_a), (snm.CURVE_B, curve_b)):
        rows = [" v-sweep v(q) v(qb)"] + [f" {s:.9e} {a:.9e} {b:.9e}" for s, a, b in zip(sweep, q, qb)]
        (folder / name).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("trip_a, trip_b, low, high", [
    # q-low lobe is min(trip_a, VDD - trip_b), q-high lobe min(VDD - trip_a, trip_b)
    (0.60, 0.90, 0.60, 0.90),
    (1.00, 0.70, 0.92, 0.62),
])
def test_lobes_of_step_inverters(trip_a, trip_b, low, high):
    lobes = snm.lobes(*butterfly(trip_a, trip_b))
    assert lobes[0] == pytest.approx(low, abs=RAMP)
    assert lobes[1] == pytest.approx(high, abs=RAMP)
    assert snm.snm(*butterfly(trip_a, trip_b)) == pytest.approx(min(low, high), abs=RAMP)


def test_symmetric_cell_gives_half_the_supply():
    assert snm.snm(*butterfly(VDD / 2, VDD / 2)) == pytest.approx(VDD / 2, abs=RAMP)


def test_a_closed_lobe_gives_no_margin():
    # a curve B that never leaves vdd: q stays high whatever qb, so one lobe is gone
    sweep = np.linspace(0, VDD, 401)
    curve_a = (sweep, inverter(sweep, VDD / 2))
    curve_b = (VDD - 0.001 * sweep, sweep)
    assert snm.snm(curve_a, curve_b) <= 0.01


def test_measure_reads_the_bench_files(tmp_path):
    write_sweeps(tmp_path, *butterfly(0.60, 0.90))
    assert snm.measure(tmp_path, VDD)["snm_mv"] == pytest.approx(600, abs=10)


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
def test_a_missing_file_fails(tmp_path):
    write_sweeps(tmp_path, *butterfly(0.60, 0.90))
    (tmp_path / snm.CURVE_B).unlink()
    with pytest.raises(MeasureError):
        snm.measure(tmp_path, VDD)


def test_a_garbled_file_fails():
    with pytest.raises(MeasureError):
        snm.measure(CASES / "garbled", VDD)


def test_a_curve_that_folds_back_fails(tmp_path):
    sweep = np.linspace(0, VDD, 401)
    folded = (sweep, VDD - sweep + 0.3 * np.sin(20 * sweep))
    with pytest.raises(MeasureError):
        snm.lobes(folded, (inverter(sweep, 0.8), sweep))


def test_the_script_exits_non_zero_without_its_files(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout

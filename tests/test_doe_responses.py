# ============================================================================
# tests/test_doe_responses.py  cell responses from ngspice tables
# ============================================================================

import numpy as np
import pytest

from doe import benches, design, spread
from measure.waveforms import MeasureError
from tests.wavefile import steps, write

NS = 1e-9
VDD = 1.62


# ----------------------------------------------------------------------------
# leakage and read current
# ----------------------------------------------------------------------------
def leakage_table(path, currents):
    time = np.linspace(0, benches.LEAK_STOP, 401)
    signals = {}
    for k, (zero, one) in enumerate(currents):
        # a start-up spike ahead of the window must not count
        signals[f"i(vdda_{k}_0)"] = np.where(time < 2 * NS, -1e-6, -zero)
        signals[f"i(vdda_{k}_1)"] = np.where(time < 2 * NS, -1e-6, -one)
    write(path / "leakage.dat", time, signals)


def test_leakage_is_the_mean_of_both_states(tmp_path):
    leakage_table(tmp_path, [(100e-12, 300e-12), (2e-9, 1e-9)])
    assert benches.leakage(tmp_path, 2) == pytest.approx([200e-12, 1.5e-9], rel=1e-6)


def test_leakage_out_of_vdda_fails(tmp_path):
    leakage_table(tmp_path, [(-100e-12, 300e-12)])
    with pytest.raises(MeasureError):
        benches.leakage(tmp_path, 1)


def test_leakage_of_a_missing_variant_fails(tmp_path):
    leakage_table(tmp_path, [(100e-12, 300e-12)])
    with pytest.raises(MeasureError):
        benches.leakage(tmp_path, 2)


def read_table(path, temp, currents):
    time = np.linspace(0, benches.READ_STOP, 201)
    write(path / f"read_{temp}.dat", time,
          {f"i(vbl_{k})": np.full_like(time, -current) for k, current in enumerate(currents)})


def test_read_takes_the_weaker_temperature_in_either_order(tmp_path):
    read_table(tmp_path, -40, [60e-6, 40e-6])
    read_table(tmp_path, 85, [45e-6, 50e-6])
    assert benches.weaker_read(tmp_path, 2) == pytest.approx([45e-6, 40e-6])


def test_a_missing_read_table_fails(tmp_path):
    read_table(tmp_path, -40, [60e-6])
    with pytest.raises(MeasureError):
        benches.weaker_read(tmp_path, 1)


def test_a_garbled_read_table_fails(tmp_path):
    read_table(tmp_path, -40, [60e-6])
    read_table(tmp_path, 85, [60e-6])
    text = (tmp_path / "read_85.dat").read_text().split("\n")
    text[5] = text[5][:12] + "x" + text[5][13:]
    (tmp_path / "read_85.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        benches.weaker_read(tmp_path, 1)


# ----------------------------------------------------------------------------
# SNM statistic
# ----------------------------------------------------------------------------
def test_mean_minus_three_sigma():
    values = [0.20, 0.22, 0.18, 0.20]
    sigma = np.std(values, ddof=1)
    assert benches.mean_minus_3sigma(values) == pytest.approx(0.20 - 3 * sigma)
    with pytest.raises(MeasureError):
        benches.mean_minus_3sigma([0.2])


# ----------------------------------------------------------------------------
# write
# ----------------------------------------------------------------------------
def write_table(path, corner, settle_one, settle_zero, fail_one=False):
    time = np.linspace(0, 4.5 * NS, 901)
    signals = {"wl_0_1": steps(time, [(1.0 * NS, 1), (2.2 * NS, 0)], VDD)}
    for value, settle in ((1, settle_one), (0, settle_zero)):
        old = 1 - value
        new = old if (value == 1 and fail_one) else value
        signals[f"q_0_{value}"] = steps(time, [(settle * NS - 0.05 * NS, new)], VDD, start=old)
        signals[f"qb_0_{value}"] = steps(time, [(settle * NS - 0.05 * NS, 1 - new)], VDD, start=1 - old)
    write(path / f"write_{corner}.dat", time, signals)


def test_write_times_from_the_wordline(tmp_path):
    write_table(tmp_path, "ss", settle_one=2.6, settle_zero=1.5)
    entry = benches.write_results(tmp_path, 1, "ss")[0]
    # wordline 50% at 1.025 ns; each node inside 10% 45 ps into its 50 ps ramp
    assert entry[1][0] and entry[1][1] == pytest.approx(2.6 * NS - 1.025 * NS - 0.005 * NS, abs=10e-12)
    assert entry[0][0] and entry[0][1] == pytest.approx(1.5 * NS - 1.025 * NS - 0.005 * NS, abs=10e-12)


def test_a_write_that_does_not_flip_fails(tmp_path):
    write_table(tmp_path, "sf", settle_one=2.6, settle_zero=1.5, fail_one=True)
    entry = benches.write_results(tmp_path, 1, "sf")[0]
    assert entry[1] == (False, None)
    assert entry[0][0]


def test_a_missing_write_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.write_results(tmp_path, 1, "ss")


# ----------------------------------------------------------------------------
# fold-over and relative fit
# ----------------------------------------------------------------------------
def test_the_experiment_is_orthogonal_and_balanced():
    assert design.EXPERIMENT.shape == (16, 7)
    assert design.is_orthogonal(design.EXPERIMENT)
    assert len({tuple(row) for row in design.EXPERIMENT.tolist()}) == 16


def test_foldover_keeps_an_interaction_off_the_other_factors():
    truth = np.array([100.0, 5.0, 7.0, -3.0, 2.0, 1.0, 0.0, 0.0])

    def response(x):
        return truth[0] + x @ truth[1:] + 50.0 * x[:, 1] * x[:, 3]

    # in 0/1 coding half of the 2x4 interaction belongs to factors 2 and 4
    fitted = design.fit(design.EXPERIMENT, response(design.EXPERIMENT))
    assert fitted[1:] == pytest.approx(truth[1:] + np.array([0, 25.0, 0, 25.0, 0, 0, 0]), abs=1e-9)
    # the L8 alone puts the rest on factor 6, which is aliased with 2x4
    saturated = design.fit(design.L8, response(design.L8))
    assert saturated[6] == pytest.approx(truth[6] - 25.0, abs=1e-9)


def test_relative_fit_holds_the_small_runs():
    x = design.EXPERIMENT
    truth = np.array([1e-10, 5e-10, 2e-7, 4e-9, 2.5e-7, 1.6e-9, 0.0, 0.0])
    values = truth[0] + x @ truth[1:] + 3e-9 * x[:, 1] * x[:, 3]
    plain = design.fit(x, values)
    relative = design.fit(x, values, relative=True)
    smallest = values.argmin()
    assert abs(design.predict(relative, x[smallest]) / values[smallest] - 1) < 0.02
    assert abs(design.predict(plain, x[smallest]) / values[smallest] - 1) > 0.1
    with pytest.raises(design.DesignError):
        design.fit(x, values - 1e-9, relative=True)


# ----------------------------------------------------------------------------
# flip of a written 1
# ----------------------------------------------------------------------------
def flip_table(path, corner, flips, qr_start=0.0, value=1):
    """Wordline 50% at 0.6 ns; qr of variant k crosses mid-rail towards
    value at flips[k] ns (None: it stays where it was)."""
    time = np.linspace(0, benches.FLIP_STOP, 701)
    signals = {}
    for k, flip in enumerate(flips):
        signals[f"wl_{k}"] = steps(time, [(0.575 * NS, 1)], VDD)
        changes = [] if flip is None else [(flip * NS - 0.025 * NS, value)]
        signals[f"xcell_{k}.qr"] = steps(time, changes, VDD, start=qr_start)
    write(path / benches.flip_table_name(corner, value), time, signals)


def test_flip_time_runs_from_the_wordline_to_qr(tmp_path):
    flip_table(tmp_path, "ss", [1.4, 0.9])
    assert benches.flip_times(tmp_path, 2, "ss") == pytest.approx([0.8 * NS, 0.3 * NS], abs=2e-12)


def test_a_cell_that_does_not_flip_gets_the_window(tmp_path):
    flip_table(tmp_path, "ss", [None, 1.0])
    times = benches.flip_times(tmp_path, 2, "ss")
    assert times[0] == pytest.approx(benches.FLIP_STOP - 0.6 * NS, abs=2e-12)
    assert times[1] == pytest.approx(0.4 * NS, abs=2e-12)


@pytest.mark.parametrize("order", [("sf", "ss"), ("ss", "sf")])
def test_flip_takes_the_worse_corner_in_either_order(tmp_path, order):
    slow, fast = order
    flip_table(tmp_path, slow, [1.5, 0.8])
    flip_table(tmp_path, fast, [0.9, 1.2])
    assert benches.worse_flip(tmp_path, 2) == pytest.approx([0.9 * NS, 0.6 * NS], abs=2e-12)


def test_qr_high_ahead_of_the_wordline_fails(tmp_path):
    flip_table(tmp_path, "ss", [1.4], qr_start=1.0)
    with pytest.raises(MeasureError):
        benches.flip_times(tmp_path, 1, "ss")


def test_a_missing_or_short_flip_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.flip_times(tmp_path, 1, "ss")
    flip_table(tmp_path, "ss", [1.4])
    with pytest.raises(MeasureError):
        benches.flip_times(tmp_path, 2, "ss")


def test_the_access_device_moves_the_simulated_flip(tmp_path):
    # one short deck at ss: the same cell with a standard and a
    # low-threshold access device
    standard, low = (0, 0, 0, 0, 0, 1, 0), (1, 0, 0, 0, 0, 1, 0)
    benches.run(benches.flip_deck([standard, low], "ss"), tmp_path, "flip_ss")
    times = benches.flip_times(tmp_path, 2, "ss")
    assert 0.05 * NS < times[1] < benches.FLIP_STOP
    assert times[0] > 1.2 * times[1]


def test_flip_of_a_written_0_times_qr_falling(tmp_path):
    flip_table(tmp_path, "ss_mm", [1.1, 0.85, None], qr_start=1.0, value=0)
    times = benches.flip_times(tmp_path, 3, "ss_mm", value=0)
    assert times == pytest.approx([0.5 * NS, 0.25 * NS, benches.FLIP_STOP - 0.6 * NS], abs=2e-12)
    # the written 1's table is another file
    with pytest.raises(MeasureError):
        benches.flip_times(tmp_path, 3, "ss_mm")


def test_qr_low_ahead_of_a_written_0_fails(tmp_path):
    flip_table(tmp_path, "ss", [1.1], qr_start=0.0, value=0)
    with pytest.raises(MeasureError):
        benches.flip_times(tmp_path, 1, "ss", value=0)


def test_flip_deck_drives_the_written_value():
    one, zero = (benches.flip_deck([(1, 0, 0, 0, 0, 0, 1)], "ss_mm", value) for value in (1, 0))
    assert "xdrive_bl_0 one " in one and ".ic v(q_0)=0 v(qb_0)=1.62" in one
    assert "xdrive_bl_0 zero " in zero and ".ic v(q_0)=1.62 v(qb_0)=0" in zero
    assert ".lib" in zero and " ss_mm" in zero and "flip_ss_mm_0.dat" in zero


# ----------------------------------------------------------------------------
# mismatch spread
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("times, expected", [
    ([0.8e-9, 1.1e-9, 0.9e-9], (1, 1.1e-9)),
    ([1.1e-9, 0.8e-9, 0.9e-9], (0, 1.1e-9)),
])
def test_spread_takes_the_slowest_sample_in_either_order(times, expected):
    index, time = spread.slowest(times)
    assert index == expected[0] and time == pytest.approx(expected[1])


@pytest.mark.parametrize("times", [[], [0.8e-9, np.nan]])
def test_spread_of_missing_or_garbled_times_fails(times):
    with pytest.raises(MeasureError):
        spread.slowest(times)

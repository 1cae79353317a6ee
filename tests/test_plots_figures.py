# ============================================================================
# tests/test_plots_figures.py  figures that the datasheet plots pick
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from measure import snm
from tests.test_write_measure import two_writes

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

VDD = 1.62
NS = 1e-9


# ----------------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------------
def deck(process="ss", vdd=1.62, temp=-40):
    return (f"* run at {process}\n"
            f".include /opt/pdk/sky130A/libs.tech/combined/corners/{process}.spice\n"
            f".temp {temp}\n.param vdd={vdd}\n.param vhold=1.0\n")


def sample_run(tmp_path, bench, figures, decks=None):
    """A signoff run folder holding one post.log and deck a sample."""
    folder = tmp_path / "spec" / bench
    for name, text in figures.items():
        point = folder / name
        point.mkdir(parents=True)
        (point / "post.log").write_text(text)
        (point / "run.sp").write_text((decks or {}).get(name, deck()))
    return folder


def test_figures_are_read_by_name(tmp_path):
    (tmp_path / "post.log").write_text("failures = 0\nt_write_ns = 1.72533\n\norder_ps = 746.761\n")
    assert plots.read_figures(tmp_path / "post.log") == {"failures": 0, "t_write_ns": 1.72533, "order_ps": 746.761}


@pytest.mark.parametrize("text", ["t_write_ns = 1.7x\n", "measure error: no waveform file\n", "",
                                  "t_write_ns = nan\n", " = 3\n"])
def test_garbled_figures_fail(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "post.log")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "post.log")


def test_a_sample_without_the_figure_fails(tmp_path):
    folder = sample_run(tmp_path, "write", {"ss_sample_1": "t_write_ns = 1.6\n", "ss_sample_2": "failures = 1\n"})
    with pytest.raises(plots.PlotError):
        plots.sample_figures(folder, "t_write_ns")


def test_an_empty_bench_folder_fails(tmp_path):
    (tmp_path / "spec" / "write").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.sample_figures(tmp_path / "spec" / "write", "t_write_ns")


def test_a_missing_bench_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.bench_folder(tmp_path, "write")


# ----------------------------------------------------------------------------
# picking a sample
# ----------------------------------------------------------------------------
def test_slowest_and_weakest_samples(tmp_path):
    folder = sample_run(tmp_path, "write", {f"ss_sample_{k}": f"t_write_ns = {value}\n"
                                            for k, value in ((1, 1.604), (2, 1.627), (6, 1.725), (10, 1.593))})
    values = plots.sample_figures(folder, "t_write_ns")
    assert plots.extreme(values, largest=True) == ("ss_sample_6", 1.725)
    assert plots.extreme(values, largest=False) == ("ss_sample_10", 1.593)


@pytest.mark.parametrize("first, second", [(1.2, 1.8), (1.8, 1.2)])
def test_unequal_values_in_either_order(first, second):
    values = {"sample_1": first, "sample_2": second}
    slow = "sample_1" if first > second else "sample_2"
    fast = "sample_2" if slow == "sample_1" else "sample_1"
    assert plots.extreme(values, largest=True) == (slow, 1.8)
    assert plots.extreme(values, largest=False) == (fast, 1.2)


def test_a_tie_goes_to_the_lower_sample_number():
    values = {"sample_10": 1.5, "sample_2": 1.5, "sample_3": 1.0}
    assert plots.extreme(values, largest=True) == ("sample_2", 1.5)


def test_no_values_fail():
    with pytest.raises(plots.PlotError):
        plots.extreme({}, largest=True)


# ----------------------------------------------------------------------------
# run conditions
# ----------------------------------------------------------------------------
def test_conditions_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(deck("sf", 1.62, -40))
    assert plots.run_conditions(tmp_path / "run.sp") == ("sf", 1.62, -40.0)


@pytest.mark.parametrize("text", [".temp 27\n.param vdd=1.8\n", ".include x/corners/tt.spice\n.temp 27\n",
                                  ".include x/corners/tt.spice\n.param vdd=1.8\n"])
def test_a_deck_without_its_conditions_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.run_conditions(tmp_path / "run.sp")


def test_access_points_rise_in_temperature(tmp_path):
    logs = {"ss_temp_85.0": "t_access_ns = 4.70\nclk_to_wl_ns = 2.1\n",
            "ss_temp_-40.0": "t_access_ns = 4.88\nclk_to_wl_ns = 2.23\n"}
    decks = {"ss_temp_85.0": deck(temp=85), "ss_temp_-40.0": deck(temp=-40)}
    folder = sample_run(tmp_path, "read_access", logs, decks)
    points, setting = plots.access_points(folder)
    assert points == [(-40.0, 4.88, 2.23), (85.0, 4.70, 2.1)]
    assert setting == ("ss", 1.62)


def test_access_points_of_mixed_corners_fail(tmp_path):
    logs = {"a": "t_access_ns = 4.7\nclk_to_wl_ns = 2.1\n", "b": "t_access_ns = 4.8\nclk_to_wl_ns = 2.2\n"}
    folder = sample_run(tmp_path, "read_access", logs, {"a": deck("ss", temp=0), "b": deck("tt", temp=40)})
    with pytest.raises(plots.PlotError):
        plots.access_points(folder)


def test_a_single_access_point_fails(tmp_path):
    folder = sample_run(tmp_path, "read_access", {"a": "t_access_ns = 4.7\nclk_to_wl_ns = 2.1\n"})
    with pytest.raises(plots.PlotError):
        plots.access_points(folder)


# ----------------------------------------------------------------------------
# butterfly squares
# ----------------------------------------------------------------------------
def inverter(x, trip, ramp=0.01):
    return VDD * np.clip((trip + ramp / 2 - x) / ramp, 0, 1)


def butterfly(trip_a, trip_b, points=811):
    sweep = np.linspace(0, VDD, points)
    return (sweep, inverter(sweep, trip_a)), (inverter(sweep, trip_b), sweep)


def test_ideal_butterfly_squares():
    # Ideal inverters with trips at 0.6 V (A) and 0.9 V (B): the lobe with q
    # low spans q 0 to 0.6 V and qb 0.9 to 1.62 V, the other q 0.6 to 1.62 V
    # and qb 0 to 0.9 V.
    squares = plots.lobe_squares(*butterfly(0.6, 0.9))
    assert [side for _, _, side in squares] == pytest.approx([0.6, 0.9], abs=0.01)
    (q_low, qb_low, side_low), (q_high, qb_high, side_high) = squares
    assert q_low == pytest.approx(0.0, abs=0.01)
    assert 0.89 <= qb_low and qb_low + side_low <= VDD + 0.01
    assert qb_high == pytest.approx(0.0, abs=0.01)
    assert 0.59 <= q_high and q_high + side_high <= VDD + 0.01


@pytest.mark.parametrize("trip_a, trip_b", [(0.7, 0.9), (0.9, 0.7)])
def test_squares_match_the_snm_measurement_in_either_order(trip_a, trip_b):
    curves = butterfly(trip_a, trip_b)
    sides = [side for _, _, side in plots.lobe_squares(*curves)]
    assert sides == pytest.approx(list(snm.lobes(*curves)), abs=1e-9)


def test_square_corners_touch_the_curves():
    curve_a, curve_b = butterfly(0.7, 0.9)
    for q, qb, side in plots.lobe_squares(curve_a, curve_b):
        corners = [(q, qb), (q + side, qb + side)]
        # one corner on each curve: curve A is qb(q), curve B is q(qb)
        on_a = [abs(np.interp(x, *curve_a) - y) < 0.01 for x, y in corners]
        on_b = [abs(np.interp(y, curve_b[1], curve_b[0]) - x) < 0.01 for x, y in corners]
        assert any(on_a) and any(on_b)


def test_short_curves_fail():
    with pytest.raises(plots.PlotError):
        plots.lobe_squares(([0, 1], [1, 0]), ([0, 1], [1, 0]))


def test_a_folded_curve_fails():
    (q_a, qb_a), curve_b = butterfly(0.8, 0.8)
    qb_a = qb_a.copy()
    qb_a[400:] = qb_a[400] + 2 * (q_a[400:] - q_a[400])
    with pytest.raises(plots.PlotError):
        plots.lobe_squares((q_a, qb_a), curve_b)


# ----------------------------------------------------------------------------
# slowest write of a sample
# ----------------------------------------------------------------------------
CYCLES = [("W", 5, 0xFFFF), ("W", 5, 0x0000)]


@pytest.mark.parametrize("first, second, edge, value", [(1.8, 1.2, 0.0, 1), (1.2, 1.8, 10 * NS, 0)])
def test_slower_write_in_either_order(tmp_path, first, second, edge, value):
    wave = two_writes(tmp_path, first, second)
    found = plots.slowest_write(wave, CYCLES, [0.0, 10 * NS], 10 * NS, VDD)
    assert found[0] == edge
    assert found[1] == pytest.approx(1.8 * NS, abs=0.06 * NS)
    assert found[2] == value


def test_a_failed_write_fails_the_plot(tmp_path):
    wave = two_writes(tmp_path, 1.2, 1.2)
    with pytest.raises(plots.PlotError):
        plots.slowest_write(wave, [("W", 5, 0xFFFF), ("W", 5, 0xFFFF)], [0.0, 10 * NS], 10 * NS, VDD)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def test_missing_run_exits_non_zero(tmp_path, capsys):
    assert plots.main(["--write", str(tmp_path / "none")]) == 1
    assert "no write runs" in capsys.readouterr().err


def test_garbled_doe_result_exits_non_zero(tmp_path, capsys):
    (tmp_path / "doe.json").write_text("{\"fits\": ")
    assert plots.main(["--doe", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_garbled_waveform_exits_non_zero(tmp_path, capsys):
    folder = sample_run(tmp_path, "write", {"ss_sample_1": "t_write_ns = 1.6\n"})
    (folder / "ss_sample_1" / "write.dat").write_text("time v(xmem.wl5)\n0 0\n1e-9 x\n")
    assert plots.main(["--write", str(tmp_path)]) == 1
    assert "unreadable number" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# energy by part
# ----------------------------------------------------------------------------
SPLIT = {"control_fj": 300, "en_buffer_fj": 50, "wen_buffer_fj": 0, "pch_b_buffer_fj": 90,
         "decoder_fj": 600, "rows_fj": 160, "replica_fj": 800, "replica_vdda_fj": 80,
         "columns_fj": 310, "columns_vdda_fj": 680, "total_fj": 3070}


def split_run(tmp_path, figures, corner="tt"):
    folder = tmp_path / "spec" / "energy_split" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return tmp_path


def test_energy_parts_add_their_figures(tmp_path):
    parts, total = plots.energy_parts(split_run(tmp_path, SPLIT))
    labels = [label for label, _, _ in plots.ENERGY_PARTS]
    by_label = dict(zip(labels, parts))
    assert by_label["replica"] == 880
    assert by_label["control and\nen buffer"] == 350
    # the columns' two supplies stay apart
    assert by_label["columns' vdda:\nbitlines, stages"] == 680
    assert by_label["columns' vdd:\nlatches, dout"] == 310
    assert total == 3070


def test_energy_budgets_add_to_the_plan():
    assert sum(budget for _, _, budget in plots.ENERGY_PARTS) == 1980


def test_energy_split_missing_part_fails(tmp_path):
    figures = dict(SPLIT)
    del figures["replica_vdda_fj"]
    with pytest.raises(plots.PlotError):
        plots.energy_parts(split_run(tmp_path, figures))


def test_energy_split_at_another_corner_only_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.energy_parts(split_run(tmp_path, SPLIT, corner="ss"))

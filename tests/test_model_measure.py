# ============================================================================
# tests/test_model_measure.py  model parameters and access error
# ============================================================================

import numpy as np
import pytest

from measure import model
from measure.waveforms import MeasureError
from tests.wavefile import steps

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0, 34 * NS, 6801)


def wave(changes):
    """{name: [(t_ns, level)]} -> {name: waveform}; steps() puts each 50%
    point 25 ps after its change, so differences come out exact."""
    return {"time": TIME, **{name: steps(TIME, [(t * NS, v) for t, v in points], VDD)
                             for name, points in changes.items()}}


# ----------------------------------------------------------------------------
# row side
# ----------------------------------------------------------------------------
ROWS_EXPECTED = {"period_ns": 10.0, "edges_ns": [4.0, 14.0], "cycles": [["R", 5, 0], ["W", 10, 0]]}


def rows_wave(clock_to_line=1.4, stop=0.15, restore=0.8, timer=1.2):
    """A read of row 5 at 4 ns, whose done rises 0.8 ns after the wordline,
    and a write of row 10 at 14 ns."""
    read_line = 4.0 + clock_to_line
    read_done = read_line + 0.8
    read_pch = read_done + stop + 0.1
    write_line = 14.0 + clock_to_line
    write_done = write_line + timer
    write_pch = write_done + stop + 0.1
    return wave({
        "clk": [(4, 1), (9, 0), (14, 1), (19, 0)],
        "wl5": [(read_line, 1), (read_done + stop, 0)],
        "wl10": [(write_line, 1), (write_done + stop, 0)],
        "done": [(read_done, 1), (read_pch + restore, 0), (write_done, 1), (write_pch + restore, 0)],
        "pch_b": [(4.3, 1), (read_pch, 0), (14.3, 1), (write_pch, 0)],
    })


def test_row_side_known_answer():
    figures = model.row_side(rows_wave(), ROWS_EXPECTED, VDD)
    assert figures["t_clk_wl"] == pytest.approx(1.4 * NS, abs=2e-12)
    assert figures["t_done_wl"] == pytest.approx(0.15 * NS, abs=2e-12)
    assert figures["t_pch_done"] == pytest.approx(0.8 * NS, abs=2e-12)
    assert figures["t_wl_done_write"] == pytest.approx(1.2 * NS, abs=2e-12)


def test_row_side_follows_each_delay():
    figures = model.row_side(rows_wave(2.8, 0.3, 0.4, 2.4), ROWS_EXPECTED, VDD)
    assert figures["t_clk_wl"] == pytest.approx(2.8 * NS, abs=2e-12)
    assert figures["t_done_wl"] == pytest.approx(0.3 * NS, abs=2e-12)
    assert figures["t_pch_done"] == pytest.approx(0.4 * NS, abs=2e-12)
    assert figures["t_wl_done_write"] == pytest.approx(2.4 * NS, abs=2e-12)


def test_row_side_without_a_write_fails():
    expected = {**ROWS_EXPECTED, "cycles": [["R", 5, 0], ["R", 10, 0]]}
    with pytest.raises(MeasureError):
        model.row_side(rows_wave(), expected, VDD)


def test_row_side_with_a_wordline_that_never_falls_fails():
    broken = rows_wave()
    broken["wl5"] = steps(TIME, [(5.4 * NS, 1)], VDD)
    with pytest.raises(MeasureError):
        model.row_side(broken, ROWS_EXPECTED, VDD)


def test_row_side_without_done_fails():
    broken = rows_wave()
    del broken["done"]
    with pytest.raises(MeasureError):
        model.row_side(broken, ROWS_EXPECTED, VDD)


# ----------------------------------------------------------------------------
# read slice
# ----------------------------------------------------------------------------
def read_expected(words):
    return {"period_ns": 10.0, "edges_ns": [4.0, 14.0, 24.0],
            "cycles": [["R", 5, 0], ["W", 5, 0], ["R", 5, 0]],
            "samples": [{"what": "after reset", "word": 0}] + [
                {"what": "read of address 5", "word": word} for word in words]}


def read_wave(sense=(0.8, 0.8), rise=0.5, fall=0.25, first_bit=1):
    """Reads at 4 and 24 ns; the wordline rises 1.4 ns after each edge."""
    sae, dout = [], [(0.1, 1 - first_bit)]
    lines = []
    for read, (start, bit) in enumerate(((4.0, first_bit), (24.0, 1 - first_bit))):
        line = start + 1.4
        lines += [(line, 1), (line + sense[read] + 0.2, 0)]
        sae += [(line + sense[read], 1), (line + sense[read] + 0.6, 0)]
        dout.append((line + sense[read] + (rise if bit else fall), bit))
    return wave({"wl5": lines, "sae": sae, "dout0": dout})


def test_read_path_known_answer():
    figures = model.read_path(read_wave(), read_expected([0xFFFF, 0x0000]), VDD)
    assert figures["t_wl_sae"] == pytest.approx(0.8 * NS, abs=2e-12)
    assert figures["t_sae_dout_rise"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert figures["t_sae_dout_fall"] == pytest.approx(0.25 * NS, abs=2e-12)


def test_read_path_keeps_rise_and_fall_apart_in_either_order():
    figures = model.read_path(read_wave(first_bit=0), read_expected([0x0000, 0xFFFF]), VDD)
    assert figures["t_sae_dout_rise"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert figures["t_sae_dout_fall"] == pytest.approx(0.25 * NS, abs=2e-12)


def test_read_path_takes_the_later_sae_in_either_order():
    first = model.read_path(read_wave(sense=(1.1, 0.7)), read_expected([0xFFFF, 0x0000]), VDD)
    last = model.read_path(read_wave(sense=(0.7, 1.1)), read_expected([0xFFFF, 0x0000]), VDD)
    assert first["t_wl_sae"] == pytest.approx(1.1 * NS, abs=2e-12)
    assert last["t_wl_sae"] == pytest.approx(1.1 * NS, abs=2e-12)


def test_read_path_with_dout_that_does_not_fall_fails():
    broken = read_wave()
    broken["dout0"] = steps(TIME, [(6.7 * NS, 1)], VDD)
    with pytest.raises(MeasureError):
        model.read_path(broken, read_expected([0xFFFF, 0x0000]), VDD)


def test_read_path_needs_a_read_of_each_value():
    with pytest.raises(MeasureError):
        model.read_path(read_wave(), read_expected([0xFFFF, 0xFFFF]), VDD)


# ----------------------------------------------------------------------------
# parameter file, model output and error
# ----------------------------------------------------------------------------
def test_parameter_file_is_in_ns(tmp_path):
    figures = {name: (k + 1) * 0.1 * NS for k, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "sram16x16.params"
    model.write_parameters(figures, path, "tt")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in lines] == model.PARAMETERS
    assert float(lines[0][1]) == pytest.approx(0.1)
    assert float(lines[-1][1]) == pytest.approx(0.7)


def test_parameter_file_with_a_missing_figure_fails(tmp_path):
    figures = {name: 1 * NS for name in model.PARAMETERS[1:]}
    with pytest.raises(MeasureError):
        model.write_parameters(figures, tmp_path / "p", "tt")


def test_model_access_takes_the_longer_read_in_either_order():
    assert model.model_access("access_ns = 3.2\naccess_ns = 3.0\n") == pytest.approx(3.2 * NS)
    assert model.model_access("access_ns = 3.0\naccess_ns = 3.2\n") == pytest.approx(3.2 * NS)


@pytest.mark.parametrize("text", ["", "access_ns = 3.2\n", "access_ns = 3.2\naccess_ns = fast\n",
                                  "access_ns = 3.2\naccess_ns = -1\n",
                                  "access_ns = 1\naccess_ns = 2\naccess_ns = 3\n"])
def test_model_access_with_missing_or_garbled_output_fails(text):
    with pytest.raises(MeasureError):
        model.model_access(text)


def test_error_is_relative_to_the_transistors():
    assert model.error_pct(4.4e-9, 4.0e-9) == pytest.approx(10.0)
    assert model.error_pct(3.6e-9, 4.0e-9) == pytest.approx(10.0)
    assert model.error_pct(8.0e-9, 4.0e-9) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model.error_pct(4e-9, 0.0)


# ----------------------------------------------------------------------------
# deck assembly
# ----------------------------------------------------------------------------
def kit_text():
    return "".join(f".subckt {name} A X\nM1 X A 0 0 n\n.ends\n\n" for name in model.KIT_CELLS)


def test_kit_cells_leaves_out_what_the_netlist_defines(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(kit_text())
    text = model.kit_cells(".subckt sky130_fd_sc_hd__buf_4 A X\n.ends\n", kit)
    assert text.count(".subckt") == len(model.KIT_CELLS) - 1
    assert "sky130_fd_sc_hd__buf_4" not in text


def test_kit_cells_missing_from_the_kit_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(kit_text().replace("sky130_fd_sc_hd__dfxtp_1", "nokit_dfxtp_1"))
    with pytest.raises(MeasureError):
        model.kit_cells("", kit)


def test_expand_inlines_relative_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.spice").write_text(".include sub/inner.spice\n")
    (tmp_path / "deck.sp").write_text("title\n.include outer.spice\n.end\n")
    text = model.expand(tmp_path / "deck.sp")
    assert "r1 a 0 1k" in text
    assert text.splitlines()[0] == "title"


def test_expand_with_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nothing.spice\n.end\n")
    with pytest.raises(MeasureError):
        model.expand(tmp_path / "deck.sp")

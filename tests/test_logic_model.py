# ============================================================================
# tests/test_logic_model.py  the model's parameter file
# ============================================================================

import pytest

from tests.logic import run

TOP, BENCH, FIGURE = run.BENCHES[1]
LINES = ["t_clk_wl 1.4", "t_wl_sae 0.8", "t_sae_dout_rise 0.6", "t_sae_dout_fall 0.5",
         "t_wl_done_write 1.2", "t_done_wl 0.2", "t_pch_done 0.4"]


def simulate(tmp_path, lines):
    path = tmp_path / "delays.params"
    path.write_text("\n".join(lines) + "\n")
    return run.simulate(tmp_path, TOP, BENCH, FIGURE, params=path)


def test_comments_blank_lines_and_any_order_are_read(tmp_path):
    lines = ["# delays in ns", ""] + [f"  {line}   # note" for line in reversed(LINES)] + ["   "]
    assert simulate(tmp_path, lines) == 0


@pytest.mark.parametrize("lines, message", [
    (LINES[:-1], "lacks t_pch_done"),
    (LINES + ["t_extra 1.0"], "unknown delay t_extra"),
    (LINES + ["t_clk_wl 1.5"], "t_clk_wl given twice"),
    (LINES[:-1] + ["t_pch_done 0.4 ns"], "not 'name value'"),
    (LINES[:-1] + ["t_pch_done fast"], "not 'name value'"),
    (LINES[:-1] + ["t_pch_done"], "not 'name value'"),
    (LINES[:-1] + ["t_pch_done -0.4"], "not 'name value'"),
    (LINES[:-1] + ["t_pch_done 1e400"], "not 'name value'"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, lines, message):
    with pytest.raises(run.RunError, match="vvp exited"):
        simulate(tmp_path, lines)
    assert message in (tmp_path / f"{TOP}.log").read_text()


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(run.RunError, match="vvp exited"):
        run.simulate(tmp_path, TOP, BENCH, FIGURE, params=tmp_path / "none.params")
    assert "cannot read" in (tmp_path / f"{TOP}.log").read_text()


def test_missing_plusarg_stops_the_model(tmp_path):
    image = run.compile(tmp_path, TOP, BENCH)
    with pytest.raises(run.RunError, match="vvp exited"):
        run.execute(["vvp", "-n", image], tmp_path / "run.log", tmp_path)
    assert "no +params=PATH" in (tmp_path / "run.log").read_text()

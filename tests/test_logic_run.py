# ============================================================================
# tests/test_logic_run.py  runner of the logic bench and the reset test
# ============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

from tests.logic import run

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_result_reads_its_line():
    text = ("FAIL at 99.4 ns: read 0: dout xxxx, expected 5a5a\nchecked 4183 cycles\n"
            "failures = 3\nbench.sv:159: $finish called at 41839500 (1ps)\n")
    assert run.result(text, "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    "checked 4183 cycles\n",
    "unknown_outputs = 0\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = \n",
    "failures=3\n",
    "failures = 1\nfailures = 2\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(run.RunError):
        run.result(text, "failures")


def test_clean_design_gives_zero_figures(tmp_path, capsys):
    assert run.main(["run.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"


def bench(tmp_path, text):
    path = tmp_path / "bench.sv"
    path.write_text("`timescale 1ns/1ps\nmodule logic_bench;\n" + text + "\nendmodule\n")
    return path


def test_compile_error_fails(tmp_path):
    with pytest.raises(run.RunError, match="iverilog exited"):
        run.simulate(tmp_path, "logic_bench", bench(tmp_path, "initial begin oops end"), "failures")


def test_simulation_without_result_fails(tmp_path):
    with pytest.raises(run.RunError, match="0 result lines"):
        run.simulate(tmp_path, "logic_bench", bench(tmp_path, "initial $finish;"), "failures")


def test_simulation_error_fails(tmp_path):
    text = 'initial begin $display("failures = 0"); $fatal(1, "stopped"); end'
    with pytest.raises(run.RunError, match="vvp exited"):
        run.simulate(tmp_path, "logic_bench", bench(tmp_path, text), "failures")


def test_missing_cell_models_fail_with_no_figure(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    done = subprocess.run([sys.executable, "tests/logic/run.py", str(tmp_path)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no cell models" in done.stderr

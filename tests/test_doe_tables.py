# ============================================================================
# tests/test_doe_tables.py  README threshold tables from a doe.rst
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("doe_tables", ROOT / "doc" / "doe_tables.py")
doe_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doe_tables)

CASE = (ROOT / "tests" / "cases" / "doe_tables" / "doe.rst").read_text()
README = "# title\n\ntext before\n\n<!-- doe tables -->\nold\n<!-- end doe tables -->\n\ntext after\n"


def rows(table):
    return [[c.strip() for c in line.strip("|").split("|")] for line in table.split("\n")[2:]]


def test_runs_keep_their_columns():
    runs = rows(doe_tables.tables(CASE)[0])
    assert len(runs) == 16
    assert runs[0] == ["1", "0000000", "62.17", "211.8", "21.21", "1.93"]
    # run 5: SNM and current must not trade places
    assert runs[4][3:5] == ["126.4", "23.68"]


def test_effects_carry_units():
    effects = rows(doe_tables.tables(CASE)[1])
    assert [r[0] for r in effects] == ["Leakage (pA)", "Read SNM (mV)", "Read current (uA)", "Flip time (ns)"]
    assert effects[3][2] == "x0.3949"


def test_confirmation_sides():
    confirm = rows(doe_tables.tables(CASE)[2])
    # chosen cell first, L8 alone second
    assert confirm[0] == ["Leakage (pA)", "68.98", "68.98", "-0.0%", "27.95", "68.98", "+146.8%"]


def test_write_of_one_and_zero():
    write = rows(doe_tables.tables(CASE)[3])
    assert write == [["sf", "1.460", "0.585"], ["ss", "1.480", "0.590"]]


def test_rewrite_names_the_run_and_keeps_the_rest():
    text = doe_tables.rewrite(README, CASE, "CI run of commit abc1234")
    assert text.startswith("# title\n\ntext before\n\n<!-- doe tables -->")
    assert text.endswith("<!-- end doe tables -->\n\ntext after\n")
    assert "CI run of commit abc1234" in text
    assert "old" not in text


def test_missing_section_fails():
    with pytest.raises(doe_tables.TableError):
        doe_tables.tables(CASE.replace("L8 alone\n--------", "L9 alone\n--------"))


def test_text_past_the_last_column_fails():
    lines = CASE.split("\n")
    index = next(i for i, line in enumerate(lines) if line.startswith("1    0000000"))
    lines[index] += "   extra"
    with pytest.raises(doe_tables.TableError):
        doe_tables.tables("\n".join(lines))


def test_missing_write_fails():
    lines = [line for line in CASE.split("\n") if not line.startswith("ss          0")]
    with pytest.raises(doe_tables.TableError):
        doe_tables.tables("\n".join(lines))


def test_missing_markers_fail():
    with pytest.raises(doe_tables.TableError):
        doe_tables.rewrite("# title\n", CASE, "run")


def test_command_fails_on_a_missing_file(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert doe_tables.main(["doe_tables.py", str(tmp_path / "none.rst"), str(readme), "run"]) == 1
    assert readme.read_text() == README

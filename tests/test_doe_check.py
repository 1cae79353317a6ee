# ============================================================================
# tests/test_doe_check.py  committed cell against the choice
# ============================================================================

import json
import pathlib
import shutil

import pytest

from doe import cell, check

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "doe"


def setup(tmp_path, choice):
    shutil.copy(ROOT / "spice" / "sram7t.spice", tmp_path / "sram7t.spice")
    (tmp_path / "doe").mkdir()
    (tmp_path / "doe" / "doe.json").write_text(json.dumps({"choice": list(choice)}))
    return tmp_path / "doe", tmp_path / "sram7t.spice"


def test_a_matching_cell_passes(tmp_path):
    folder, path = setup(tmp_path, (0, 0, 0, 0, 0, 1, 1))
    cell.set_flavours((0, 0, 0, 0, 0, 1, 1), path)
    assert check.check(folder, path) == []
    assert check.main([str(folder), str(path)]) == 0


def test_a_mismatched_cell_fails(tmp_path):
    folder, path = setup(tmp_path, (0, 0, 0, 0, 0, 1, 1))
    cell.set_flavours((0, 0, 0, 0, 1, 1, 1), path)
    faults = check.check(folder, path)
    assert len(faults) == 1 and faults[0].startswith("xm5")
    assert check.main([str(folder), str(path)]) == 1


def test_set_flavours_round_trips_and_keeps_the_sizes(tmp_path):
    _, path = setup(tmp_path, (0,) * 7)
    before = path.read_text()
    cell.set_flavours((1, 0, 1, 0, 1, 0, 1), path)
    assert cell.flavours(path) == (1, 0, 1, 0, 1, 0, 1)
    cell.set_flavours((0,) * 7, path)
    assert path.read_text().replace("_lvt", "") == before.replace("_lvt", "")
    assert cell.flavours(path) == (0,) * 7


def test_a_missing_result_fails(tmp_path):
    folder, path = setup(tmp_path, (0,) * 7)
    (folder / "doe.json").unlink()
    assert check.main([str(folder), str(path)]) == 1


def test_a_garbled_result_fails(tmp_path):
    folder, path = setup(tmp_path, (0,) * 7)
    (folder / "doe.json").write_text('{"choice": [0, 1, 2')
    assert check.main([str(folder), str(path)]) == 1
    (folder / "doe.json").write_text('{"choice": [0, 1, 2, 0, 0, 0, 0]}')
    assert check.main([str(folder), str(path)]) == 1


def test_a_missing_or_garbled_cell_fails(tmp_path):
    folder, path = setup(tmp_path, (0,) * 7)
    assert check.main([str(folder), str(tmp_path / "nothing.spice")]) == 1
    assert check.main([str(folder), str(CASES / "garbled_cell.spice")]) == 1

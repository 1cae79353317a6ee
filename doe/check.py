# ============================================================================
# doe/check.py  committed cell against the experiment's choice
# ============================================================================

import json
import pathlib
import sys

from doe import cell


class CheckError(Exception):
    pass


def chosen(folder):
    path = pathlib.Path(folder) / "doe.json"
    if not path.is_file():
        raise CheckError(f"no experiment result {path}")
    try:
        levels = json.loads(path.read_text())["choice"]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: unreadable result ({error})") from None
    if not isinstance(levels, list) or len(levels) != len(cell.DEVICES) or any(x not in (0, 1) for x in levels):
        raise CheckError(f"{path}: the choice {levels!r} is not seven 0/1 values")
    return tuple(levels)


def check(folder, path=None):
    """Returns a list of mismatches; raises CheckError where a file is unusable."""
    expected = chosen(folder)
    try:
        committed = cell.flavours(path)
    except cell.CellError as error:
        raise CheckError(str(error)) from None
    return [f"{name}: cell has level {have}, experiment chose {want}"
            for name, have, want in zip(cell.DEVICES, committed, expected) if have != want]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m doe.check DOE_FOLDER [CELL]", file=sys.stderr)
        return 2
    try:
        faults = check(*argv)
    except CheckError as error:
        print(f"doe.check: {error}", file=sys.stderr)
        return 1
    for line in faults:
        print(f"doe.check: {line}", file=sys.stderr)
    if not faults:
        print(f"doe.check: cell carries the choice {cell.code(chosen(argv[0]))}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

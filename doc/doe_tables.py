# ============================================================================
# doc/doe_tables.py  README threshold tables from a doe.rst
# ============================================================================
"""Rewrites the tables of the README's threshold section from the doe.rst
that `make doe` writes, between the markers <!-- doe tables --> and
<!-- end doe tables -->, and names the run that made them.

    python3 doc/doe_tables.py build/doe/doe.rst README.md "CI run of commit 1234abc"
"""

import pathlib
import re
import sys

BEGIN = "<!-- doe tables -->"
END = "<!-- end doe tables -->"

# doe.rst section titles and the columns that the README keeps
RUNS = ("Runs", ["Run", "M1..M7", "Leakage (pA)", "Read SNM (mV)", "Read current (uA)", "Flip time (ns)"])
EFFECTS = ("Main effects", None)
CHOICE = "Choice"
L8 = "L8 alone"
WRITE = "Write"
UNITS = {"Leakage": "Leakage (pA)", "Read SNM": "Read SNM (mV)",
         "Read current": "Read current (uA)", "Flip time": "Flip time (ns)"}


class TableError(Exception):
    pass


def sections(text):
    """{title: body} of an rst file whose sections are underlined with '-'."""
    lines = text.split("\n")
    found, title, body = {}, None, []
    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and re.fullmatch(r"-{3,}", following.strip()) and len(following.strip()) >= len(line.strip()):
            if title is not None:
                found[title] = body
            title, body = line.strip(), []
        elif title is not None and not re.fullmatch(r"-{3,}", line.strip()):
            body.append(line)
    if title is not None:
        found[title] = body
    return found


def simple_table(body, where):
    """The first rst simple table in body: (header, rows). Column edges come
    from the rule line of '=' runs."""
    rules = [i for i, line in enumerate(body) if re.fullmatch(r"=+( +=+)*", line.strip())]
    if len(rules) < 3:
        raise TableError(f"{where}: no simple table")
    rule = body[rules[0]]
    spans = [m.span() for m in re.finditer(r"=+", rule)]

    def cells(line):
        padded = line.ljust(len(rule))
        values = [padded[start:end].strip() for start, end in spans]
        if padded[spans[-1][1]:].strip():
            raise TableError(f"{where}: text past the last column: {line!r}")
        return values

    header = cells(body[rules[0] + 1])
    rows = [cells(line) for line in body[rules[1] + 1:rules[2]] if line.strip()]
    if not rows or any(not all(row) for row in rows):
        raise TableError(f"{where}: empty table or blank cell")
    return header, rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def pick(header, rows, columns, where):
    missing = [c for c in columns if c not in header]
    if missing:
        raise TableError(f"{where}: no column {', '.join(missing)}")
    index = [header.index(c) for c in columns]
    return [[row[i] for i in index] for row in rows]


def tables(text):
    """The README's four tables, in markdown, from the text of a doe.rst."""
    found = sections(text)
    for title in (RUNS[0], EFFECTS[0], CHOICE, L8, WRITE):
        if title not in found:
            raise TableError(f"doe.rst has no section {title}")

    header, rows = simple_table(found[RUNS[0]], RUNS[0])
    runs = markdown(RUNS[1], pick(header, rows, RUNS[1], RUNS[0]))

    header, rows = simple_table(found[EFFECTS[0]], EFFECTS[0])
    for row in rows:
        if row[0] not in UNITS:
            raise TableError(f"{EFFECTS[0]}: unknown response {row[0]}")
        row[0] = UNITS[row[0]]
    effects = markdown(header, rows)

    confirm_columns = ["Response", "Predicted", "Simulated", "Error"]
    header, chosen = simple_table(found[CHOICE], CHOICE)
    chosen = pick(header, chosen, confirm_columns, CHOICE)
    header, alone = simple_table(found[L8], L8)
    alone = pick(header, alone, confirm_columns, L8)
    if [r[0] for r in chosen] != [r[0] for r in alone]:
        raise TableError("the two confirmation tables hold different responses")
    both = [[UNITS.get(c[0], c[0])] + c[1:] + a[1:] for c, a in zip(chosen, alone)]
    confirm = markdown(["Response", "Predicted", "Simulated", "Error",
                        "L8 alone: predicted", "L8 alone: simulated", "L8 alone: error"], both)

    header, rows = simple_table(found[WRITE], WRITE)
    rows = pick(header, rows, ["Corner", "Value", "Written", "Time (ns)"], WRITE)
    corners = {}
    for corner, value, written, time in rows:
        if written != "yes":
            time = f"{time} (not written)"
        corners.setdefault(corner, {})[value] = time
    if any(set(v) != {"0", "1"} for v in corners.values()):
        raise TableError(f"{WRITE}: each corner needs a write of 1 and of 0")
    write = markdown(["Corner", "Write of 1 (ns)", "Write of 0 (ns)"],
                     [[c, v["1"], v["0"]] for c, v in corners.items()])
    return runs, effects, confirm, write


def block(text, run):
    runs, effects, confirm, write = tables(text)
    return "\n\n".join([
        BEGIN,
        f"The tables below are written by doc/doe_tables.py from build/doe/doe.rst of the {run}.",
        "The runs are listed below. M1 is the access nfet, M2 and M3 inverter A, M4 and M5 "
        "inverter B, and M6 and M7 the loop-cut nfet and pfet.",
        runs,
        "The main effects below give each response as the intercept plus the change of each "
        "factor at level 1, and the flip time as the intercept times each factor at level 1.",
        effects,
        "The confirming simulation of the chosen cell is below, beside the L8 alone.",
        confirm,
        "The confirming run also writes the chosen cell at 1.62 V and -40 C through the "
        "budget's wordline pulse, with the times from the 50% wordline rise to q and qb within "
        "10% of their new levels.",
        write,
        END,
    ])


def rewrite(readme, text, run):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise TableError("the README needs one pair of doe table markers")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    return head + block(text, run) + tail


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    source, readme, run = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3]
    try:
        updated = rewrite(readme.read_text(), source.read_text(), run)
    except (OSError, TableError) as error:
        print(f"doe_tables: {error}", file=sys.stderr)
        return 1
    readme.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ============================================================================
# doe/report.py  tables of the threshold experiment
# ============================================================================

import math

from doe import design

UNITS = {"leakage": ("pA", 1e12), "snm": ("mV", 1e3), "read": ("uA", 1e6), "flip": ("ns", 1e9)}
TITLES = {"leakage": "Leakage", "snm": "Read SNM", "read": "Read current", "flip": "Flip time"}


def table(header, rows):
    """reStructuredText simple table."""
    cells = [header] + [[str(x) for x in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda row: "  ".join(x.rjust(w) if k else x.ljust(w) for k, (x, w) in enumerate(zip(row, widths)))
    return "\n".join([rule, line(header), rule] + [line(row) for row in cells[1:]] + [rule, ""])


def value(name, number):
    unit, scale = UNITS[name]
    return f"{number * scale:.4g}"


def render(result):
    out = ["Threshold assignment of the 7T cell", "=" * 35, ""]
    headings = [f"{TITLES[name]} ({UNITS[name][0]})" for name in design.RESPONSES]

    out += ["Runs", "----", "",
            "Each run gives level 1 (low threshold) or 0 (standard) to transistors 1 to 7. "
            + ("" if "optimum" in result else "Runs 1 to 8 are the L8 array and runs 9 to 16 its fold-over. ")
            + "SNM is mean minus 3 sigma over 20 mismatch samples. The flip time is the worse of sf and ss "
            "at 1.62 V and -40 C, from the wordline's 50% rise to qr past mid-rail with the loop held open, "
            "and a cell that does not flip is given the whole window.", ""]
    rows = [[k + 1, "".join(str(x) for x in run["levels"])]
            + [value(name, run[name]) for name in design.RESPONSES]
            + [f"{run['snm_mean'] * 1e3:.1f}", f"{run['snm_sigma'] * 1e3:.1f}"]
            for k, run in enumerate(result["runs"])]
    out.append(table(["Run", "M1..M7"] + headings + ["SNM mean (mV)", "SNM sigma (mV)"], rows))

    out += ["Main effects", "------------", "",
            "The fits below give each response as the intercept plus the effect of every factor at level 1. "
            "Leakage is fitted to relative error. The flip time is fitted to its logarithm, so its intercept "
            "is a time and each effect a factor on it.", ""]
    rows = [[TITLES[name], value(name, math.exp(coefficients[0]))] + [f"x{math.exp(x):.4g}" for x in coefficients[1:]]
            if name in design.LOGARITHMIC else
            [TITLES[name], value(name, coefficients[0])] + [value(name, x) for x in coefficients[1:]]
            for name, coefficients in ((name, result["fits"][name]) for name in design.RESPONSES)]
    out.append(table(["Response", "Intercept"] + [f"M{k}" for k in range(1, 8)], rows))

    floors = result["floors"]
    out += ["Choice", "------", "",
            f"The ILP minimises fitted leakage with SNM of at least {floors['snm'] * 1e3:.0f} mV, "
            f"read current of at least {floors['read'] * 1e6:.2f} uA "
            f"and flip time of at most {floors['flip'] * 1e9:.2f} ns. "
            f"It chose {result['choice_code']} (M1..M7).", ""]

    if "confirmation" in result:
        out += ["The chosen cell was simulated again for its confirmation.", ""]
        rows = [[TITLES[name], value(name, row["predicted"]), value(name, row["measured"]),
                 f"{row['error']:+.1%}", "yes" if row["within"] else "no"]
                for name, row in result["confirmation"].items()]
        out.append(table(["Response", "Predicted", "Simulated", "Error", "Within 10%"], rows))

    if "l8" in result:
        l8 = result["l8"]
        out += ["L8 alone", "--------", "",
                f"The eight runs of the L8 array alone, fitted and chosen the same way, give "
                f"{l8['choice_code']}. Its confirmation is below. It does not set the cell.", ""]
        rows = [[TITLES[name], value(name, row["predicted"]), value(name, row["measured"]),
                 f"{row['error']:+.1%}", "yes" if row["within"] else "no"]
                for name, row in l8["confirmation"].items()]
        out.append(table(["Response", "Predicted", "Simulated", "Error", "Within 10%"], rows))

    if "write" in result:
        out += ["Write", "-----", "",
                "Writes into the chosen cell at 1.62 V and -40 C give the times from the 50% wordline rise "
                "to q and qb within 10% of their levels.", ""]
        rows = [[corner, value_, "yes" if row["flipped"] else "no",
                 f"{row['time'] * 1e9:.3f}" if row["time"] is not None else "-"]
                for corner, entry in result["write"].items() for value_, row in entry.items()]
        out.append(table(["Corner", "Value", "Written", "Time (ns)"], rows))

    if "optimum" in result:
        out += ["Full factorial", "--------------", "",
                f"The least leakage that meets the floors and ceiling among all 128 cells is "
                f"{''.join(str(x) for x in result['optimum']['levels'])}. "
                f"The experiment's choice {result['choice_code']} "
                f"{'meets' if result['choice_meets_floors'] else 'misses'} the floors and ceiling when simulated.", ""]
        rows = [["optimum", "".join(str(x) for x in result["optimum"]["levels"])]
                + [value(name, result["optimum"][name]) for name in design.RESPONSES],
                ["choice", result["choice_code"]]
                + [value(name, result["choice_measured"][name]) for name in design.RESPONSES]]
        out.append(table(["Cell", "M1..M7"] + headings, rows))

    if result.get("failures"):
        out += ["Failures", "--------", ""] + [f"* {line}" for line in result["failures"]] + [""]
    return "\n".join(out)

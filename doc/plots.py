# ============================================================================
# doc/plots.py  datasheet plots from sign-off and DOE runs
# ============================================================================

import argparse
import json
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import snm, write
from measure.waveforms import MeasureError, expectations, load

OUT = pathlib.Path(__file__).resolve().parent
DPI = 90
NS = 1e-9


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------------
def bench_folder(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"no {bench} runs in {run} (looked for {folder})")
    return folder


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def point_folders(folder):
    points = sorted((p for p in folder.iterdir() if p.is_dir()), key=lambda p: natural_key(p.name))
    if not points:
        raise PlotError(f"{folder} holds no runs")
    return points


def read_figures(path):
    """{name: value} from a post script's log of 'name = value' lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no figures file {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise PlotError(f"{path}: unreadable line {line.strip()!r}")
        figures[name.strip()] = value
    if not figures:
        raise PlotError(f"{path} holds no figure")
    return figures


def sample_figures(folder, figure):
    """{run folder name: value} of one figure over every run of a bench."""
    values = {}
    for point in point_folders(folder):
        figures = read_figures(point / "post.log")
        if figure not in figures:
            raise PlotError(f"{point / 'post.log'} has no {figure}")
        values[point.name] = figures[figure]
    return values


def extreme(values, largest):
    """(name, value) of the largest or least value; a tie goes to the first
    name in natural order, so sample 2 comes before sample 10."""
    if not values:
        raise PlotError("no values to choose from")
    best = None
    for name in sorted(values, key=natural_key):
        value = values[name]
        if not math.isfinite(value):
            raise PlotError(f"{name}: the value {value} is not a number")
        if best is None or (value > values[best] if largest else value < values[best]):
            best = name
    return best, values[best]


def run_conditions(deck):
    """(process, vdd, temp) from a deck that signoff wrote for one run."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise PlotError(f"no deck {deck}")
    text = deck.read_text()
    process = re.search(r"/corners/(\w+)\.spice", text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE)
    if not (process and vdd and temp):
        raise PlotError(f"{deck}: no corner, vdd or temperature")
    return process.group(1), float(vdd.group(1)), float(temp.group(1))


def conditions_text(conditions):
    process, vdd, temp = conditions
    return f"{process}, {vdd:.2f} V, {temp:g} C"


def save(figure, name):
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote doc/{name}")


# ----------------------------------------------------------------------------
# whole-macro function bench
# ----------------------------------------------------------------------------
def function_run(run):
    folder = bench_folder(run, "function") / "tt"
    return load(folder / "function.dat"), run_conditions(folder / "run.sp")


def function_plot(run):
    wave, conditions = function_run(run)
    time = wave["time"] / NS
    figure, axes = plt.subplots(4, 1, figsize=(8, 6.5), sharex=True)

    axes[0].plot(time, wave["clk"], color="black")
    axes[0].set_ylabel("clk (V)")

    for row in range(16):
        if wave[f"wl{row}"].max() > 0.5:
            axes[1].plot(time, wave[f"wl{row}"], label=f"wl{row}")
    axes[1].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].set_ylabel("wordline (V)")

    for name in ("pch_b", "done", "sae"):
        axes[2].plot(time, wave[name], label=name)
    axes[2].legend(loc="upper right", fontsize=7, ncol=3)
    axes[2].set_ylabel("timing (V)")

    for bit in (0, 1):
        axes[3].plot(time, wave[f"dout{bit}"], label=f"dout{bit}")
    axes[3].legend(loc="upper right", fontsize=7)
    axes[3].set_ylabel("dout (V)")
    axes[3].set_xlabel("time (ns)")

    figure.suptitle("Whole-macro write and read-back, extracted column, schematic periphery, "
                    + conditions_text(conditions), fontsize=10)
    figure.tight_layout()
    save(figure, "function.png")


def timing_plot(run, row=5, bit=0):
    """One write and one read of the same row, traces stacked."""
    wave, conditions = function_run(run)
    expected = expectations("function")
    edges = {}
    for (operation, address, _word), edge in zip(expected["cycles"], expected["edges_ns"]):
        if address == row:
            edges.setdefault(operation, edge)
    if set(edges) != {"W", "R"}:
        raise PlotError(f"the function bench has no write and read of row {row}")

    vdd = conditions[1]
    traces = ["clk", f"wl{row}", "pch_b", "done", "sae", f"dout{bit}"]
    missing = [name for name in traces if name not in wave]
    if missing:
        raise PlotError(f"function.dat lacks {', '.join(missing)}")

    time = wave["time"] / NS
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for axis, (operation, title) in zip(axes, (("W", "write"), ("R", "read"))):
        start = edges[operation] - 1.0
        inside = (time >= start) & (time <= start + 8.0)
        for level, name in enumerate(reversed(traces)):
            axis.plot(time[inside], wave[name][inside] / vdd + 1.4 * level, color="black", linewidth=1)
        axis.axvline(edges[operation], color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(f"{title} of row {row}, clock edge at {edges[operation]:g} ns", fontsize=9)
        axis.set_xlabel("time (ns)")
    axes[0].set_yticks([1.4 * level + 0.5 for level in range(len(traces))])
    axes[0].set_yticklabels(list(reversed(traces)))
    figure.suptitle("Access timing, function bench, extracted column, schematic periphery, "
                    + conditions_text(conditions), fontsize=10)
    figure.tight_layout()
    save(figure, "timing.png")


# ----------------------------------------------------------------------------
# threshold experiment
# ----------------------------------------------------------------------------
def doe_plot(folder):
    path = pathlib.Path(folder) / "doe.json"
    if not path.is_file():
        raise PlotError(f"no DOE result {path}")
    try:
        result = json.loads(path.read_text())
        fits = {name: result["fits"][name] for name in ("leakage", "snm", "read")}
        choice = result["choice_code"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if any(len(fit) != 8 for fit in fits.values()):
        raise PlotError(f"{path}: a fit without seven main effects")

    titles = {"leakage": "leakage (pA)", "snm": "read SNM (mV)", "read": "read current (uA)"}
    scales = {"leakage": 1e12, "snm": 1e3, "read": 1e6}
    figure, axes = plt.subplots(1, 3, figsize=(9, 3))
    labels = [f"M{k}" for k in range(1, 8)]
    for axis, name in zip(axes, ("leakage", "snm", "read")):
        effects = [x * scales[name] for x in fits[name][1:]]
        axis.bar(labels, effects, color="tab:blue")
        axis.set_title(titles[name], fontsize=9)
        axis.axhline(0, color="black", linewidth=0.5)
        if name == "leakage":
            axis.set_yscale("symlog", linthresh=10)
    figure.suptitle(f"Main effects of a low-threshold device, L8 with fold-over; chosen cell {choice}",
                    fontsize=10)
    figure.tight_layout()
    save(figure, "doe.png")


# ----------------------------------------------------------------------------
# read SNM butterfly
# ----------------------------------------------------------------------------
def lobe_squares(curve_a, curve_b):
    """Lower-left corner (q, qb) and side (V) of the largest square in each
    lobe of a butterfly, the lobe with q low first. The search is the one of
    measure.snm, along the lines q - qb = c."""
    q_a, qb_a = (np.asarray(v, dtype=float) for v in curve_a)
    q_b, qb_b = (np.asarray(v, dtype=float) for v in curve_b)
    if q_a.shape != qb_a.shape or q_b.shape != qb_b.shape or q_a.size < 3 or q_b.size < 3:
        raise PlotError("curves of unequal or too short length")
    try:
        c_a, s_a = snm._chord_map(q_a - qb_a, q_a + qb_a, "curve A")
        c_b, s_b = snm._chord_map(q_b - qb_b, q_b + qb_b, "curve B")
    except MeasureError as error:
        raise PlotError(str(error)) from None
    low, high = max(c_a[0], c_b[0]), min(c_a[-1], c_b[-1])
    if high <= low:
        raise PlotError("the two curves do not overlap")
    c = np.union1d(c_a, c_b)
    c = np.concatenate(([low], c[(c > low) & (c < high)], [high]))
    sum_a, sum_b = np.interp(c, c_a, s_a), np.interp(c, c_b, s_b)
    gap = sum_a - sum_b

    squares = []
    for k in (int(np.argmax(gap)), int(np.argmin(gap))):
        corner_sum = min(sum_a[k], sum_b[k])
        squares.append(((corner_sum + c[k]) / 2, (corner_sum - c[k]) / 2, abs(gap[k]) / 2))
    return squares


def snm_plot(run):
    folder = bench_folder(run, "read_snm")
    worst, value = extreme(sample_figures(folder, "snm_mv"), largest=False)
    curves = []
    for name in (snm.CURVE_A, snm.CURVE_B):
        try:
            sweep = snm.load_sweep(folder / worst / name)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        if "v(q)" not in sweep or "v(qb)" not in sweep:
            raise PlotError(f"{folder / worst / name} has no v(q) or v(qb)")
        curves.append((sweep["v(q)"], sweep["v(qb)"]))
    squares = lobe_squares(*curves)
    if abs(1000 * min(side for _, _, side in squares) - value) > 0.5:
        raise PlotError(f"{worst}: the curves give another SNM than its log's {value:.1f} mV")
    conditions = run_conditions(folder / worst / "run.sp")
    sample = worst.rsplit("_", 1)[-1]

    figure, axis = plt.subplots(figsize=(4.6, 4.6))
    axis.plot(*curves[0], color="tab:blue", label="q forced, qb follows")
    axis.plot(*curves[1], color="tab:orange", label="qb forced, q follows")
    for q, qb, side in squares:
        axis.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color="black", linewidth=0.8))
        axis.annotate(f"{1000 * side:.1f} mV", (q + side, qb + side), fontsize=7,
                      xytext=(3, 3), textcoords="offset points")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"Read butterfly, schematic cell, {conditions_text(conditions)}\n"
                   f"weakest of {len(point_folders(folder))} samples (sample {sample}), SNM {value:.1f} mV",
                   fontsize=9)
    figure.tight_layout()
    save(figure, "read_snm.png")


# ----------------------------------------------------------------------------
# read access against temperature
# ----------------------------------------------------------------------------
def access_points(folder):
    """[(temp, access ns, clock to wordline ns)] in rising temperature, one
    corner and supply."""
    points, settings = [], set()
    for point in point_folders(folder):
        process, vdd, temp = run_conditions(point / "run.sp")
        figures = read_figures(point / "post.log")
        if "t_access_ns" not in figures or "clk_to_wl_ns" not in figures:
            raise PlotError(f"{point / 'post.log'} lacks t_access_ns or clk_to_wl_ns")
        settings.add((process, vdd))
        points.append((temp, figures["t_access_ns"], figures["clk_to_wl_ns"]))
    if len(settings) != 1:
        raise PlotError(f"{folder} mixes corners or supplies: {sorted(settings)}")
    temps = [temp for temp, _, _ in points]
    if len(points) < 2 or len(set(temps)) != len(temps):
        raise PlotError(f"{folder} needs two or more distinct temperatures, found {temps}")
    return sorted(points), settings.pop()


def access_plot(run, limit=5.0):
    points, (process, vdd) = access_points(bench_folder(run, "read_access"))
    temps, access, wordline = zip(*points)

    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.plot(temps, access, "o-", color="tab:blue", label="address to dout")
    axis.plot(temps, wordline, "s-", color="tab:green", label="clock to wordline")
    axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--", label=f"limit {limit:g} ns")
    for temp, value in zip(temps, access):
        axis.annotate(f"{value:.2f}", (temp, value), fontsize=7, xytext=(0, 5),
                      textcoords="offset points", ha="center")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("time (ns)")
    axis.set_ylim(0, limit * 1.15)
    axis.legend(loc="lower right", fontsize=7)
    axis.set_title(f"Read access, extracted column, schematic periphery, {process}, {vdd:.2f} V", fontsize=9)
    figure.tight_layout()
    save(figure, "read_access.png")


# ----------------------------------------------------------------------------
# write of the slowest sample
# ----------------------------------------------------------------------------
def slowest_write(wave, cycles, edges, period, vdd):
    """(edge, write time, value written) of the slowest write in one sample."""
    slowest = None
    for (operation, _address, word), edge in zip(cycles, edges):
        if operation != "W":
            continue
        one = bool(word & 1)
        time = write.write_time(wave, edge, period, one, vdd)
        if time is None:
            raise PlotError(f"the write of {int(one)} at {edge / NS:g} ns did not complete")
        if slowest is None or time > slowest[1]:
            slowest = (edge, time, int(one))
    if slowest is None:
        raise PlotError("the write bench holds no write")
    return slowest


def write_plot(run):
    folder = bench_folder(run, "write")
    times = sample_figures(folder, "t_write_ns")
    name, value = extreme(times, largest=True)
    conditions = run_conditions(folder / name / "run.sp")
    vdd = conditions[1]
    wave = load(folder / name / "write.dat")
    expected = expectations("write")
    edge, time, one = slowest_write(wave, expected["cycles"], [e * NS for e in expected["edges_ns"]],
                                    expected["period_ns"] * NS, vdd)
    if abs(time / NS - value) > 1e-3 * value:
        raise PlotError(f"{name}: the waveform gives {time / NS:.4f} ns against its log's {value:.4f} ns")
    rise, _, _ = write.row_edges(wave, edge, expected["period_ns"] * NS, vdd)

    traces = [("wl5", "wl"), ("lc5", "lc"), ("lcb5", "lcb"), ("xcol0.q5", "q"), ("xcol0.qb5", "qb"),
              ("xcol0.x5.qr", "qr")]
    missing = [key for key, _ in traces if key not in wave]
    if missing:
        raise PlotError(f"write.dat lacks {', '.join(missing)}")

    start, stop = rise - 1 * NS, rise + time + 1 * NS
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for key, label in traces:
        axis.plot(wave["time"][inside] / NS, wave[key][inside], label=label,
                  linestyle="--" if label in ("lc", "lcb") else "-")
    axis.axvspan(rise / NS, (rise + time) / NS, color="grey", alpha=0.15, linewidth=0)
    axis.annotate(f"write time {time / NS:.3f} ns", ((rise + time / 2) / NS, 1.07 * vdd), ha="center", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.1, 1.15 * vdd)
    axis.legend(loc="center right", fontsize=7)
    sample = name.rsplit("_", 1)[-1]
    axis.set_title(f"Write of {one} in row 5, column 0, slowest of {len(times)} samples (sample {sample})\n"
                   f"schematic slice, extracted bitline wire, {conditions_text(conditions)}", fontsize=9)
    figure.tight_layout()
    save(figure, "write.png")


# ----------------------------------------------------------------------------
# read energy by part
# ----------------------------------------------------------------------------
# Typed from the read_energy row of signoff/pending, which records the column
# energy bench at tt (read slice, each block on its own supply). Its parts
# are coarser than the budget's, so the sense stages are grouped with the
# latches and dout stages, and the row side with the decoder. The slice
# drives its row selects from the bench, so its row side holds no
# predecoder.
# parts of the energy split, the figures that each adds, and its budget in fJ
ENERGY_PARTS = [
    ("columns' vdda:\nbitlines, stages", ("columns_vdda_fj",), 380 + 190),
    ("columns' vdd:\nlatches, dout", ("columns_fj",), 320),
    ("pch_b line\nand buffer", ("pch_b_buffer_fj",), 160),
    ("rows", ("rows_fj",), 190),
    ("decoder", ("decoder_fj",), 250),
    ("replica", ("replica_fj", "replica_vdda_fj"), 300),
    ("control and\nen buffer", ("control_fj", "en_buffer_fj"), 190),
]


def energy_parts(folder):
    """Energy of each part (fJ) from the energy_split bench's command.log
    at tt under a signoff run folder, in the order of ENERGY_PARTS, and the
    split's own total."""
    logs = sorted(pathlib.Path(folder).glob("**/energy_split/tt/command.log"))
    if len(logs) != 1:
        raise PlotError(f"{folder}: {len(logs)} energy_split runs at tt, not one")
    figures = read_figures(logs[0])
    missing = [name for _, names, _ in ENERGY_PARTS for name in names + ("total_fj",) if name not in figures]
    if missing:
        raise PlotError(f"{logs[0]}: no {', '.join(sorted(set(missing)))}")
    parts = [sum(figures[name] for name in names) for _, names, _ in ENERGY_PARTS]
    return parts, figures["total_fj"]


def energy_plot(folder):
    labels = [part for part, _, _ in ENERGY_PARTS]
    measured, total = energy_parts(folder)
    budget = [value for _, _, value in ENERGY_PARTS]
    position = np.arange(len(labels))

    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.bar(position - 0.2, measured, 0.4, color="tab:blue",
             label=f"energy split, extracted column ({total:.0f} fJ)")
    axis.bar(position + 0.2, budget, 0.4, color="tab:grey", label=f"budget ({sum(budget)} fJ)")
    axis.set_xticks(position)
    axis.set_xticklabels(labels, fontsize=7)
    axis.set_ylabel("energy a read (fJ)")
    axis.set_ylim(0, 1.3 * max(measured + budget))
    axis.legend(loc="upper center", fontsize=7, ncol=2)
    axis.set_title("Read energy by part, read of zeros, tt, 1.80 V, 27 C", fontsize=9)
    figure.tight_layout()
    save(figure, "read_energy.png")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="datasheet plots; each folder is a signoff sim or run folder")
    parser.add_argument("--function", help="run holding the function bench at tt")
    parser.add_argument("--doe", help="DOE output folder holding doe.json")
    parser.add_argument("--snm", help="run holding read_snm samples")
    parser.add_argument("--access", help="run holding read_access at several temperatures")
    parser.add_argument("--write", help="run holding write samples")
    parser.add_argument("--energy", help="run holding the energy_split bench at tt")
    args = parser.parse_args(argv)

    plots = []
    if args.function:
        plots += [lambda: function_plot(args.function), lambda: timing_plot(args.function)]
    if args.doe:
        plots.append(lambda: doe_plot(args.doe))
    if args.snm:
        plots.append(lambda: snm_plot(args.snm))
    if args.access:
        plots.append(lambda: access_plot(args.access))
    if args.write:
        plots.append(lambda: write_plot(args.write))
    if args.energy:
        plots.append(lambda: energy_plot(args.energy))
    if not plots:
        parser.error("no plot asked for")

    try:
        for plot in plots:
            plot()
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

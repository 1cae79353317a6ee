# ============================================================================
# doe/benches.py  ngspice decks for the cell responses
# ============================================================================

import concurrent.futures
import os
import pathlib
import subprocess

import numpy as np

from doe import cell
from measure.snm import load_sweep, snm
from measure.waveforms import MeasureError, crossing, load

LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
STD_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ----------------------------------------------------------------------------
# conditions of the responses
# ----------------------------------------------------------------------------
LEAKAGE = {"section": "ff", "vdd": 1.98, "temp": 85}
SNM = {"section": "tt_mm", "vdd": 1.62, "temp": 27}
READ = {"section": "ss", "vdd": 1.62, "temps": (-40, 85)}
WRITE = {"corners": ("sf", "ss"), "vdd": 1.62, "temp": -40}
FLIP = {"corners": ("sf", "ss"), "vdd": 1.62, "temp": -40}

SNM_SAMPLES = 20
SNM_SEED = 1
SNM_POINTS = 400

LEAK_STOP = 20e-9
LEAK_WINDOW = 5e-9
READ_STOP = 5e-9
READ_WINDOW = 1e-9

# precharge pfet that holds bl at vdda in hold
PRECHARGE = "sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"

WRITE_WL_RISE = 1.0e-9
WRITE_WIDTH = 1.2e-9
WRITE_LEAD = 0.1e-9
WRITE_EDGE = 80e-12
WRITE_STOP = 4.5e-9
BITLINE_WIRE = "22f"
ROW_WIRE = "5f"

# The flip is measured up to FLIP_STOP; a cell that has not flipped by then
# is given the whole window as its time.
FLIP_WL_RISE = 0.5e-9
FLIP_STOP = 3.5e-9


class SimulationError(Exception):
    pass


def _header(title, section, temp, seed=1):
    return [title,
            f".lib {LIBRARY} {section}",
            f".temp {temp}",
            f".option seed={seed}",
            ""]


def _cells(variants):
    return ([cell.parameters(cell.sizes())]
            + [cell.variant(levels) for levels in dict.fromkeys(tuple(v) for v in variants)] + [""])


def _control(analyses, writes):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7"]
    for analysis, (path, vectors) in zip(analyses, writes):
        lines.append(analysis)
        lines.append(f"wrdata {path} " + " ".join(vectors))
    lines += ["quit", ".endc", ".end", ""]
    return lines


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def leakage_deck(variants):
    """Hold current into vdda of each variant in both stored states."""
    vdd = LEAKAGE["vdd"]
    lines = _header("cell hold leakage, both states", LEAKAGE["section"], LEAKAGE["temp"])
    lines += _cells(variants)
    lines += [f"vwl wl 0 0", f"vlc lc 0 0", f"vlcb lcb 0 {vdd}", f"vpch pch 0 0", ""]
    vectors = []
    for k, levels in enumerate(variants):
        for state in (0, 1):
            tag = f"{k}_{state}"
            q, qb = (0, vdd) if state == 0 else (vdd, 0)
            lines += [f"vdda_{tag} vdda_{tag} 0 {vdd}",
                      f"xpre_{tag} bl_{tag} pch vdda_{tag} vdda_{tag} {PRECHARGE}",
                      f"xcell_{tag} bl_{tag} wl lc lcb q_{tag} qb_{tag} vdda_{tag} 0 sram7t_{cell.code(levels)}",
                      f".ic v(q_{tag})={q} v(qb_{tag})={qb} v(xcell_{tag}.qr)={q}"]
            vectors.append(f"i(vdda_{tag})")
    lines.append("")
    lines += _control([f"tran 0.1n {LEAK_STOP:g}"], [("leakage.dat", vectors)])
    return "\n".join(lines)


def read_deck(variants, temp):
    """Current out of bl with q storing 0 through the closed loop."""
    vdd = READ["vdd"]
    lines = _header(f"cell read current at {temp} C", READ["section"], temp)
    lines += _cells(variants)
    lines += [f"vsupply vdd 0 {vdd}", ""]
    vectors = []
    for k, levels in enumerate(variants):
        lines += [f"vbl_{k} bl_{k} 0 {vdd}",
                  f"xcell_{k} bl_{k} vdd 0 vdd q_{k} qb_{k} vdd 0 sram7t_{cell.code(levels)}",
                  f".ic v(q_{k})=0 v(qb_{k})={vdd} v(xcell_{k}.qr)=0"]
        vectors.append(f"i(vbl_{k})")
    lines.append("")
    lines += _control([f"tran 10p {READ_STOP:g}"], [(f"read_{temp}.dat", vectors)])
    return "\n".join(lines)


def snm_deck(levels, samples=SNM_SAMPLES, seed=SNM_SEED):
    """Butterflies of several mismatch samples of one variant under read bias.

    Every sample is its own instance, so it has its own draw.  Both curves of
    a sample come from that instance: its forcing resistors are swapped
    between 1 ohm and 1 Tohm by alter between the two sweeps.
    """
    vdd = SNM["vdd"]
    lines = _header("cell read butterflies", SNM["section"], SNM["temp"], seed)
    lines += _cells([levels])
    lines += [f"vsupply vdd 0 {vdd}", "vforce_a force_a 0 0", "vforce_b force_b 0 0", ""]
    vectors = []
    for j in range(samples):
        lines += [f"xcell_{j} vdd vdd 0 vdd q_{j} qb_{j} vdd 0 sram7t_{cell.code(levels)}",
                  f"rqa_{j} q_{j} force_a 1",
                  f"rqb_{j} qb_{j} force_b 1e12"]
        vectors += [f"v(q_{j})", f"v(qb_{j})"]
    lines.append("")
    step = vdd / SNM_POINTS
    swap = [f"alter rqa_{j} 1e12\nalter rqb_{j} 1" for j in range(samples)]
    lines += _control([f"dc vforce_a 0 {vdd} {step:.6g}",
                       "\n".join(swap) + f"\ndc vforce_b 0 {vdd} {step:.6g}"],
                      [("curve_a.dat", vectors), ("curve_b.dat", vectors)])
    return "\n".join(lines)


def _pulse(name, node, rise, fall, high, low, start_high=False):
    """Input edges of a driver, real 80 ps ramps."""
    a, b = (high, low) if start_high else (low, high)
    e = WRITE_EDGE
    return (f"v{name} {node} 0 pwl(0 {a} {rise:.4g} {a} {rise + e:.4g} {b} "
            f"{fall:.4g} {b} {fall + e:.4g} {a})")


def _driven_cell(tag, levels, data, lc, lcb, old, vdd):
    """One cell variant with its own bl, wl, lc and lcb buffers and line
    loads, starting from q at old."""
    return [f"xdrive_bl_{tag} {data} 0 0 vdd vdd bl_{tag} sky130_fd_sc_hd__buf_4",
            f"xdrive_wl_{tag} wl_in 0 0 vdd vdd wl_{tag} sky130_fd_sc_hd__buf_2",
            f"xdrive_lc_{tag} {lc} 0 0 vdd vdd lc_{tag} sky130_fd_sc_hd__buf_2",
            f"xdrive_lcb_{tag} {lcb} 0 0 vdd vdd lcb_{tag} sky130_fd_sc_hd__buf_2",
            f"cbl_{tag} bl_{tag} 0 {BITLINE_WIRE}",
            f"cwl_{tag} wl_{tag} 0 {ROW_WIRE}",
            f"clc_{tag} lc_{tag} 0 {ROW_WIRE}",
            f"clcb_{tag} lcb_{tag} 0 {ROW_WIRE}",
            f"xcell_{tag} bl_{tag} wl_{tag} lc_{tag} lcb_{tag} q_{tag} qb_{tag} vdd 0 sram7t_{cell.code(levels)}",
            f".ic v(q_{tag})={old} v(qb_{tag})={vdd - old} v(xcell_{tag}.qr)={old}"]


def write_deck(variants, corner):
    """A write of 1 over 0 and of 0 over 1 into each variant.

    Each cell has its own drivers (sky130_fd_sc_hd buffers on vdd): bl is
    driven to the value from the start, lc and lcb switch one edge ahead of
    wl, and wl is held for the access width.
    """
    vdd, temp = WRITE["vdd"], WRITE["temp"]
    lines = _header(f"cell write at {corner}", corner, temp)
    lines += [f".include {STD_CELLS}", ""]
    lines += _cells(variants)
    rise = WRITE_WL_RISE
    fall = rise + WRITE_WIDTH
    lead = rise - WRITE_LEAD
    lines += [f"vsupply vdd 0 {vdd}",
              _pulse("wl_in", "wl_in", rise, fall, vdd, 0),
              _pulse("lc_in", "lc_in", lead, fall, vdd, 0),
              _pulse("lcb_in", "lcb_in", lead, fall, vdd, 0, start_high=True),
              f"vone one 0 {vdd}", "vzero zero 0 0", ""]
    vectors = ["v(wl_0_1)"]
    for k, levels in enumerate(variants):
        for value in (1, 0):
            tag = f"{k}_{value}"
            old = 0 if value else vdd
            data = "one" if value else "zero"
            lines += _driven_cell(tag, levels, data, "lc_in", "lcb_in", old, vdd)
            vectors += [f"v(q_{tag})", f"v(qb_{tag})"]
    lines.append("")
    lines += _control([f"tran 5p {WRITE_STOP:g}"], [(f"write_{corner}.dat", vectors)])
    return "\n".join(lines)


def flip_table_name(corner, value=1):
    return f"flip_{corner}.dat" if value else f"flip_{corner}_0.dat"


def flip_deck(variants, corner, value=1):
    """A write of value over its complement into each variant with the loop
    held open.

    The wordline rises once and stays high, lc and lcb are held open from
    the start and the bitline is driven to value by its own buffer, so qr's
    edge times the cell alone and not any loop timing.
    """
    vdd, temp = FLIP["vdd"], FLIP["temp"]
    old = 0 if value else vdd
    lines = _header(f"cell flip of a written {value} at {corner}", corner, temp)
    lines += [f".include {STD_CELLS}", ""]
    lines += _cells(variants)
    rise = FLIP_WL_RISE
    lines += [f"vsupply vdd 0 {vdd}",
              f"vwl_in wl_in 0 pwl(0 0 {rise:.4g} 0 {rise + WRITE_EDGE:.4g} {vdd})",
              f"vone one 0 {vdd}", "vzero zero 0 0", ""]
    vectors = []
    for k, levels in enumerate(variants):
        lines += _driven_cell(k, levels, "one" if value else "zero", "one", "zero", old, vdd)
        vectors += [f"v(wl_{k})", f"v(xcell_{k}.qr)"]
    lines.append("")
    lines += _control([f"tran 5p {FLIP_STOP:g}"], [(flip_table_name(corner, value), vectors)])
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------
def run(text, folder, name):
    """Runs one deck in batch mode in folder; raises on an ngspice failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (see {log})")
    return folder


def run_all(jobs, workers):
    """jobs: [(text, folder, name)], at most workers ngspice processes at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# responses
# ----------------------------------------------------------------------------
def _window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the averaging window")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def leakage(folder, count):
    """Mean over both stored states of the current into vdda (A), per variant."""
    wave = load(pathlib.Path(folder) / "leakage.dat")
    result = []
    for k in range(count):
        states = []
        for state in (0, 1):
            name = f"i(vdda_{k}_{state})"
            if name not in wave:
                raise MeasureError(f"no {name} in the leakage table")
            states.append(-_window_mean(wave["time"], wave[name], LEAK_STOP - LEAK_WINDOW, LEAK_STOP))
        if min(states) <= 0:
            raise MeasureError(f"variant {k}: hold current {states} is not drawn from vdda")
        result.append(sum(states) / 2)
    return result


def read_current(folder, count, temp):
    """Current out of bl (A) into the cell, per variant, at one temperature."""
    wave = load(pathlib.Path(folder) / f"read_{temp}.dat")
    result = []
    for k in range(count):
        name = f"i(vbl_{k})"
        if name not in wave:
            raise MeasureError(f"no {name} in the read table")
        current = -_window_mean(wave["time"], wave[name], READ_STOP - READ_WINDOW, READ_STOP)
        result.append(current)
    return result


def weaker_read(folder, count, temps=READ["temps"]):
    """Read current of each variant at the weaker of the temperature ends."""
    by_temp = [read_current(folder, count, temp) for temp in temps]
    return [min(values) for values in zip(*by_temp)]


def snm_samples(folder, samples=SNM_SAMPLES):
    """Read SNM (V) of every sample of one variant's deck."""
    folder = pathlib.Path(folder)
    curve_a = load_sweep(folder / "curve_a.dat")
    curve_b = load_sweep(folder / "curve_b.dat")
    values = []
    for j in range(samples):
        q, qb = f"v(q_{j})", f"v(qb_{j})"
        for curve in (curve_a, curve_b):
            if q not in curve or qb not in curve:
                raise MeasureError(f"no {q} or {qb} in the butterfly tables")
        values.append(snm((curve_a[q], curve_a[qb]), (curve_b[q], curve_b[qb])))
    return values


def mean_minus_3sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("too few samples for a spread")
    return float(values.mean() - 3 * values.std(ddof=1))


def flip_times(folder, count, corner, vdd=FLIP["vdd"], value=1):
    """Per variant, time (s) from its wordline's 50% rise to qr's first
    crossing of mid-rail towards value, or the rest of the window where qr
    never gets there."""
    edge = "rise" if value else "fall"
    wave = load(pathlib.Path(folder) / flip_table_name(corner, value))
    time = wave["time"]
    result = []
    for k in range(count):
        wl, qr = wave.get(f"wl_{k}"), wave.get(f"xcell_{k}.qr")
        if wl is None or qr is None:
            raise MeasureError(f"no wordline or qr of variant {k} in the flip table")
        start = crossing(time, wl, vdd / 2, "rise")
        if start is None:
            raise MeasureError(f"the wordline of variant {k} never rises")
        before = qr[time <= start]
        if (before.max() > vdd / 2) if value else (before.min() < vdd / 2):
            raise MeasureError(f"qr of variant {k} holds the written {value} before the wordline")
        flip = crossing(time, qr, vdd / 2, edge, start=start)
        result.append((flip if flip is not None else float(time[-1])) - start)
    return result


def worse_flip(folder, count, corners=FLIP["corners"]):
    """Flip time of each variant at the worse of the corners."""
    by_corner = [flip_times(folder, count, corner) for corner in corners]
    return [max(values) for values in zip(*by_corner)]


def write_results(folder, count, corner, vdd=WRITE["vdd"]):
    """Per variant and value: (flipped, time from wl 50% rise to q and qb
    both within 10% of their new levels, or None)."""
    wave = load(pathlib.Path(folder) / f"write_{corner}.dat")
    time = wave["time"]
    wl = wave.get("wl_0_1")
    if wl is None:
        raise MeasureError("no wordline in the write table")
    above = np.nonzero(wl > vdd / 2)[0]
    if above.size == 0:
        raise MeasureError("the wordline never rises")
    start = float(time[above[0]])
    result = []
    for k in range(count):
        entry = {}
        for value in (1, 0):
            q, qb = wave.get(f"q_{k}_{value}"), wave.get(f"qb_{k}_{value}")
            if q is None or qb is None:
                raise MeasureError(f"no q or qb of variant {k} in the write table")
            target_q, target_qb = value * vdd, (1 - value) * vdd
            band = 0.1 * vdd
            outside = (np.abs(q - target_q) > band) | (np.abs(qb - target_qb) > band)
            flipped = not outside[-1]
            settle = None
            if flipped:
                last = np.nonzero(outside)[0]
                settle = float(time[last[-1] + 1] - start) if last.size else 0.0
            entry[value] = (flipped, settle)
        result.append(entry)
    return result

# ============================================================================
# measure/waveforms.py  reading and timing ngspice waveforms
# ============================================================================

import os
import pathlib
import re

import numpy as np


class MeasureError(Exception):
    pass


def signal_name(header):
    """v(xmem.wl3) -> wl3, v(dout3) -> dout3, i(vdda) -> i(vdda), time -> time.
    Only the macro's own instance prefix (xmem.) is dropped."""
    name = header.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    name = match.group(1) if match else name
    return name[5:] if name.startswith("xmem.") else name


def load(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = [signal_name(n) for n in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: ragged or empty table")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # wrdata repeats the time column ahead of each group of vectors
    for column, name in enumerate(names):
        if name == "time" and np.any(table[:, column] != table[:, 0]):
            raise MeasureError(f"{path}: its time columns differ")
    return {name: table[:, column] for column, name in enumerate(names) if name != "time" or column == 0}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.3e} s lies outside the waveform")
    return float(np.interp(at, time, values))


def integral(time, values, start, stop, what="window"):
    """Trapezoidal integral of values over time from start to stop, with the
    waveform interpolated at both ends."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the {what} lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2))


def crossing(time, values, level, edge, start=None, stop=None):
    """First crossing of level after start (and before stop), interpolated.
    edge is 'rise' or 'fall'; returns None where there is none."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    for i in index:
        rising = above[i + 1]
        if rising != (edge == "rise"):
            continue
        t = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        if start is not None and t < start:
            continue
        if stop is not None and t > stop:
            return None
        return float(t)
    return None


def last_crossing(time, values, level, start, stop):
    """Last crossing of level in either direction between start and stop."""
    above = values > level
    found = None
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        if start <= t <= stop:
            found = float(t)
    return found


def expectations(bench):
    import json
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "stimulus" / f"{bench}.json"
    if not path.is_file():
        raise MeasureError(f"no expectations {path}")
    return json.loads(path.read_text())


def main(measure):
    """Runs measure(folder, vdd) -> {figure: value} and prints 'name = value'.
    Any MeasureError ends the script with exit status 1."""
    import sys
    try:
        figures = measure(run_folder(), supply())
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

# ============================================================================
# doe/spread.py  mismatch spread of the committed cell's flip
# ============================================================================

import argparse
import pathlib
import sys

import numpy as np

from doe import benches, cell

SAMPLES = 40
CORNERS = ("ss", "sf")


def slowest(times):
    """(index, time) of the slowest sample."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise benches.MeasureError("no flip times, or one that is not a number")
    index = int(np.argmax(times))
    return index, float(times[index])


def spread(corner, value, samples, folder):
    """Flip times (s) of samples mismatch draws of the committed cell."""
    # Every instance in a mismatch section draws its own devices, so one
    # deck of many copies of the cell is the whole sample set.
    section = f"{corner}_mm"
    levels = cell.flavours()
    benches.run(benches.flip_deck([levels] * samples, section, value), folder,
                pathlib.Path(benches.flip_table_name(section, value)).stem)
    return benches.flip_times(folder, samples, section, value=value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doe.spread")
    parser.add_argument("--out", default="build/doe-spread")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least two samples")

    worst = None
    for corner in args.corner or CORNERS:
        for value in (1, 0):
            times = spread(corner, value, args.samples, pathlib.Path(args.out) / f"{corner}_{value}")
            index, time = slowest(times)
            print(f"doe.spread: {corner} write of {value}: slowest {time * 1e9:.3f} ns (sample {index}), "
                  f"mean {np.mean(times) * 1e9:.3f} ns, sigma {np.std(times, ddof=1) * 1e9:.3f} ns", flush=True)
            if worst is None or time > worst[0]:
                worst = (time, corner, value)
    print(f"doe.spread: slowest flip {worst[0] * 1e9:.3f} ns, {worst[1]} write of {worst[2]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cell.CellError, benches.SimulationError, benches.MeasureError) as error:
        print(f"doe.spread: {error}", file=sys.stderr)
        sys.exit(1)

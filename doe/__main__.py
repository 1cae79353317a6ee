# ============================================================================
# doe/__main__.py  L8 experiment, fits, ILP and confirming run
# ============================================================================

import argparse
import json
import pathlib
import sys

import numpy as np

from doe import benches, cell, design, report

CHUNK = 8
TOLERANCE = 0.10


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------
def simulate(array, folder, workers):
    """The four responses of every row of array, from ngspice."""
    folder = pathlib.Path(folder)
    variants = [tuple(int(x) for x in row) for row in array]
    chunks = [variants[k:k + CHUNK] for k in range(0, len(variants), CHUNK)]

    jobs = []
    for c, chunk in enumerate(chunks):
        jobs.append((benches.leakage_deck(chunk), folder / f"leakage_{c}", "leakage"))
        for temp in benches.READ["temps"]:
            jobs.append((benches.read_deck(chunk, temp), folder / f"read_{c}", f"read_{temp}"))
        for corner in benches.FLIP["corners"]:
            jobs.append((benches.flip_deck(chunk, corner), folder / f"flip_{c}", f"flip_{corner}"))
    for k, levels in enumerate(variants):
        jobs.append((benches.snm_deck(levels), folder / f"snm_{k}", "snm"))
    benches.run_all(jobs, workers)

    leakage, read, flip, snm, spread = [], [], [], [], []
    for c, chunk in enumerate(chunks):
        leakage += benches.leakage(folder / f"leakage_{c}", len(chunk))
        read += benches.weaker_read(folder / f"read_{c}", len(chunk))
        flip += benches.worse_flip(folder / f"flip_{c}", len(chunk))
    for k in range(len(variants)):
        samples = benches.snm_samples(folder / f"snm_{k}")
        snm.append(benches.mean_minus_3sigma(samples))
        spread.append((float(np.mean(samples)), float(np.std(samples, ddof=1))))
    return {"leakage": np.array(leakage), "snm": np.array(snm), "read": np.array(read),
            "flip": np.array(flip)}, spread


def write_check(levels, folder, workers):
    jobs = [(benches.write_deck([levels], corner), pathlib.Path(folder) / f"write_{corner}", f"write_{corner}")
            for corner in benches.WRITE["corners"]]
    benches.run_all(jobs, workers)
    results = {}
    for corner in benches.WRITE["corners"]:
        entry = benches.write_results(pathlib.Path(folder) / f"write_{corner}", 1, corner)[0]
        results[corner] = {str(value): {"flipped": flipped, "time": time}
                           for value, (flipped, time) in entry.items()}
    return results


# ----------------------------------------------------------------------------
# experiment
# ----------------------------------------------------------------------------
def experiment_rows(array):
    """Indices of the experiment's runs inside a larger array."""
    index = {tuple(row): k for k, row in enumerate(array.tolist())}
    return [index[tuple(row)] for row in design.EXPERIMENT.tolist()]


def confirm(choice, fits, folder, workers):
    measured, spread = simulate(np.array([choice]), folder, workers)
    rows = {}
    for name in design.RESPONSES:
        predicted = design.predicted(fits, name, choice)
        value = float(measured[name][0])
        error = (value - predicted) / abs(predicted)
        rows[name] = {"predicted": predicted, "measured": value, "error": error,
                      "within": abs(error) <= TOLERANCE}
    return rows, spread[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doe")
    parser.add_argument("--out", default="build/doe")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--full", action="store_true", help="full 2^7 factorial")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    array = design.full_factorial() if args.full else design.EXPERIMENT
    print(f"doe: {len(array)} runs, {args.workers} workers", flush=True)
    responses, spread = simulate(array, out / "runs", args.workers)
    design.save_responses(out / "responses.json", array, responses)
    array, responses = design.load_responses(out / "responses.json")

    rows = experiment_rows(array)
    fits = design.fit_responses(design.EXPERIMENT, {name: values[rows] for name, values in responses.items()})
    choice = design.choose(fits)
    if choice != design.brute_force(fits):
        raise design.DesignError("the ILP and enumeration disagree")
    print(f"doe: choice {cell.code(choice)}", flush=True)

    result = {"floors": {"snm": design.SNM_FLOOR, "read": design.READ_FLOOR, "flip": design.FLIP_CEILING},
              "runs": [{"levels": [int(x) for x in array[k]],
                        "snm_mean": spread[k][0], "snm_sigma": spread[k][1],
                        **{name: float(responses[name][k]) for name in design.RESPONSES}}
                       for k in range(len(array))],
              "fits": {name: [float(x) for x in values] for name, values in fits.items()},
              "choice": list(choice),
              "choice_code": cell.code(choice)}
    failed = []

    if args.full:
        optimum = design.best_measured(array, responses)
        index = {tuple(row): k for k, row in enumerate(array.tolist())}
        result["optimum"] = {"levels": list(optimum),
                             **{name: float(responses[name][index[optimum]]) for name in design.RESPONSES}}
        result["choice_measured"] = {name: float(responses[name][index[choice]])
                                        for name in design.RESPONSES}
        result["choice_meets_floors"] = bool(design.measured_ok(
            *(responses[name][index[choice]] for name in ("snm", "read", "flip"))))
    else:
        confirmation, confirm_spread = confirm(choice, fits, out / "confirm", args.workers)
        result["confirmation"] = confirmation
        result["confirmation_snm"] = {"mean": confirm_spread[0], "sigma": confirm_spread[1]}
        failed += [f"{name} off its prediction by {row['error']:+.1%}"
                   for name, row in confirmation.items() if not row["within"]]

        # The L8's eight runs alone, fitted and chosen the same way. Its
        # main effects are aliased with two-factor interactions, which the
        # fold-over removes, so its choice is reported and confirmed but
        # does not set the cell.
        l8_rows = rows[:len(design.L8)]
        l8_fits = design.fit_responses(design.L8, {name: values[l8_rows] for name, values in responses.items()})
        l8_choice = design.choose(l8_fits)
        l8_confirmation, _ = confirm(l8_choice, l8_fits, out / "confirm_l8", args.workers)
        result["l8"] = {"fits": {name: [float(x) for x in values] for name, values in l8_fits.items()},
                        "choice_code": cell.code(l8_choice), "confirmation": l8_confirmation}
        result["write"] = write_check(choice, out / "write", args.workers)
        failed += [f"write of {value} at {corner} does not complete"
                   for corner, entry in result["write"].items()
                   for value, row in entry.items() if not row["flipped"]]
    result["failures"] = failed

    (out / "doe.json").write_text(json.dumps(result, indent=1) + "\n")
    (out / "doe.rst").write_text(report.render(result))
    print((out / "doe.rst").read_text())
    for line in failed:
        print(f"doe: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (design.DesignError, cell.CellError, benches.SimulationError, benches.MeasureError) as error:
        print(f"doe: {error}", file=sys.stderr)
        sys.exit(1)

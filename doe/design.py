# ============================================================================
# doe/design.py  orthogonal array, main-effects fits and the ILP
# ============================================================================

import itertools
import json
import pathlib

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

FACTORS = 7
RESPONSES = ("leakage", "snm", "read", "flip")
# The flip time is a delay set by ratios of drive, so its effects multiply
# rather than add (the runs span 0.4 to 2.8 ns). It is fitted to its natural
# logarithm, and its coefficients are in that space.
LOGARITHMIC = ("flip",)

# Standard Taguchi L8(2^7), levels 1 and 2 written as 0 and 1
L8 = np.array([
    [0, 0, 0, 0, 0, 0, 0],
    [0, 0, 0, 1, 1, 1, 1],
    [0, 1, 1, 0, 0, 1, 1],
    [0, 1, 1, 1, 1, 0, 0],
    [1, 0, 1, 0, 1, 0, 1],
    [1, 0, 1, 1, 0, 1, 0],
    [1, 1, 0, 0, 1, 1, 0],
    [1, 1, 0, 1, 0, 0, 1],
], dtype=int)

# The L8 is saturated, so every two-factor interaction lands on a main effect.
# Its mirror image is run as well, which clears the main effects of them.
FOLDOVER = 1 - L8
EXPERIMENT = np.vstack([L8, FOLDOVER])

# ----------------------------------------------------------------------------
# floors and ceiling
# ----------------------------------------------------------------------------
SNM_FLOOR = 0.160
FLIP_CEILING = 0.9e-9

BITLINE_CAP = 22e-15
SENSE_SWING = 0.55
BITLINE_TIME = 1.5e-9
MISMATCH_LOSS = 0.75
# Mean current that swings the bitline to the sense trip in its budget, raised
# so that a cell three sigma weaker still makes it: 22 fF of bitline (16
# access drains, wire and periphery) taken 0.55 V down in 1.5 ns is 8.07 uA,
# and over 0.75 it is 10.76 uA.
READ_FLOOR = BITLINE_CAP * SENSE_SWING / BITLINE_TIME / MISMATCH_LOSS


class DesignError(Exception):
    pass


def full_factorial():
    return np.array(list(itertools.product((0, 1), repeat=FACTORS)), dtype=int)


def is_orthogonal(array):
    """Every pair of columns holds each of the four level pairs equally often."""
    array = np.asarray(array)
    runs = array.shape[0]
    if runs % 4:
        return False
    for i, j in itertools.combinations(range(array.shape[1]), 2):
        for pair in itertools.product((0, 1), repeat=2):
            count = np.sum((array[:, i] == pair[0]) & (array[:, j] == pair[1]))
            if count != runs // 4:
                return False
    return bool(np.all(array.sum(axis=0) == runs // 2))


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------
def fit(array, values, relative=False):
    """Least-squares main effects: y = b0 + sum(b_k x_k), x_k in {0, 1}.
    relative weighs each run by 1/|y|, so the fit is held to relative error.
    Returns [b0, b1 .. b7]."""
    array = np.asarray(array, dtype=float)
    values = np.asarray(values, dtype=float)
    if array.ndim != 2 or array.shape[1] != FACTORS or values.shape != (array.shape[0],):
        raise DesignError(f"design of shape {array.shape} and {values.shape} responses")
    if not np.all(np.isfinite(values)):
        raise DesignError("a response is not a finite number")
    matrix = np.column_stack([np.ones(array.shape[0]), array])
    if np.linalg.matrix_rank(matrix) < FACTORS + 1:
        raise DesignError("the design cannot separate the main effects")
    weights = np.ones_like(values)
    if relative:
        if np.any(values <= 0):
            raise DesignError("a relative fit needs positive responses")
        weights = 1 / values
    coefficients, *_ = np.linalg.lstsq(matrix * weights[:, None], values * weights, rcond=None)
    return coefficients


def fit_responses(array, responses):
    """Main-effects fit of every response."""
    fits = {}
    for name in RESPONSES:
        values = np.asarray(responses[name], dtype=float)
        if name in LOGARITHMIC:
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise DesignError(f"a {name} response is not a positive number")
            fits[name] = fit(array, np.log(values))
        else:
            # Leakage spans over three decades across the runs and the ILP
            # works at its low end, so its fit is weighted to relative error.
            fits[name] = fit(array, values, relative=(name == "leakage"))
    return fits


def predict(coefficients, levels):
    levels = np.asarray(levels, dtype=float)
    return float(coefficients[0] + np.dot(coefficients[1:], levels))


def predicted(fits, name, levels):
    """Fitted response in its own unit."""
    value = predict(fits[name], levels)
    return float(np.exp(value)) if name in LOGARITHMIC else value


# ----------------------------------------------------------------------------
# threshold choice
# ----------------------------------------------------------------------------
def choose(fits, snm_floor=SNM_FLOOR, read_floor=READ_FLOOR, flip_ceiling=FLIP_CEILING):
    """Binary levels minimising fitted leakage under the two floors and the
    ceiling on the flip time."""
    leakage, snm, read, flip = (np.asarray(fits[name], dtype=float) for name in RESPONSES)
    # scale the rows so the solver sees numbers near one
    scale = abs(leakage[0]) or 1.0
    constraints = [LinearConstraint(snm[1:][None, :] / snm_floor, (snm_floor - snm[0]) / snm_floor, np.inf),
                   LinearConstraint(read[1:][None, :] / read_floor, (read_floor - read[0]) / read_floor, np.inf),
                   LinearConstraint(flip[1:][None, :], -np.inf, np.log(flip_ceiling) - flip[0])]
    result = milp(leakage[1:] / scale, constraints=constraints, integrality=np.ones(FACTORS),
                  bounds=Bounds(0, 1))
    if result.status != 0 or result.x is None:
        raise DesignError(f"no threshold assignment meets the floors and ceiling ({result.message})")
    return tuple(int(round(x)) for x in result.x)


def meets(fits, levels, snm_floor=SNM_FLOOR, read_floor=READ_FLOOR, flip_ceiling=FLIP_CEILING):
    return (predicted(fits, "snm", levels) >= snm_floor and predicted(fits, "read", levels) >= read_floor
            and predicted(fits, "flip", levels) <= flip_ceiling)


def brute_force(fits, snm_floor=SNM_FLOOR, read_floor=READ_FLOOR, flip_ceiling=FLIP_CEILING):
    """The same choice by enumeration of all 128 cells."""
    best = None
    for levels in full_factorial():
        if not meets(fits, levels, snm_floor, read_floor, flip_ceiling):
            continue
        value = predict(fits["leakage"], levels)
        if best is None or value < best[0]:
            best = (value, tuple(int(x) for x in levels))
    if best is None:
        raise DesignError("no threshold assignment meets the floors and ceiling")
    return best[1]


def measured_ok(snm, read, flip, snm_floor=SNM_FLOOR, read_floor=READ_FLOOR, flip_ceiling=FLIP_CEILING):
    return snm >= snm_floor and read >= read_floor and flip <= flip_ceiling


def best_measured(array, responses, snm_floor=SNM_FLOOR, read_floor=READ_FLOOR, flip_ceiling=FLIP_CEILING):
    """Least measured leakage among the runs that meet the floors and ceiling."""
    best = None
    for k, levels in enumerate(array):
        ok = measured_ok(responses["snm"][k], responses["read"][k], responses["flip"][k],
                         snm_floor, read_floor, flip_ceiling)
        if ok and (best is None or responses["leakage"][k] < best[0]):
            best = (responses["leakage"][k], tuple(int(x) for x in levels))
    if best is None:
        raise DesignError("no run meets the floors and ceiling")
    return best[1]


# ----------------------------------------------------------------------------
# response files
# ----------------------------------------------------------------------------
def save_responses(path, array, responses):
    rows = [{"levels": [int(x) for x in levels], **{name: float(responses[name][k]) for name in RESPONSES}}
            for k, levels in enumerate(array)]
    pathlib.Path(path).write_text(json.dumps({"runs": rows}, indent=1) + "\n")


def load_responses(path):
    """Returns (array, {response: values}); raises DesignError on any fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"no response file {path}")
    try:
        rows = json.loads(path.read_text())["runs"]
        array = np.array([row["levels"] for row in rows], dtype=int)
        responses = {name: np.array([float(row[name]) for row in rows]) for name in RESPONSES}
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: unreadable response file ({error})") from None
    if array.ndim != 2 or array.shape[1] != FACTORS or not np.isin(array, (0, 1)).all():
        raise DesignError(f"{path}: levels are not rows of seven 0/1 values")
    for name, values in responses.items():
        if not np.all(np.isfinite(values)):
            raise DesignError(f"{path}: {name} holds a value that is not finite")
    return array, responses

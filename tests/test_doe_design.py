# ============================================================================
# tests/test_doe_design.py  orthogonal array, fits and ILP
# ============================================================================

import pathlib

import numpy as np
import pytest

from doe import design

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "doe"


# ----------------------------------------------------------------------------
# array
# ----------------------------------------------------------------------------
def test_l8_is_orthogonal():
    assert design.L8.shape == (8, 7)
    assert design.is_orthogonal(design.L8)


def test_a_broken_array_is_not_orthogonal():
    broken = design.L8.copy()
    broken[1, 3] = 1 - broken[1, 3]
    assert not design.is_orthogonal(broken)


def test_l8_columns_are_the_standard_ones():
    assert design.L8[:, 0].tolist() == [0, 0, 0, 0, 1, 1, 1, 1]
    assert design.L8[:, 1].tolist() == [0, 0, 1, 1, 0, 0, 1, 1]
    assert design.L8[:, 3].tolist() == [0, 1, 0, 1, 0, 1, 0, 1]
    # columns 3, 5, 6 and 7 are the interactions of 1, 2 and 4
    assert (design.L8[:, 2] == design.L8[:, 0] ^ design.L8[:, 1]).all()
    assert (design.L8[:, 6] == design.L8[:, 0] ^ design.L8[:, 1] ^ design.L8[:, 3]).all()


def test_full_factorial_holds_every_cell_once():
    array = design.full_factorial()
    assert array.shape == (128, 7)
    assert len({tuple(row) for row in array.tolist()}) == 128


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------
def test_fit_recovers_a_linear_model():
    truth = np.array([150.0, -30.0, 70.0, -60.0, 15.0, 12.0, 40.0, -5.0])
    values = truth[0] + design.L8 @ truth[1:]
    assert design.fit(design.L8, values) == pytest.approx(truth, abs=1e-9)
    assert design.predict(truth, (1, 0, 0, 0, 0, 1, 0)) == pytest.approx(160.0)


def flip_model(intercept, factors):
    """Log-space coefficients of a flip time of intercept (s) that each
    factor at level 1 multiplies by its entry of factors."""
    return np.log(np.concatenate(([intercept], factors)))


def test_every_response_recovers_its_model():
    truths = {"leakage": np.array([80e-12, 400e-12, 5e-12, 30e-12, 2e-12, 60e-12, 0.0, 1e-12]),
              "snm": np.array([0.210, -0.030, 0.004, -0.012, 0.002, -0.018, 0.001, 0.0]),
              "read": np.array([12e-6, 4e-6, 0.0, 0.0, 0.0, 3e-6, 5e-6, 0.0]),
              "flip": flip_model(1.30e-9, [0.5, 0.8, 1.2, 0.95, 1.02, 1.0, 0.99])}
    responses = {name: truth[0] + design.EXPERIMENT @ truth[1:] for name, truth in truths.items()}
    responses["flip"] = np.exp(responses["flip"])
    fits = design.fit_responses(design.EXPERIMENT, responses)
    assert set(fits) == set(design.RESPONSES)
    for name, truth in truths.items():
        assert fits[name] == pytest.approx(truth, rel=1e-9, abs=1e-9 * abs(truth[0]))
    # the flip time comes back in seconds, and halves with factor 1
    assert design.predicted(fits, "flip", (0,) * 7) == pytest.approx(1.30e-9)
    assert design.predicted(fits, "flip", (1, 1, 0, 0, 0, 0, 0)) == pytest.approx(0.52e-9)
    assert design.predicted(fits, "read", (1, 0, 0, 0, 0, 0, 0)) == pytest.approx(16e-6)


@pytest.mark.parametrize("bad", [0.0, -0.4e-9, np.nan])
def test_flip_fit_refuses_a_time_that_is_not_positive(bad):
    responses = {"leakage": np.full(16, 1e-11), "snm": np.full(16, 0.2), "read": np.full(16, 2e-5),
                 "flip": np.full(16, 0.8e-9)}
    responses["flip"][5] = bad
    with pytest.raises(design.DesignError):
        design.fit_responses(design.EXPERIMENT, responses)


def test_fit_refuses_a_non_finite_response():
    values = np.ones(8)
    values[3] = np.nan
    with pytest.raises(design.DesignError):
        design.fit(design.L8, values)


def test_fit_refuses_an_array_that_cannot_separate_the_effects():
    with pytest.raises(design.DesignError):
        design.fit(design.L8[:4], np.arange(4.0))


def test_read_floor_is_the_bitline_budget_over_three_sigma():
    # 22 fF swung 0.55 V in 1.5 ns by a cell three sigma (25%) weak
    assert design.READ_FLOOR == pytest.approx(10.76e-6, rel=1e-3)


# ----------------------------------------------------------------------------
# choice
# ----------------------------------------------------------------------------
def fits_case(cost_first, cost_second):
    """SNM needs one of factors 1 and 2; factor 3 is cheap but breaks the
    read floor; factor 7 saves leakage at no cost; the flip time is well
    under its ceiling."""
    return {
        "leakage": np.array([50e-12, cost_first, cost_second, -2e-12, 10e-12, 20e-12, 3e-12, -1e-12]),
        "snm": np.array([0.150, 0.020, 0.025, 0.0, 0.0, -0.005, 0.004, 0.0]),
        "read": np.array([20e-6, 0.0, 0.0, -10e-6, 0.0, 1e-6, 0.0, 0.0]),
        "flip": flip_model(0.5e-9, [0.8, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]),
    }


def write_case():
    """Factor 1 is the cheapest way to the SNM floor, but it takes the flip
    time from 0.8 to 1.1 ns, over the ceiling unless factor 2 or factors 4
    and 5 together pull it under; factor 3 reaches the floor without factor
    1 at a higher cost."""
    return {
        "leakage": np.array([50e-12, -5e-12, 12e-12, 11e-12, 8e-12, 7e-12, -1e-12, 2e-12]),
        "snm": np.array([0.150, 0.020, 0.0, 0.015, 0.0, 0.0, 0.0, 0.0]),
        "read": np.array([20e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]),
        "flip": flip_model(0.80e-9, [1.375, 0.7727, 1.0, 0.89, 0.89, 1.0, 1.0]),
    }


@pytest.mark.parametrize("costs, expected", [
    ((5e-12, 8e-12), (1, 0, 0, 0, 0, 0, 1)),
    ((8e-12, 5e-12), (0, 1, 0, 0, 0, 0, 1)),
])
def test_ilp_matches_brute_force(costs, expected):
    fits = fits_case(*costs)
    assert design.choose(fits) == expected
    assert design.brute_force(fits) == expected


def all_cells_by_hand(fits, ceiling):
    """Least fitted leakage over the 128 cells, floors and ceiling applied."""
    best = None
    for code in range(128):
        levels = tuple((code >> (6 - k)) & 1 for k in range(7))
        if (design.predict(fits["snm"], levels) < design.SNM_FLOOR
                or design.predict(fits["read"], levels) < design.READ_FLOOR
                or np.exp(fits["flip"][0] + np.dot(fits["flip"][1:], levels)) > ceiling):
            continue
        leakage = design.predict(fits["leakage"], levels)
        if best is None or leakage < best[0]:
            best = (leakage, levels)
    return best[1]


def test_the_flip_ceiling_binds():
    fits = write_case()
    free = all_cells_by_hand(fits, np.inf)
    assert free == (1, 0, 0, 0, 0, 1, 0)
    assert design.predicted(fits, "flip", free) == pytest.approx(1.1e-9)
    expected = all_cells_by_hand(fits, design.FLIP_CEILING)
    assert expected == (1, 1, 0, 0, 0, 1, 0)
    assert design.choose(fits) == expected
    assert design.brute_force(fits) == expected
    assert design.predicted(fits, "flip", expected) == pytest.approx(0.85e-9, rel=1e-3)


def test_a_cheaper_write_fix_is_taken_when_there_is_one():
    fits = write_case()
    fits["leakage"][2] = 20e-12
    expected = all_cells_by_hand(fits, design.FLIP_CEILING)
    assert expected == (1, 0, 0, 1, 1, 1, 0)
    assert design.choose(fits) == expected == design.brute_force(fits)


def test_ilp_fails_when_no_cell_meets_the_ceiling():
    fits = write_case()
    fits["flip"][0] = np.log(2.0e-9)
    with pytest.raises(design.DesignError):
        design.choose(fits)
    with pytest.raises(design.DesignError):
        design.brute_force(fits)


def test_ilp_against_brute_force_on_random_cases():
    generator = np.random.default_rng(7)
    for _ in range(40):
        fits = {"leakage": generator.normal(0, 1, 8) * 1e-10,
                "snm": np.concatenate(([0.150], generator.normal(0, 0.02, 7))),
                "read": np.concatenate(([15e-6], generator.normal(0, 2e-6, 7))),
                "flip": np.concatenate(([np.log(0.95e-9)], generator.normal(0, 0.15, 7)))}
        try:
            expected = design.brute_force(fits)
        except design.DesignError:
            with pytest.raises(design.DesignError):
                design.choose(fits)
            continue
        choice = design.choose(fits)
        assert design.predict(fits["leakage"], choice) == pytest.approx(
            design.predict(fits["leakage"], expected), rel=1e-6, abs=1e-15)


def test_ilp_fails_when_no_cell_meets_the_floors():
    fits = fits_case(5e-12, 8e-12)
    fits["snm"] = np.array([0.100, 0.01, 0.01, 0, 0, 0, 0, 0])
    with pytest.raises(design.DesignError):
        design.choose(fits)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_measured_takes_the_least_leakage_that_meets_the_floors(order):
    array = np.array([[1, 0, 0, 0, 0, 0, 0], [0, 1, 0, 0, 0, 0, 0], [0, 0, 1, 0, 0, 0, 0]])
    leakage = np.array([3e-11, 4e-11, 1e-11])
    snm = np.array([0.170, 0.180, 0.150])
    array, leakage, snm = array[list(order) + [2]], leakage[list(order) + [2]], snm[list(order) + [2]]
    responses = {"leakage": leakage, "snm": snm, "read": np.full(3, 20e-6), "flip": np.full(3, 0.5e-9)}
    assert design.best_measured(array, responses) == (1, 0, 0, 0, 0, 0, 0)


def test_best_measured_skips_a_run_over_the_flip_ceiling():
    array = np.array([[1, 0, 0, 0, 0, 0, 0], [0, 1, 0, 0, 0, 0, 0]])
    responses = {"leakage": np.array([1e-11, 2e-11]), "snm": np.full(2, 0.2), "read": np.full(2, 20e-6),
                 "flip": np.array([1.1e-9, 0.6e-9])}
    assert design.best_measured(array, responses) == (0, 1, 0, 0, 0, 0, 0)


# ----------------------------------------------------------------------------
# response files
# ----------------------------------------------------------------------------
def test_responses_round_trip(tmp_path):
    responses = {"leakage": np.linspace(1e-11, 8e-11, 8), "snm": np.linspace(0.1, 0.2, 8),
                 "read": np.linspace(1e-5, 2e-5, 8), "flip": np.linspace(0.4e-9, 1.2e-9, 8)}
    design.save_responses(tmp_path / "responses.json", design.L8, responses)
    array, loaded = design.load_responses(tmp_path / "responses.json")
    assert (array == design.L8).all()
    for name in design.RESPONSES:
        assert loaded[name] == pytest.approx(responses[name])


def test_a_missing_response_file_fails(tmp_path):
    with pytest.raises(design.DesignError):
        design.load_responses(tmp_path / "responses.json")


@pytest.mark.parametrize("name", ["garbled_responses.json", "short_levels.json"])
def test_a_garbled_response_file_fails(name):
    with pytest.raises(design.DesignError):
        design.load_responses(CASES / name)

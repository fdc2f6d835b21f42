import math

import pytest

from embers import optimise
from embers.optimise import Evaluation, OptimiseError, Problem, Space

# The bowl's unconstrained minimum (3, -1) breaks x + y >= 4; the constrained one is at (4, 0) with b, worth 2.
OFFSET = {"a": 0.5, "b": 0.0, "c": 1.0}
BOWL = Space(choices={"c": ("a", "b", "c")}, ranges={"x": (-10, 10, "linear"), "y": (-10, 10, "linear")})


def bowl(point):
    return (point["x"] - 3) ** 2 + (point["y"] + 1) ** 2 + OFFSET[point["c"]]


def diagonal(point):
    return {"sum": point["x"] + point["y"] - 4}


BOWL_PROBLEM = Problem(BOWL, bowl, diagonal)


# The ring's stage count would settle at 13 but must exceed 14, so 15 with x at 2 is best.
RING = Space(ranges={"x": (0.1, 10, "log")}, odd={"stages": (7, 31)})
RING_PROBLEM = Problem(RING, lambda point: (point["stages"] - 12.4) ** 2 + (point["x"] - 2) ** 2,
                       lambda point: {"stages": point["stages"] - 14})


def meets(problem, point):
    return all(slack >= 0 for slack in problem.constraints(point).values())


@pytest.fixture(scope="module")
def bowl_result():
    return optimise.optimise(BOWL_PROBLEM, seed=1)


# KNOWN MINIMA
def test_bowl_minimum_found(bowl_result):
    assert bowl_result.point["c"] == "b"
    assert bowl_result.point["x"] == pytest.approx(4, abs=0.1)
    assert bowl_result.point["y"] == pytest.approx(0, abs=0.1)
    assert bowl_result.value == pytest.approx(2, abs=0.02)
    assert bowl_result.restarts == 20
    assert len(bowl_result.descents) == 20
    assert len(bowl_result.minima) > 1


def test_odd_minimum_found():
    result = optimise.optimise(RING_PROBLEM, seed=3, restarts=8, iterations=100)
    assert result.point["stages"] == 15
    assert isinstance(result.point["stages"], int)
    assert result.point["x"] == pytest.approx(2, abs=0.02)
    assert result.value == pytest.approx(2.6 ** 2, abs=1e-3)


def test_odd_values_stay_odd_and_in_range():
    for coordinate in (0.0, 0.03, 0.2, 0.5, 0.77, 0.99, 1.0):
        stages = RING.value("stages", coordinate)
        assert stages % 2 == 1 and 7 <= stages <= 31
    assert RING.value("stages", 0.0) == 7
    assert RING.value("stages", 1.0) == 31


# FEASIBILITY
def test_kept_minima_are_feasible(bowl_result):
    assert meets(BOWL_PROBLEM, bowl_result.point)
    for point, value in bowl_result.minima:
        assert meets(BOWL_PROBLEM, point)
        assert value == bowl(point)


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_corner_minimum_never_infeasible(seed):
    problem = Problem(Space(ranges={"x": (-10, 10, "linear"), "y": (-10, 10, "linear")}),
                      lambda point: point["x"] ** 2 + point["y"] ** 2,
                      lambda point: {"right": point["x"] - 9, "low": -9 - point["y"]})
    result = optimise.optimise(problem, seed, restarts=3, iterations=40)
    assert meets(problem, result.point)
    assert all(meets(problem, point) for point, _ in result.minima)
    assert result.value >= 162


def test_no_feasible_point_fails():
    problem = Problem(BOWL, bowl, lambda point: {"never": -1.0})
    with pytest.raises(OptimiseError, match="no point met every constraint"):
        optimise.optimise(problem, seed=0, restarts=2, iterations=20)
    with pytest.raises(OptimiseError, match="no point"):
        optimise.grid_search(problem, 3)


# BEST POINT
def test_best_lower_first():
    low = Evaluation({"x": 1}, 1.0, {"a": 0.0})
    high = Evaluation({"x": 2}, 2.0, {"a": 1.0})
    assert optimise.best([low, high]) is low


def test_best_lower_second():
    high = Evaluation({"x": 2}, 2.0, {})
    low = Evaluation({"x": 1}, -1.0, {})
    assert optimise.best([high, low]) is low


def test_best_skips_infeasible_lower():
    broken = Evaluation({"x": 0}, -5.0, {"a": 1.0, "b": -0.01})
    feasible = Evaluation({"x": 2}, 2.0, {"a": 1.0, "b": 0.5})
    assert optimise.best([broken, feasible]) is feasible
    assert optimise.best([feasible, broken]) is feasible
    assert optimise.best([broken]) is None


# SEEDS AND RESTARTS
def test_same_seed_same_result():
    first = optimise.optimise(BOWL_PROBLEM, seed=7, restarts=3, iterations=30)
    again = optimise.optimise(BOWL_PROBLEM, seed=7, restarts=3, iterations=30)
    other = optimise.optimise(BOWL_PROBLEM, seed=8, restarts=3, iterations=30)
    assert first == again
    assert other.descents[0].start != first.descents[0].start


def test_restarts_start_in_unmarked_cells():
    result = optimise.optimise(BOWL_PROBLEM, seed=2, restarts=6, iterations=30)
    starts = [descent.cells[0] for descent in result.descents]
    assert len(set(starts)) == len(starts)
    marked = set()
    for descent in result.descents:
        assert descent.cells[0] not in marked
        marked.update(descent.cells)


def test_every_cell_marked_still_restarts():
    space = Space(choices={"c": ("a", "b")})
    problem = Problem(space, lambda point: {"a": 1.0, "b": 0.0}[point["c"]])
    result = optimise.optimise(problem, seed=0, restarts=4, iterations=5)
    assert result.point == {"c": "b"}
    assert result.restarts == 4
    assert result.evaluations == 2


def test_flat_descent_stops_early():
    problem = Problem(Space(ranges={"x": (0, 1, "linear")}), lambda point: 1.0)
    result = optimise.optimise(problem, seed=0, restarts=2, iterations=200, patience=3)
    assert [descent.iterations for descent in result.descents] == [3, 3]


# GARBLED INPUT
@pytest.mark.parametrize("arguments, message", [
    ({"ranges": {"x": (1, 1, "linear")}}, "low must be below high"),
    ({"ranges": {"x": (2, 1, "linear")}}, "low must be below high"),
    ({"ranges": {"x": (0, 1, "log")}}, "must start above zero"),
    ({"ranges": {"x": (-1, 1, "log")}}, "must start above zero"),
    ({"ranges": {"x": (1, 2, "cubic")}}, "unknown scale"),
    ({"ranges": {"x": (1, math.inf, "linear")}}, "not finite"),
    ({"odd": {"stages": (6, 31)}}, "both must be odd"),
    ({"odd": {"stages": (7, 30)}}, "both must be odd"),
    ({"odd": {"stages": (7.5, 31)}}, "both must be odd"),
    ({"odd": {"stages": (31, 7)}}, "low must be below high"),
    ({"choices": {"c": ()}}, "offers no value"),
    ({"choices": {"x": ("a",)}, "ranges": {"x": (1, 2, "linear")}}, "named twice: x"),
    ({"ranges": {"x": (1, 2, "linear")}, "odd": {"x": (7, 9)}}, "named twice: x"),
    ({}, "no variable"),
])
def test_garbled_space_fails(arguments, message):
    with pytest.raises(OptimiseError, match=message):
        Space(**arguments)


@pytest.mark.parametrize("value", [math.nan, math.inf, "3", None, True])
def test_bad_objective_fails(value):
    problem = Problem(BOWL, lambda point: value, diagonal)
    with pytest.raises(OptimiseError, match="objective returned"):
        optimise.optimise(problem, seed=0, restarts=1, iterations=2)


@pytest.mark.parametrize("slacks, message", [
    ([1.0], "not a dict"),
    (None, "not a dict"),
    ({"sum": math.nan}, "constraint sum"),
    ({"sum": "wide"}, "constraint sum"),
])
def test_bad_constraints_fail(slacks, message):
    problem = Problem(BOWL, bowl, lambda point: slacks)
    with pytest.raises(OptimiseError, match=message):
        optimise.optimise(problem, seed=0, restarts=1, iterations=2)


@pytest.mark.parametrize("arguments, message", [
    ({"restarts": 0}, "restarts"),
    ({"iterations": 0}, "iterations"),
    ({"restarts": -3}, "restarts"),
    ({"iterations": 2.5}, "iterations"),
    ({"gamma": 0.0}, "gamma"),
    ({"penalty": 0.0}, "penalty"),
    ({"tolerance": 0.0}, "tolerance"),
    ({"patience": 0}, "patience"),
    ({"cells": 0}, "cells"),
    ({"draws": 0}, "draws"),
])
def test_bad_counts_fail(arguments, message):
    with pytest.raises(OptimiseError, match=message):
        optimise.optimise(BOWL_PROBLEM, seed=0, **arguments)


def test_grid_of_fewer_than_two_points_fails():
    with pytest.raises(OptimiseError):
        optimise.grid_search(BOWL_PROBLEM, 1)


def test_a_search_without_a_problem_fails():
    with pytest.raises(OptimiseError):
        optimise.optimise(BOWL, seed=0)
    with pytest.raises(OptimiseError):
        optimise.grid_search(BOWL, 5)


# GRID BENCHMARK
def test_grid_search_agrees_and_costs_more(bowl_result):
    grid = optimise.grid_search(BOWL_PROBLEM, 101)
    spacing = 20 / 100
    assert grid.point["c"] == "b"
    assert abs(grid.point["x"] - 4) <= spacing
    assert abs(grid.point["y"]) <= spacing
    assert abs(grid.point["x"] - bowl_result.point["x"]) <= spacing
    assert meets(BOWL_PROBLEM, grid.point)
    assert grid.evaluations == 101 * 101 * 3
    assert grid.evaluations > bowl_result.evaluations


def test_grid_search_odd_values():
    grid = optimise.grid_search(RING_PROBLEM, 5)
    assert grid.evaluations == 5 * 5
    assert grid.point["stages"] == 19
    assert meets(RING_PROBLEM, grid.point)
    every = optimise.grid_search(RING_PROBLEM, 21)
    assert every.point["stages"] == 15
    assert every.evaluations == 21 * 13

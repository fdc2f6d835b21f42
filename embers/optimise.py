import itertools
import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

SCALES = ("log", "linear")
PROBE = 1e-3
SHARE = 0.5


class OptimiseError(Exception):
    pass


def _finite(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        return False
    return math.isfinite(value)


def _whole(value):
    return _finite(value) and float(value).is_integer()


# SPACE
@dataclass(frozen=True)
class Space:
    """Categorical choices, continuous ranges (low, high, scale) and odd whole numbers (low, high)."""

    choices: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    odd: dict = field(default_factory=dict)

    def __post_init__(self):
        names = list(self.choices) + list(self.ranges) + list(self.odd)
        if not names:
            raise OptimiseError("the space holds no variable")
        repeated = sorted({str(name) for name in names if names.count(name) > 1})
        if repeated:
            raise OptimiseError(f"variable named twice: {', '.join(repeated)}")

        for name, values in self.choices.items():
            if not isinstance(values, (tuple, list)) or not values:
                raise OptimiseError(f"choice {name} offers no value")
        for name, bounds in self.ranges.items():
            if not isinstance(bounds, (tuple, list)) or len(bounds) != 3:
                raise OptimiseError(f"range {name} is not (low, high, scale)")
            low, high, scale = bounds
            if not (_finite(low) and _finite(high)):
                raise OptimiseError(f"range {name} has ends that are not finite numbers")
            if scale not in SCALES:
                raise OptimiseError(f"range {name} has unknown scale {scale!r}, expected log or linear")
            if low >= high:
                raise OptimiseError(f"range {name} runs from {low} to {high}; low must be below high")
            if scale == "log" and low <= 0:
                raise OptimiseError(f"log range {name} starts at {low}; it must start above zero")
        for name, bounds in self.odd.items():
            if not isinstance(bounds, (tuple, list)) or len(bounds) != 2:
                raise OptimiseError(f"odd range {name} is not (low, high)")
            low, high = bounds
            if not (_whole(low) and _whole(high)) or int(low) % 2 == 0 or int(high) % 2 == 0:
                raise OptimiseError(f"odd range {name} has ends {low} and {high}; both must be odd whole numbers")
            if low >= high:
                raise OptimiseError(f"odd range {name} runs from {low} to {high}; low must be below high")

    @property
    def axes(self):
        """The continuous and odd variables, which the descent moves on normalised coordinates."""
        return tuple(self.ranges) + tuple(self.odd)

    def value(self, name, coordinate):
        """The value of a continuous or odd variable at a normalised coordinate in [0, 1]."""
        if name in self.ranges:
            low, high, scale = self.ranges[name]
            if scale == "log":
                value = low * (high / low) ** coordinate
            else:
                value = low + (high - low) * coordinate
            return float(min(max(value, low), high))
        low, high = (int(end) for end in self.odd[name])
        steps = math.floor((high - low) * coordinate / 2 + 0.5)
        return low + 2 * min(max(steps, 0), (high - low) // 2)

    def coordinate(self, name, value):
        """The normalised coordinate of a continuous or odd variable's value."""
        if name in self.ranges:
            low, high, scale = self.ranges[name]
            if scale == "log":
                return math.log(value / low) / math.log(high / low)
            return (value - low) / (high - low)
        low, high = self.odd[name]
        return (value - low) / (high - low)

    def probe(self, name):
        """The finite-difference step of a variable; one odd value apart for an odd one."""
        if name in self.odd:
            low, high = self.odd[name]
            return 2 / (high - low)
        return PROBE

    def point(self, values, picks):
        """The plain point from the axes' values and the index picked in each choice."""
        point = {name: options[pick] for (name, options), pick in zip(self.choices.items(), picks)}
        point.update(zip(self.axes, values))
        return point

    def cell(self, coordinates, picks, cells):
        """The searched-region cell of a normalised point: a coarse grid over the axes, times the picks."""
        return tuple(min(int(c * cells), cells - 1) for c in coordinates) + tuple(picks)


# PROBLEM
@dataclass(frozen=True)
class Problem:
    """Minimise objective(point) subject to every slack of constraints(point) being at least zero."""

    space: Space
    objective: Callable
    constraints: Callable = None

    def __post_init__(self):
        if not isinstance(self.space, Space):
            raise OptimiseError("the problem needs a Space")
        if not callable(self.objective):
            raise OptimiseError("the objective is not callable")
        if self.constraints is not None and not callable(self.constraints):
            raise OptimiseError("the constraints are not callable")


@dataclass(frozen=True)
class Evaluation:
    point: dict
    value: float
    slacks: dict

    @property
    def feasible(self):
        return all(slack >= 0 for slack in self.slacks.values())

    def penalised(self, penalty):
        return self.value + penalty * sum(max(0.0, -slack) for slack in self.slacks.values())


def evaluate(problem, point):
    """Run the objective and constraints on a point and check what they return."""
    value = problem.objective(dict(point))
    if not _finite(value):
        raise OptimiseError(f"the objective returned {value!r} at {point}, not a finite number")
    slacks = {} if problem.constraints is None else problem.constraints(dict(point))
    if not isinstance(slacks, dict):
        raise OptimiseError(f"the constraints returned a {type(slacks).__name__} at {point}, not a dict of slacks")
    for name, slack in slacks.items():
        if not _finite(slack):
            raise OptimiseError(f"constraint {name} returned {slack!r} at {point}, not a finite number")
    return Evaluation(dict(point), float(value), {name: float(slack) for name, slack in slacks.items()})


class _Counter:
    """Evaluates points once each; odd rounding makes a descent land on the same point often."""

    def __init__(self, problem):
        self.problem = problem
        self.seen = {}

    @property
    def evaluations(self):
        return len(self.seen)

    def __call__(self, coordinates, picks):
        space = self.problem.space
        values = tuple(space.value(name, c) for name, c in zip(space.axes, coordinates))
        key = values + tuple(picks)
        if key not in self.seen:
            self.seen[key] = evaluate(self.problem, space.point(values, picks))
        return self.seen[key]


def best(candidates):
    """The feasible evaluation with the least objective, the first on a tie; None if none is feasible."""
    winner = None
    for candidate in candidates:
        if candidate.feasible and (winner is None or candidate.value < winner.value):
            winner = candidate
    return winner


@dataclass(frozen=True)
class Descent:
    """One restart: where it began, the cells it passed through, its best feasible point or None."""

    start: dict
    cells: tuple
    minimum: Evaluation
    iterations: int


@dataclass(frozen=True)
class Result:
    """The best feasible point and its objective, with each restart's local minimum as (point, value)."""

    point: dict
    value: float
    minima: tuple
    evaluations: int
    restarts: int
    descents: tuple = ()


def _count(name, value):
    if not _whole(value) or value < 1:
        raise OptimiseError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _positive(name, value):
    if not _finite(value) or value <= 0:
        raise OptimiseError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# SEARCH
def _start(space, rng, marked, cells, draws):
    for _ in range(draws):
        coordinates = rng.random(len(space.axes))
        picks = tuple(int(rng.integers(len(options))) for options in space.choices.values())
        if space.cell(coordinates, picks, cells) not in marked:
            break
    return coordinates, picks


def _descend(space, counter, rng, coordinates, picks, settings):
    iterations, gamma, penalty, tolerance, patience, cells = settings
    choices = list(space.choices)
    parameters = choices + list(space.axes)
    size = max(1, min(len(parameters) - 1, round(SHARE * len(parameters))))
    probes = np.array([space.probe(name) for name in space.axes])

    current = counter(coordinates, picks)
    seen = [current]
    path = [space.cell(coordinates, picks, cells)]
    quiet = 0
    for iteration in range(1, iterations + 1):
        before = current.penalised(penalty)
        chosen = sorted(rng.choice(len(parameters), size=size, replace=False))

        # other values of the chosen choices
        for index in (i for i in chosen if i < len(choices)):
            for pick in range(len(space.choices[choices[index]])):
                if pick == picks[index]:
                    continue
                trial_picks = picks[:index] + (pick,) + picks[index + 1:]
                trial = counter(coordinates, trial_picks)
                seen.append(trial)
                if trial.penalised(penalty) < current.penalised(penalty):
                    picks, current = trial_picks, trial

        # gradient on the chosen axes
        gradient = np.zeros(len(space.axes))
        for axis in (i - len(choices) for i in chosen if i >= len(choices)):
            step = probes[axis] if coordinates[axis] + probes[axis] <= 1 else -probes[axis]
            shifted = coordinates.copy()
            shifted[axis] += step
            probe = counter(shifted, picks)
            seen.append(probe)
            gradient[axis] = (probe.penalised(penalty) - current.penalised(penalty)) / step

        # The step follows the unit gradient, so its length in the normalised space is
        # gamma / k whatever the units of the objective and the size of the penalty.
        norm = np.linalg.norm(gradient)
        if norm > 0:
            coordinates = np.clip(coordinates - gamma / iteration * gradient / norm, 0.0, 1.0)
            current = counter(coordinates, picks)
            seen.append(current)
            path.append(space.cell(coordinates, picks, cells))

        # An iteration whose subset holds only settled choices changes nothing, so the
        # descent stops only after several quiet iterations in a row.
        quiet = quiet + 1 if abs(current.penalised(penalty) - before) < tolerance else 0
        if quiet >= patience:
            break

    cells_passed = tuple(dict.fromkeys(path))
    return cells_passed, best(seen), iteration


def optimise(problem, seed, restarts=20, iterations=200, gamma=0.5, penalty=1e3, tolerance=1e-9, patience=3,
             cells=4, draws=100):
    """Stochastic gradient descent restarted from unsearched cells; the best feasible local minimum wins.

    Slacks below zero cost penalty per unit on top of the objective while descending.
    """
    if not isinstance(problem, Problem):
        raise OptimiseError("optimise needs a Problem")
    restarts = _count("restarts", restarts)
    cells = _count("cells", cells)
    draws = _count("draws", draws)
    settings = (_count("iterations", iterations), _positive("gamma", gamma), _positive("penalty", penalty),
                _positive("tolerance", tolerance), _count("patience", patience), cells)

    space = problem.space
    rng = np.random.default_rng(seed)
    counter = _Counter(problem)
    marked = set()
    descents = []
    for _ in range(restarts):
        coordinates, picks = _start(space, rng, marked, cells, draws)
        start = space.point([space.value(name, c) for name, c in zip(space.axes, coordinates)], picks)
        passed, minimum, run = _descend(space, counter, rng, coordinates, picks, settings)
        marked.update(passed)
        descents.append(Descent(start, passed, minimum, run))

    minima = [descent.minimum for descent in descents if descent.minimum is not None]
    winner = best(minima)
    if winner is None:
        raise OptimiseError(f"no point met every constraint in {restarts} restarts")
    return Result(winner.point, winner.value, tuple((m.point, m.value) for m in minima), counter.evaluations,
                  restarts, tuple(descents))


# GRID
def _levels(space, name, points):
    if name in space.ranges:
        return np.linspace(0.0, 1.0, points)
    low, high = (int(end) for end in space.odd[name])
    values = range(low, high + 1, 2)
    if len(values) > points:
        values = dict.fromkeys(space.value(name, c) for c in np.linspace(0.0, 1.0, points))
    return [space.coordinate(name, value) for value in values]


def grid_search(problem, points):
    """Every combination of points per continuous axis, up to points odd values and every choice."""
    if not isinstance(problem, Problem):
        raise OptimiseError("grid_search needs a Problem")
    if not _whole(points) or points < 2:
        raise OptimiseError(f"a grid needs at least 2 points per axis, got {points!r}")

    space = problem.space
    counter = _Counter(problem)
    axes = [_levels(space, name, int(points)) for name in space.axes]
    options = [range(len(values)) for values in space.choices.values()]
    winner = best(counter(np.array(coordinates), picks)
                  for coordinates in itertools.product(*axes) for picks in itertools.product(*options))
    if winner is None:
        raise OptimiseError(f"no point of the {points}-point grid met every constraint")
    return Result(winner.point, winner.value, ((winner.point, winner.value),), counter.evaluations, 0)

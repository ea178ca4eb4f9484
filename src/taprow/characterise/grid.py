"""Index grids and their refinement."""

import math
from dataclasses import dataclass, field

import numpy as np

from ..liberty.lookup import lookup

# bound of every table against a direct run, and half of it for refinement
ARC_FRACTION = 0.05
ARC_FLOOR_PS = 2.0
REFINE_FRACTION = ARC_FRACTION / 2
REFINE_FLOOR_PS = ARC_FLOOR_PS / 2
REFINE_ROUNDS = 3


def geometric(low: float, high: float, count: int) -> list:
    if count < 2 or low <= 0 or high <= low:
        raise ValueError(f"cannot space {count} points from {low} to {high}")
    ratio = (high / low) ** (1.0 / (count - 1))
    return [round(low * ratio**step, 7) for step in range(count - 1)] + [high]


def midpoints(index: list) -> list:
    return [round((low + high) / 2.0, 9) for low, high in zip(index, index[1:])]


def check_points(slews: list, loads: list) -> list:
    """Points between grid points along each axis and at the centre of each cell."""
    points = []
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    points += [(s, l) for s in slew_mids for l in loads]
    points += [(s, l) for s in slews for l in load_mids]
    points += [(s, l) for s in slew_mids for l in load_mids]
    return points


def quarter_points(slews: list, loads: list) -> list:
    """Points at a quarter, a half and three quarters of every interval of a table with one load."""
    if len(loads) != 1:
        raise ValueError(f"quarter points are for a table with one load, not {len(loads)}")
    points = []
    for low, high in zip(slews, slews[1:]):
        shares = (round(low + (high - low) / 4.0, 9), round((low + high) / 2.0, 9), round(high - (high - low) / 4.0, 9))
        points += [(share, loads[0]) for share in shares]
    return points


def inside(index: list, value: float) -> int | None:
    """Position of the interval that value lies strictly inside, or None for a value on the grid."""
    for position, (low, high) in enumerate(zip(index, index[1:])):
        if low < value < high:
            return position
    return None


def miss_limit(value: float, time_scale: float) -> float:
    """Allowed interpolation miss in library time units at a directly measured value."""
    floor = REFINE_FLOOR_PS * 1e-12 / time_scale
    return max(REFINE_FRACTION * abs(value), floor)


def arc_limit(value: float, time_scale: float) -> float:
    """Largest error of a table against a direct run, in library time units, at the run's value."""
    floor = ARC_FLOOR_PS * 1e-12 / time_scale
    return max(ARC_FRACTION * abs(value), floor)


def line_guess(known: dict, point: tuple) -> float | None:
    """A point's value from the points found already: the straight line between the nearest ones on
    either side of it along the second axis, else along the first, else the nearest one alone."""
    first, second = point
    along_second = sorted((other[1], value) for other, value in known.items() if other[0] == first)
    along_first = sorted((other[0], value) for other, value in known.items() if other[1] == second)
    nearest = []
    for position, line in ((second, along_second), (first, along_first)):
        below = [pair for pair in line if pair[0] < position]
        above = [pair for pair in line if pair[0] > position]
        if below and above:
            (low, low_value), (high, high_value) = below[-1], above[0]
            return low_value + (high_value - low_value) * (position - low) / (high - low)
        nearest += [(abs(pair[0] - position), pair[1]) for pair in below[-1:] + above[:1]]
    if nearest:
        return min(nearest)[1]
    return None


@dataclass
class Miss:
    table: str
    slew: float
    load: float
    direct: float
    interpolated: float

    @property
    def error(self) -> float:
        return (self.interpolated - self.direct) / self.direct if self.direct else math.inf


@dataclass
class Refinement:
    """A refined grid; misses and worst are those of the last check, which saw the final grid when checked is true."""

    slews: list
    loads: list
    values: dict = field(default_factory=dict)
    rounds: int = 0
    misses: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)
    checked: bool = False


def over_bound(result: Refinement, time_scale: float) -> list:
    """Misses of the last check that pass the table bound itself, not only half of it."""
    return [miss for miss in result.misses if abs(miss.interpolated - miss.direct) > arc_limit(miss.direct, time_scale)]


def table(values: dict, name: str, slews: list, loads: list) -> np.ndarray:
    return np.array([[values[(s, l)][name] for l in loads] for s in slews])


def find_misses(slews, loads, values: dict, names: list, time_scale: float, checks=check_points):
    """Check points whose interpolation misses the direct run, and the worst miss of each table."""
    misses, worst = [], {}
    for name in names:
        grid = table(values, name, slews, loads)
        worst[name] = 0.0
        for s, l in checks(slews, loads):
            direct = values[(s, l)][name]
            interpolated = lookup(slews, loads, grid, s, l)
            miss = abs(interpolated - direct)
            if direct:
                worst[name] = max(worst[name], miss / abs(direct))
            if miss > miss_limit(direct, time_scale):
                misses.append(Miss(name, s, l, direct, interpolated))
    return misses, worst


def splits(slews: list, loads: list, misses: list, edges_first: bool = False) -> tuple:
    """New index values: the midpoint of every interval that a miss lies in.

    With edges_first, a miss at a cell's centre splits nothing where a miss at the midpoint of one of
    the cell's edges already splits an axis, so that a bend along one axis does not also split the other.
    """
    missed = {(miss.slew, miss.load) for miss in misses}
    new_slews, new_loads = set(), set()
    for miss in misses:
        row, column = inside(slews, miss.slew), inside(loads, miss.load)
        if edges_first and row is not None and column is not None:
            edges = {(miss.slew, loads[column]), (miss.slew, loads[column + 1]),
                     (slews[row], miss.load), (slews[row + 1], miss.load)}
            if edges & missed:
                continue
        if row is not None:
            new_slews.add(midpoints(slews[row:row + 2])[0])
        if column is not None:
            new_loads.add(midpoints(loads[column:column + 2])[0])
    return sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)


def refine(measure, slews: list, loads: list, names: list, time_scale: float,
           rounds: int = REFINE_ROUNDS, progress=None, final_check: bool = False,
           edges_first: bool = False, checks=check_points) -> Refinement:
    """Measure a grid, then split intervals where interpolation misses, at most rounds times.

    measure(points) returns a dict of table values for each (slew, load) point. The grid that the
    last round makes is measured but checked again only with final_check, because that check
    changes no table and only reports the misses left.
    """
    result = Refinement(list(slews), list(loads))

    def fill(points):
        wanted = [p for p in points if p not in result.values]
        if wanted:
            measured = measure(wanted)
            if set(measured) != set(wanted):
                raise RuntimeError("measurement returned other points than asked for")
            result.values.update(measured)

    fill([(s, l) for s in result.slews for l in result.loads])
    while True:
        fill(checks(result.slews, result.loads))
        result.misses, result.worst = find_misses(result.slews, result.loads, result.values, names, time_scale,
                                                  checks)
        result.checked = True
        if not result.misses or result.rounds == rounds:
            break
        result.rounds += 1
        result.slews, result.loads = splits(result.slews, result.loads, result.misses, edges_first)
        if progress:
            progress(f"  refinement round {result.rounds}: {len(result.misses)} misses, "
                     f"grid {len(result.slews)} by {len(result.loads)}")
        fill([(s, l) for s in result.slews for l in result.loads])
        result.checked = False
        if result.rounds == rounds and not final_check:
            break
    return result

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


def miss_limit(value: float, time_scale: float) -> float:
    """Allowed interpolation miss in library time units at a directly measured value."""
    floor = REFINE_FLOOR_PS * 1e-12 / time_scale
    return max(REFINE_FRACTION * abs(value), floor)


def arc_limit(value: float, time_scale: float) -> float:
    """Largest error of a table against a direct run, in library time units, at the run's value."""
    floor = ARC_FLOOR_PS * 1e-12 / time_scale
    return max(ARC_FRACTION * abs(value), floor)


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


def table(values: dict, name: str, slews: list, loads: list) -> np.ndarray:
    return np.array([[values[(s, l)][name] for l in loads] for s in slews])


def find_misses(slews, loads, values: dict, names: list, time_scale: float):
    """Check points whose interpolation misses the direct run, and the worst miss of each table."""
    misses, worst = [], {}
    for name in names:
        grid = table(values, name, slews, loads)
        worst[name] = 0.0
        for s, l in check_points(slews, loads):
            direct = values[(s, l)][name]
            interpolated = lookup(slews, loads, grid, s, l)
            miss = abs(interpolated - direct)
            if direct:
                worst[name] = max(worst[name], miss / abs(direct))
            if miss > miss_limit(direct, time_scale):
                misses.append(Miss(name, s, l, direct, interpolated))
    return misses, worst


def splits(slews: list, loads: list, misses: list) -> tuple:
    """New index values: the midpoint of every interval that a miss lies in."""
    slew_mids, load_mids = set(midpoints(slews)), set(midpoints(loads))
    new_slews = {miss.slew for miss in misses if miss.slew in slew_mids}
    new_loads = {miss.load for miss in misses if miss.load in load_mids}
    return sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)


def refine(measure, slews: list, loads: list, names: list, time_scale: float,
           rounds: int = REFINE_ROUNDS, progress=None, final_check: bool = False) -> Refinement:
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
        fill(check_points(result.slews, result.loads))
        result.misses, result.worst = find_misses(result.slews, result.loads, result.values, names, time_scale)
        result.checked = True
        if not result.misses or result.rounds == rounds:
            break
        result.rounds += 1
        result.slews, result.loads = splits(result.slews, result.loads, result.misses)
        if progress:
            progress(f"  refinement round {result.rounds}: {len(result.misses)} misses, "
                     f"grid {len(result.slews)} by {len(result.loads)}")
        fill([(s, l) for s in result.slews for l in result.loads])
        result.checked = False
        if result.rounds == rounds and not final_check:
            break
    return result

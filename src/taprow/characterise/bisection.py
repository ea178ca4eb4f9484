"""Bracketed bisection."""

import math
from dataclasses import dataclass

RESOLUTION = 0.5e-12
WIDENINGS = 3


class BisectionError(RuntimeError):
    pass


@dataclass
class Bisection:
    value: float
    low: float
    high: float
    trials: int


def bisect(passes, low: float, high: float, resolution: float = RESOLUTION, widenings: int = WIDENINGS,
           what: str = "bisection") -> Bisection:
    """Least passing value of a search variable where passes(x) is false below it and true above.

    The bracket is checked first and moved outward by its own span at most `widenings` times.
    The answer is the passing end of the final bracket, within `resolution` of the edge.
    """
    if not high > low:
        raise BisectionError(f"{what}: bracket [{low}, {high}] is empty")
    if resolution <= 0:
        raise BisectionError(f"{what}: resolution must be positive")
    trials = 0
    high_passes = passes(high)
    low_passes = passes(low)
    trials += 2
    widened = 0
    while not high_passes or low_passes:
        if widened == widenings:
            side = "upper end fails" if not high_passes else "lower end passes"
            raise BisectionError(f"{what}: no bracket after {widenings} widenings, [{low:.4g}, {high:.4g}]: {side}")
        span = high - low
        if not high_passes:
            low, high = high, high + span
            high_passes = passes(high)
        else:
            low, high = low - span, low
            low_passes = passes(low)
        trials += 1
        widened += 1
    steps = max(0, math.ceil(math.log2((high - low) / resolution)))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        trials += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return Bisection(high, low, high, trials)

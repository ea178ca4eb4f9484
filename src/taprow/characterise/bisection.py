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


def bisect_near(passes, guess: float | None, half_span: float, low: float, high: float,
                resolution: float = RESOLUTION, what: str = "bisection") -> Bisection:
    """Bisect from a bracket around a guess, or from [low, high] where there is no guess or the
    bracket around it cannot be moved onto the edge. Trials of both attempts are counted."""
    if guess is None:
        return bisect(passes, low, high, resolution, what=what)
    if half_span <= 0:
        raise BisectionError(f"{what}: half span must be positive")
    calls = 0

    def counted(x):
        nonlocal calls
        calls += 1
        return passes(x)

    try:
        return bisect(counted, guess - half_span, guess + half_span, resolution, what=what)
    except BisectionError:
        found = bisect(passes, low, high, resolution, what=what)
        found.trials += calls
        return found

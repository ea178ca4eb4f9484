"""Comparison of a predicted delay with a simulated one."""

import math
from dataclasses import dataclass

# bound of every playback figure: 5% of the simulated value or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR_S = 2e-12


class PlaybackError(RuntimeError):
    """A comparison that cannot be made, or a check with nothing to compare."""


@dataclass(frozen=True)
class Comparison:
    """One simulated delay beside the form's prediction of it."""

    case: str
    simulated_s: float
    predicted_s: float

    def __post_init__(self):
        for name in ("simulated_s", "predicted_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlaybackError(f"{self.case}: the {name[:-2]} delay is not a finite number: {value!r}")
        if self.simulated_s <= 0:
            raise PlaybackError(f"{self.case}: the simulated delay must be positive, not {self.simulated_s!r}")

    @property
    def error_s(self) -> float:
        return self.predicted_s - self.simulated_s

    @property
    def relative(self) -> float:
        return self.error_s / self.simulated_s

    @property
    def allowance_s(self) -> float:
        return max(BOUND_SHARE * self.simulated_s, BOUND_FLOOR_S)

    @property
    def share_of_bound(self) -> float:
        """The error as a share of its allowance; above 1 misses the bound."""
        return abs(self.error_s) / self.allowance_s

    @property
    def passed(self) -> bool:
        return self.share_of_bound <= 1.0


def worst(comparisons: list) -> Comparison:
    """The comparison whose error takes the largest share of its allowance; the first of equals."""
    if not comparisons:
        raise PlaybackError("no comparison to judge")
    found = comparisons[0]
    for comparison in comparisons[1:]:
        if comparison.share_of_bound > found.share_of_bound:
            found = comparison
    return found


def worst_relative(comparisons: list) -> Comparison:
    """The comparison with the largest relative error; the first of equals."""
    if not comparisons:
        raise PlaybackError("no comparison to judge")
    found = comparisons[0]
    for comparison in comparisons[1:]:
        if abs(comparison.relative) > abs(found.relative):
            found = comparison
    return found

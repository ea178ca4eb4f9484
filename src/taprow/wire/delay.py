"""Elmore and Sakurai delay of a line."""

import math
from dataclasses import dataclass
from pathlib import Path

DEFAULT_COEFFICIENTS = Path("build/wire/coefficients.json")


class DelayError(ValueError):
    """A line, a driver or a coefficient that a delay formula cannot use."""


def _check(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DelayError(f"{name} must be a finite number, not {value!r}")
    if value < 0:
        raise DelayError(f"{name} must not be negative, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Coefficients:
    """The Sakurai coefficients a (of R C l^2) and b (of the driver and load terms), and the run that made them."""

    a: float
    b: float
    source: str = ""

    def __post_init__(self):
        for name in ("a", "b"):
            value = _check(f"coefficient {name}", getattr(self, name))
            if value == 0:
                raise DelayError(f"coefficient {name} must be positive, not 0")


def elmore(r_line: float, c_line: float, r_driver: float = 0.0, c_load: float = 0.0) -> float:
    """Elmore delay in seconds of a line of total R and C, driven through r_driver and loaded by c_load."""
    r_line, c_line = _check("line R", r_line), _check("line C", c_line)
    r_driver, c_load = _check("driver R", r_driver), _check("load C", c_load)
    return r_driver * c_line + r_driver * c_load + r_line * c_load + r_line * c_line / 2


def sakurai_terms(quadratic: float, linear: float, coefficients: Coefficients) -> float:
    """a times the line's own R C term plus b times the driver and load terms."""
    return coefficients.a * quadratic + coefficients.b * linear


def sakurai(r_line: float, c_line: float, r_driver: float, c_load: float, coefficients: Coefficients) -> float:
    """50% delay in seconds of a line of total R and C after a step through r_driver, loaded by c_load."""
    r_line, c_line = _check("line R", r_line), _check("line C", c_line)
    r_driver, c_load = _check("driver R", r_driver), _check("load C", c_load)
    return sakurai_terms(r_line * c_line, r_driver * c_line + r_driver * c_load + r_line * c_load, coefficients)


@dataclass(frozen=True)
class Ladder:
    """A line as rendered: lumped start sections, then equal units of R and C, each unit's C at its far end.

    start holds (R, C) pairs from the driver outward, each R followed by its node's C, such as the
    wordline's driver contact and the dummy pitch.
    """

    name: str
    r_unit: float
    c_unit: float
    units: int
    start: tuple = ()

    def __post_init__(self):
        _check(f"{self.name} R a unit", self.r_unit)
        _check(f"{self.name} C a unit", self.c_unit)
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise DelayError(f"{self.name}: the unit count must be a whole number of at least 1, not {self.units!r}")
        for index, pair in enumerate(self.start):
            if not isinstance(pair, tuple) or len(pair) != 2:
                raise DelayError(f"{self.name}: start section {index} must be an (R, C) pair, not {pair!r}")
            _check(f"{self.name} start section {index} R", pair[0])
            _check(f"{self.name} start section {index} C", pair[1])

    @property
    def r_line(self) -> float:
        return self.r_unit * self.units

    @property
    def c_line(self) -> float:
        return self.c_unit * self.units

    @property
    def c_total(self) -> float:
        """The C of the start sections and of the units together."""
        return sum(c for _, c in self.start) + self.c_line

    def sections(self) -> list:
        """Every (R, C) section from the driver outward."""
        return list(self.start) + [(self.r_unit, self.c_unit)] * self.units

    def quadratic(self) -> float:
        """The units' own R C l^2 term."""
        return self.r_unit * self.c_unit * self.units ** 2

    def elmore(self, r_driver: float = 0.0, c_load: float = 0.0) -> float:
        """Elmore delay in seconds to the far node, each section's R times all C beyond it."""
        r_driver, c_load = _check("driver R", r_driver), _check("load C", c_load)
        beyond = c_load + self.c_total
        delay = r_driver * beyond
        for r, c in self.sections():
            delay += r * beyond
            beyond -= c
        return delay

    def sakurai(self, r_driver: float, c_load: float, coefficients: Coefficients) -> float:
        """The Sakurai form of the ladder: a times the units' R C l^2, and b times the rest of its Elmore delay.

        On a uniform line with no start sections the rest is R_D C l + R_D C_L + R C_L l plus half a unit's R
        times the line's C, because each unit's C stands at its far end.
        """
        quadratic = self.quadratic()
        return sakurai_terms(quadratic, self.elmore(r_driver, c_load) - quadratic / 2, coefficients)


def read_coefficients(path=DEFAULT_COEFFICIENTS) -> Coefficients:
    """The coefficients of the finest line of a coefficient run; a missing or garbled file fails."""
    from .report import read_json

    path = Path(path)
    chosen = read_json(path, DelayError).get("chosen")
    if not isinstance(chosen, dict):
        raise DelayError(f"{path} has no chosen coefficients")
    for name in ("a", "b", "segments"):
        if name not in chosen:
            raise DelayError(f"{path}: the chosen coefficients lack {name}")
    try:
        return Coefficients(chosen["a"], chosen["b"], f"{path}, {chosen['segments']} segments")
    except DelayError as error:
        raise DelayError(f"{path}: {error}") from None

"""Kit Liberty header."""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([munpfk]?)([a-zA-Z]+)\s*$")
_FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


class HeaderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Header:
    """What taprow takes from a kit library: units, thresholds and the slew derate."""

    source: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate_from_library: float

    def scale(self, attribute: str) -> float:
        """SI value of one unit named by a unit attribute, such as time_unit."""
        return unit_scale(self.units[attribute], attribute)

    @property
    def time_scale(self) -> float:
        return self.scale("time_unit")

    @property
    def capacitance_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return value * _SCALE[unit[0]]

    def fraction(self, name: str) -> float:
        return self.thresholds[name] / 100.0


def unit_scale(text: str, attribute: str = "unit") -> float:
    match = _UNIT.match(text)
    if not match:
        raise HeaderError(f"{attribute} '{text}' is not a number with a unit")
    number, prefix, _ = match.groups()
    return float(number) * _SCALE[prefix]


def header_text(text: str, source: str) -> str:
    """Cut the library group down to the attributes before its first cell."""
    match = _FIRST_CELL.search(text)
    if not match:
        raise HeaderError(f"{source}: no cell group, so the header has no end")
    return text[: match.start()] + "}\n"


def read_header(path) -> Header:
    """Read units, thresholds and slew_derate_from_library from a kit Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"kit Liberty {path} does not exist")
    source = str(path)
    try:
        library = parse_liberty(header_text(path.read_text(errors="replace"), source))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{source}: header does not parse: {error}") from None
    return header_from_group(library, source)


def header_from_group(library, source: str) -> Header:
    def value(name):
        try:
            found = library[name]
        except (KeyError, IndexError):
            found = None
        if found is None:
            raise HeaderError(f"{source}: header lacks {name}")
        return found

    units = {}
    for name in UNIT_ATTRIBUTES:
        text = str(value(name)).strip('"')
        unit_scale(text, f"{source}: {name}")
        units[name] = text

    load_unit = value("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise HeaderError(f"{source}: capacitive_load_unit must be (number, unit), found {load_unit}")
    load_value, load_name = float(load_unit[0]), str(load_unit[1]).strip('"').lower()
    if load_name not in ("pf", "ff"):
        raise HeaderError(f"{source}: capacitive_load_unit '{load_name}' is neither pf nor ff")

    thresholds = {}
    for name in THRESHOLD_ATTRIBUTES:
        number = _number(value(name), f"{source}: {name}")
        if not 0.0 < number < 100.0:
            raise HeaderError(f"{source}: {name} = {number} lies outside 0 to 100")
        thresholds[name] = number
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{source}: slew thresholds of {edge} are not in order")

    derate = _number(value("slew_derate_from_library"), f"{source}: slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise HeaderError(f"{source}: slew_derate_from_library = {derate} lies outside (0, 1]")
    return Header(source, units, (load_value, load_name), thresholds, derate)


def _number(found, where: str) -> float:
    try:
        return float(found)
    except (TypeError, ValueError):
        raise HeaderError(f"{where} is not a number: {found}") from None

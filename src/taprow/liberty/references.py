"""Liberty pin references."""

import re

from .model import Group, LibertyError

# attributes whose value is a Boolean function of pins, state variables and internal nodes
FUNCTION_ATTRIBUTES = ("function", "three_state", "x_function", "state_function", "when")
STATE_FUNCTION_ATTRIBUTES = ("next_state", "clocked_on", "clocked_on_also", "clear", "preset", "data_in",
                             "enable", "enable_also")

# attributes whose value is a list of signal pins
PIN_ATTRIBUTES = ("related_pin", "related_output_pin", "related_bus_pins", "related_inputs", "related_outputs")

# attributes whose value is a list of power and ground pins, or a function of them
PG_ATTRIBUTES = ("related_power_pin", "related_ground_pin", "related_pg_pin", "related_bias_pin")
PG_FUNCTION_ATTRIBUTES = ("power_down_function",)

SIGNAL_GROUPS = ("pin", "bus", "bundle")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*(?:\[[0-9: ]+\])?")
_LIST = re.compile(r"[\s,]+")


class ReferenceError(LibertyError):
    pass


def _base(name: str) -> str:
    return name.split("[", 1)[0].strip()


def _names(text: str, function: bool) -> list:
    if function:
        return _NAME.findall(text.replace("'", " "))
    return [word for word in _LIST.split(text.strip()) if word]


def cell_names(cell: Group) -> tuple:
    """Signal names and power and ground names that a cell defines, test_cell included."""
    signals, supplies = set(), set()
    for _, group in cell.walk():
        if group.kind in SIGNAL_GROUPS:
            signals.update(str(arg) for arg in group.args)
        elif group.kind == "pg_pin":
            supplies.update(str(arg) for arg in group.args)
        elif group.kind in STATE_GROUPS:
            signals.update(str(arg) for arg in group.args)
        elif group.kind == "statetable" and len(group.args) > 1:
            signals.update(_names(str(group.args[1]), function=False))
        internal = group.text("internal_node")
        if internal:
            signals.add(internal)
    return signals, supplies


def _known(name: str, names: set) -> bool:
    return name in names or _base(name) in names


def _reference_kinds() -> dict:
    """Whether each reference attribute names signals or supplies, and whether its value is a function."""
    kinds = {name: ("signals", True) for name in FUNCTION_ATTRIBUTES + STATE_FUNCTION_ATTRIBUTES}
    kinds.update({name: ("signals", False) for name in PIN_ATTRIBUTES})
    kinds.update({name: ("supplies", False) for name in PG_ATTRIBUTES})
    kinds.update({name: ("supplies", True) for name in PG_FUNCTION_ATTRIBUTES})
    return kinds


REFERENCE_KINDS = _reference_kinds()


def missing_references(cell: Group) -> list:
    """Each reference to a name that the cell lacks, as (group path, attribute, value, name)."""
    signals, supplies = cell_names(cell)
    known = {"signals": signals, "supplies": supplies}
    found = []
    for path, group in cell.walk():
        missing = []
        for attribute in group.attributes:
            kind = REFERENCE_KINDS.get(attribute.name)
            if kind is None or attribute.complex:
                continue
            if attribute.name in STATE_FUNCTION_ATTRIBUTES and group.kind not in STATE_GROUPS:
                continue
            names, function = kind
            value = str(attribute.value)
            missing += [(attribute.name, value, name) for name in _names(value, function)
                        if not _known(name, known[names])]
        if group.kind == "statetable" and group.args:
            inputs = str(group.args[0])
            missing += [("statetable inputs", inputs, name) for name in _names(inputs, function=False)
                        if not _known(name, signals)]
        if missing:
            here = "/".join([item.label() for item in path] + [group.label()])
            found += [(here, *item) for item in missing]
    return found


def check_references(library: Group):
    """Every pin that a cell's functions and related pins name must be a pin of that cell."""
    for cell in library.children("cell"):
        missing = missing_references(cell)
        if missing:
            here, attribute, value, name = missing[0]
            others = len(missing) - 1
            more = f", and {others} more reference{'s' if others > 1 else ''} to missing pins" if others else ""
            raise ReferenceError(f"{here}: {attribute} '{value}' names {name}, which cell {cell.name} "
                                 f"does not have{more}")

"""Liberty semantic model."""

import math
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

RELATIVE_TOLERANCE = 1e-9

# attributes that tell sibling groups of one kind apart, such as the timing groups of a pin
IDENTITY_ATTRIBUTES = ("related_pin", "related_pg_pin", "related_output_pin", "timing_type", "timing_sense", "when")

POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(ValueError):
    pass


class Word(str):
    """An unquoted token: a name, a keyword such as true, a number with a unit, or a bus bit selection."""

    __slots__ = ()


class Expression(str):
    """An unquoted arithmetic expression, such as VDD * 0.5."""

    __slots__ = ()


@dataclass
class Attribute:
    name: str
    value: object
    complex: bool = False

    def values(self) -> tuple:
        return tuple(self.value) if self.complex else (self.value,)


@dataclass
class Table:
    """Index vectors and values of a table or template group.

    indices holds the index_N vectors given in the group itself, in order, with None for an index
    that the group leaves to its template. values is shaped by the indices in force, or None for a template.
    """

    indices: list
    values: np.ndarray | None = None


@dataclass
class Group:
    kind: str
    args: tuple = ()
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    defines: list = field(default_factory=list)
    table: Table | None = None
    comment: str = ""

    @property
    def name(self) -> str:
        return str(self.args[0]) if self.args else ""

    def label(self) -> str:
        """Kind and arguments, with the identifying attributes of an unnamed group."""
        if self.args:
            return f"{self.kind}({', '.join(str(arg) for arg in self.args)})"
        identity = [f"{name}={self.get(name)}" for name in IDENTITY_ATTRIBUTES if self.get(name) is not None]
        return f"{self.kind}[{','.join(identity)}]" if identity else self.kind

    def get(self, name: str, default=None):
        """Value of the first simple or complex attribute of that name."""
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute.value
        return default

    def text(self, name: str, default=None):
        found = self.get(name)
        return default if found is None else str(found)

    def set(self, name: str, value, complex: bool = False):
        """Replace every attribute of that name by one, or add it."""
        kept = [attribute for attribute in self.attributes if attribute.name != name]
        position = next((i for i, attribute in enumerate(self.attributes) if attribute.name == name), len(kept))
        kept.insert(position, Attribute(name, tuple(value) if complex else value, complex))
        self.attributes = kept

    def remove(self, name: str) -> int:
        before = len(self.attributes)
        self.attributes = [attribute for attribute in self.attributes if attribute.name != name]
        return before - len(self.attributes)

    def children(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind: str, name: str | None = None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.label()} has {len(found)} {kind} groups named {name}, not one")
        return found[0]

    def walk(self, path: tuple = ()):
        """Every group below and including this one, with the groups above it."""
        yield path, self
        for group in self.groups:
            yield from group.walk(path + (self,))


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def numbers_close(first: float, second: float) -> bool:
    if first == second:
        return True
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    return abs(first - second) <= RELATIVE_TOLERANCE * max(abs(first), abs(second))


def values_equal(first, second) -> bool:
    """Numbers as floats to 1e-9 relative; quoted and unquoted text alike."""
    if is_number(first) and is_number(second):
        return numbers_close(float(first), float(second))
    if is_number(first) or is_number(second):
        return False
    if isinstance(first, tuple) or isinstance(second, tuple):
        return (isinstance(first, tuple) and isinstance(second, tuple) and len(first) == len(second)
                and all(values_equal(a, b) for a, b in zip(first, second)))
    return str(first) == str(second)


def arrays_equal(first, second) -> bool:
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        return False
    scale = np.maximum(np.abs(first), np.abs(second))
    return bool(np.all((first == second) | (np.abs(first - second) <= RELATIVE_TOLERANCE * scale)))


def _table_difference(first: Table | None, second: Table | None) -> str | None:
    if first is None or second is None:
        return None if first is second else "one group is a table and the other is not"
    if len(first.indices) != len(second.indices):
        return f"{len(first.indices)} indices against {len(second.indices)}"
    for number, (one, other) in enumerate(zip(first.indices, second.indices), start=1):
        if (one is None) != (other is None):
            return f"index_{number} is given in one table only"
        if one is not None and not arrays_equal(one, other):
            return f"index_{number} {list(one)} against {list(other)}"
    if (first.values is None) != (second.values is None):
        return "values are given in one table only"
    if first.values is not None:
        one, other = np.asarray(first.values, float), np.asarray(second.values, float)
        if one.shape != other.shape:
            return f"values of shape {one.shape} against {other.shape}"
        if not arrays_equal(one, other):
            position = tuple(int(i) for i in np.argwhere(~np.isclose(one, other, rtol=RELATIVE_TOLERANCE, atol=0))[0])
            return f"values at {position}: {one[position]!r} against {other[position]!r}"
    return None


def _attribute_difference(first: list, second: list) -> str | None:
    by_name = defaultdict(lambda: ([], []))
    for attribute in first:
        by_name[attribute.name][0].append(attribute)
    for attribute in second:
        by_name[attribute.name][1].append(attribute)
    for name, (ones, others) in by_name.items():
        if not ones or not others:
            where = "first" if ones else "second"
            return f"attribute {name} is only in the {where}"
        if len(ones) != len(others):
            return f"attribute {name} appears {len(ones)} times against {len(others)}"
        unmatched = list(others)
        for attribute in ones:
            match = next((i for i, other in enumerate(unmatched) if attribute.complex == other.complex
                          and values_equal(attribute.values(), other.values())), None)
            if match is None:
                candidates = ", ".join(_show(other) for other in unmatched)
                return f"attribute {name} = {_show(attribute)} against {candidates}"
            unmatched.pop(match)
    return None


def _show(attribute: Attribute) -> str:
    if attribute.complex:
        return "(" + ", ".join(repr(value) for value in attribute.value) + ")"
    return repr(attribute.value)


def _key(group: Group) -> tuple:
    identity = tuple(group.text(name) for name in IDENTITY_ATTRIBUTES)
    return group.kind, tuple("#" if is_number(arg) else str(arg) for arg in group.args), identity


def difference(first: Group, second: Group, path: str = "") -> str | None:
    """The first semantic difference between two groups, as a path and a reason, or None when they are equal.

    Sibling groups and attributes may come in any order. Comments and quoting are not compared.
    """
    here = f"{path}/{first.label()}" if path else first.label()
    if first.kind != second.kind:
        return f"{here}: group {first.kind} against {second.kind}"
    if not values_equal(tuple(first.args), tuple(second.args)):
        return f"{here}: arguments {first.args} against {second.args}"
    reason = _attribute_difference(first.attributes, second.attributes)
    if reason:
        return f"{here}: {reason}"
    if sorted(first.defines) != sorted(second.defines):
        return f"{here}: defines {sorted(first.defines)} against {sorted(second.defines)}"
    reason = _table_difference(first.table, second.table)
    if reason:
        return f"{here}: {reason}"
    return _groups_difference(first.groups, second.groups, here)


def _groups_difference(first: list, second: list, here: str) -> str | None:
    buckets = defaultdict(lambda: ([], []))
    for group in first:
        buckets[_key(group)][0].append(group)
    for group in second:
        buckets[_key(group)][1].append(group)
    for key, (ones, others) in buckets.items():
        if len(ones) != len(others):
            label = (ones or others)[0].label()
            return f"{here}: {len(ones)} groups {label} against {len(others)}"
        if len(ones) == 1:
            reason = difference(ones[0], others[0], here)
            if reason:
                return reason
            continue

        # Pair like groups by content, trying the group at the same place first, because a bucket
        # of a thousand CCS vectors compared all against all would take minutes.
        unmatched = dict(enumerate(others))
        for place, group in enumerate(ones):
            order = ([place] if place in unmatched else []) + [i for i in unmatched if i != place]
            match = next((i for i in order if difference(group, unmatched[i]) is None), None)
            if match is None:
                nearest = unmatched[order[0]]
                return difference(group, nearest, here) or f"{here}: {group.label()} has no equal"
            del unmatched[match]
    return None


def equal(first: Group, second: Group) -> bool:
    return difference(first, second) is None

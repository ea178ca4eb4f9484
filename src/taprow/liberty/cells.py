"""Liberty of characterised cells."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .header import THRESHOLD_ATTRIBUTES, UNIT_ATTRIBUTES, Header
from .model import Attribute, Group, Word
from .model import Table as ModelTable
from .reader import SIGNIFICANT_DIGITS
from .writer import WriterError, write
from .writer import render as render_group


@dataclass
class Template:
    name: str
    variables: tuple
    indices: tuple


@dataclass
class Table:
    name: str
    template: str
    indices: tuple
    values: np.ndarray


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: list
    timing_sense: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    timings: list = field(default_factory=list)

    @property
    def capacitance(self) -> float | None:
        if self.rise_capacitance is None or self.fall_capacitance is None:
            return None
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: dict
    pins: list
    flip_flop: object = None
    latch: object = None


@dataclass
class Library:
    name: str
    header: Header
    process: float
    temperature: float
    voltage: float
    operating_conditions: str
    voltage_map: dict
    templates: list
    cells: list
    comment: str = ""


def rounded(value: float) -> float:
    """Value kept to the writer's significant digits, so that it is written as it was measured to them."""
    value = float(value)
    if not np.isfinite(value):
        raise WriterError(f"value {value} is not finite")
    return float(f"{value:.{SIGNIFICANT_DIGITS}g}")


def _index(values) -> np.ndarray:
    return np.array([rounded(value) for value in values])


def _table(table: Table) -> Group:
    values = np.asarray(table.values, dtype=float)
    if values.shape != tuple(len(index) for index in table.indices):
        raise WriterError(f"table {table.name} of shape {values.shape} does not match its indices")
    shaped = np.vectorize(rounded, otypes=[float])(values) if values.size else values
    return Group(table.name, (table.template,), table=ModelTable([_index(index) for index in table.indices], shaped))


def _pin(pin: Pin) -> Group:
    group = Group("pin", (pin.name,))
    group.attributes.append(Attribute("direction", Word(pin.direction)))
    group.attributes.append(Attribute("related_power_pin", "VPWR"))
    group.attributes.append(Attribute("related_ground_pin", "VGND"))
    if pin.clock:
        group.attributes.append(Attribute("clock", Word("true")))
    if pin.capacitance is not None:
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = pin.capacitance if name == "capacitance" else getattr(pin, name)
            group.attributes.append(Attribute(name, rounded(value)))
    if pin.function:
        group.attributes.append(Attribute("function", pin.function))
    if pin.max_capacitance is not None:
        group.attributes.append(Attribute("max_capacitance", rounded(pin.max_capacitance)))
    for timing in pin.timings:
        arc = Group("timing")
        arc.attributes.append(Attribute("related_pin", timing.related_pin))
        arc.attributes.append(Attribute("timing_type", Word(timing.timing_type)))
        if timing.timing_sense:
            arc.attributes.append(Attribute("timing_sense", Word(timing.timing_sense)))
        arc.groups = [_table(table) for table in timing.tables]
        group.groups.append(arc)
    return group


def _cell(cell: Cell) -> Group:
    group = Group("cell", (cell.name,), [Attribute("area", rounded(cell.area))])
    for name, (pg_type, voltage_name) in cell.pg_pins.items():
        group.groups.append(Group("pg_pin", (name,), [Attribute("pg_type", Word(pg_type)),
                                                      Attribute("voltage_name", voltage_name)]))
    for kind, storage, attributes in (("ff", cell.flip_flop, ("clocked_on", "next_state")),
                                      ("latch", cell.latch, ("enable", "data_in"))):
        if storage:
            group.groups.append(Group(kind, (storage.state, storage.state_inverted),
                                      [Attribute(name, getattr(storage, name)) for name in attributes]))
    group.groups += [_pin(pin) for pin in cell.pins]
    return group


def library_group(library: Library) -> Group:
    """Model of a library of characterised cells, in the form that the toolkit writes."""
    header = library.header
    attributes = [Attribute("technology", ("cmos",), True), Attribute("delay_model", "table_lookup")]
    attributes += [Attribute(name, header.units[name]) for name in UNIT_ATTRIBUTES]
    load_value, load_unit = header.capacitive_load_unit
    attributes.append(Attribute("capacitive_load_unit", (rounded(load_value), load_unit), True))
    attributes += [Attribute(name, rounded(header.thresholds[name])) for name in THRESHOLD_ATTRIBUTES]
    attributes.append(Attribute("slew_derate_from_library", rounded(header.slew_derate_from_library)))
    for name, value in (("nom_process", library.process), ("nom_temperature", library.temperature),
                        ("nom_voltage", library.voltage)):
        attributes.append(Attribute(name, rounded(value)))
    attributes.append(Attribute("default_operating_conditions", library.operating_conditions))
    attributes += [Attribute("voltage_map", (name, rounded(volts)), True) for name, volts in library.voltage_map.items()]

    conditions = Group("operating_conditions", (library.operating_conditions,), [
        Attribute("process", rounded(library.process)),
        Attribute("temperature", rounded(library.temperature)),
        Attribute("voltage", rounded(library.voltage)),
    ])
    templates = []
    for template in library.templates:
        variables = [Attribute(f"variable_{number}", Word(variable))
                     for number, variable in enumerate(template.variables, start=1)]
        templates.append(Group("lu_table_template", (template.name,), variables,
                               table=ModelTable([_index(index) for index in template.indices])))
    groups = [conditions] + templates + [_cell(cell) for cell in library.cells]
    return Group("library", (library.name,), attributes, groups, comment=library.comment)


def render(library: Library) -> str:
    return render_group(library_group(library))


def write_liberty(library: Library, path) -> Path:
    """Write a library of characterised cells through the toolkit writer."""
    return write(library_group(library), path)

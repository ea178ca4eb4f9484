"""Liberty writer."""

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .header import THRESHOLD_ATTRIBUTES, UNIT_ATTRIBUTES, Header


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


class WriterError(RuntimeError):
    pass


def number(value: float) -> str:
    value = float(value)
    if not np.isfinite(value):
        raise WriterError(f"value {value} is not finite")
    # ten significant digits keep a parse and write round trip within 1e-9 relative
    text = f"{value:.10g}"
    return "0" if text in ("-0", "0") else text


def _index(values) -> str:
    return '"' + ", ".join(number(v) for v in values) + '"'


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text: str):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value):
        self.line(f"{name} : {value};")

    def open(self, kind: str, name: str = ""):
        self.line(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _table(text: _Text, table: Table):
    text.open(table.name, f'"{table.template}"')
    values = np.asarray(table.values, dtype=float)
    if values.shape != tuple(len(index) for index in table.indices):
        raise WriterError(f"table {table.name} of shape {values.shape} does not match its indices")
    for number_, index in enumerate(table.indices, start=1):
        text.line(f"index_{number_} ({_index(index)});")
    if values.ndim == 1:
        text.line(f"values ({_index(values)});")
    else:
        rows = [_index(row) for row in values]
        text.line("values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for number_, row in enumerate(rows[1:], start=2):
            text.line("  " + row + (", \\" if number_ < len(rows) else ");"))
    text.close()


def render(library: Library) -> str:
    text = _Text()
    if library.comment:
        text.line(f"/* {library.comment} */")
    text.open("library", f'"{library.name}"')
    text.line('technology ("cmos");')
    text.attribute("delay_model", '"table_lookup"')
    header = library.header
    for name in UNIT_ATTRIBUTES:
        text.attribute(name, f'"{header.units[name]}"')
    value, unit = header.capacitive_load_unit
    text.line(f'capacitive_load_unit ({number(value)}, "{unit}");')
    for name in THRESHOLD_ATTRIBUTES:
        text.attribute(name, number(header.thresholds[name]))
    text.attribute("slew_derate_from_library", number(header.slew_derate_from_library))
    text.attribute("nom_process", number(library.process))
    text.attribute("nom_temperature", number(library.temperature))
    text.attribute("nom_voltage", number(library.voltage))
    text.open("operating_conditions", f'"{library.operating_conditions}"')
    text.attribute("process", number(library.process))
    text.attribute("temperature", number(library.temperature))
    text.attribute("voltage", number(library.voltage))
    text.close()
    text.attribute("default_operating_conditions", f'"{library.operating_conditions}"')
    for name, volts in library.voltage_map.items():
        text.line(f'voltage_map ("{name}", {number(volts)});')
    for template in library.templates:
        text.open("lu_table_template", f'"{template.name}"')
        for number_, variable in enumerate(template.variables, start=1):
            text.attribute(f"variable_{number_}", variable)
        for number_, index in enumerate(template.indices, start=1):
            text.line(f"index_{number_} ({_index(index)});")
        text.close()
    for cell in library.cells:
        _cell(text, cell)
    text.close()
    return "\n".join(text.lines) + "\n"


def _cell(text: _Text, cell: Cell):
    text.open("cell", f'"{cell.name}"')
    text.attribute("area", number(cell.area))
    for name, (pg_type, voltage_name) in cell.pg_pins.items():
        text.open("pg_pin", f'"{name}"')
        text.attribute("pg_type", pg_type)
        text.attribute("voltage_name", f'"{voltage_name}"')
        text.close()
    for group, storage, attributes in (("ff", cell.flip_flop, ("clocked_on", "next_state")),
                                       ("latch", cell.latch, ("enable", "data_in"))):
        if storage:
            text.open(group, f'"{storage.state}", "{storage.state_inverted}"')
            for name in attributes:
                text.attribute(name, f'"{getattr(storage, name)}"')
            text.close()
    for pin in cell.pins:
        text.open("pin", f'"{pin.name}"')
        text.attribute("direction", pin.direction)
        text.attribute("related_power_pin", '"VPWR"')
        text.attribute("related_ground_pin", '"VGND"')
        if pin.clock:
            text.attribute("clock", "true")
        if pin.capacitance is not None:
            text.attribute("capacitance", number(pin.capacitance))
            text.attribute("rise_capacitance", number(pin.rise_capacitance))
            text.attribute("fall_capacitance", number(pin.fall_capacitance))
        if pin.function:
            text.attribute("function", f'"{pin.function}"')
        if pin.max_capacitance is not None:
            text.attribute("max_capacitance", number(pin.max_capacitance))
        for timing in pin.timings:
            text.open("timing")
            text.attribute("related_pin", f'"{timing.related_pin}"')
            text.attribute("timing_type", timing.timing_type)
            if timing.timing_sense:
                text.attribute("timing_sense", timing.timing_sense)
            for table in timing.tables:
                _table(text, table)
            text.close()
        text.close()
    text.close()


def write_liberty(library: Library, path) -> Path:
    """Write a library atomically, so that a failure leaves any existing file as it was."""
    path = Path(path)
    text = render(library)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # Give the file the mode of an ordinary new file, because mkstemp makes it readable by its owner only.
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path

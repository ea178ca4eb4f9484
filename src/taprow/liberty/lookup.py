"""Table lookup as OpenSTA does it."""

import bisect

import numpy as np

from .model import Group, LibertyError
from .reader import find_template, indices_in_force, template_variables, templates_of

# Liberty takes a timing group without timing_type as combinational
DEFAULT_TIMING_TYPE = "combinational"

LISTED_NAMES = 12


class TableError(LibertyError):
    pass


def _interval(index, value: float):
    """Interval and fraction of value on an axis, extended linearly past its ends."""
    if len(index) == 1:
        return 0, 0.0
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"index {list(index)} is not strictly increasing")
    position = bisect.bisect_right(index, value) - 1
    position = min(max(position, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def lookup(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear inside the table, linear extrapolation outside it."""
    table = np.asarray(values, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise TableError(f"table of shape {table.shape} does not match indices {len(index_1)} by {len(index_2)}")
    i, u = _interval(list(index_1), x)
    j, v = _interval(list(index_2), y)
    i_next = i + 1 if len(index_1) > 1 else i
    j_next = j + 1 if len(index_2) > 1 else j
    return float(
        (1 - u) * (1 - v) * table[i, j]
        + u * (1 - v) * table[i_next, j]
        + (1 - u) * v * table[i, j_next]
        + u * v * table[i_next, j_next]
    )


def lookup_1d(index, values, x: float) -> float:
    """Linear interpolation on a one-index table, extended past its ends."""
    return lookup(index, [0.0], np.asarray(values, dtype=float).reshape(-1, 1), x, 0.0)


def table_path(library: Group, table_group: Group) -> str:
    """Labels from the library down to a group, or the group's own label when it is not in the library."""
    for path, group in library.walk():
        if group is table_group:
            return "/".join(item.label() for item in path + (group,))
    return table_group.label()


def _axes(library: Group, table_group: Group) -> tuple:
    if table_group.table is None or table_group.table.values is None:
        raise TableError("the group holds no table values")

    # find the template that names the axes
    templates = templates_of(library)
    template = find_template(table_group, templates)
    if template is None and table_group.args and table_group.name != "scalar":
        raise LibertyError(f"template {table_group.name} is not defined in the library")
    variables = []
    if template is not None:
        variables = template_variables(template)
    if len(set(variables)) != len(variables):
        raise TableError(f"template {template.name} names a variable twice in {variables}")

    # complete the indices from the template
    indices = indices_in_force(table_group, templates, "indices in force")
    if len(variables) > 2 or len(indices) > 2:
        raise TableError(f"a table of {max(len(variables), len(indices))} indices cannot be looked up, "
                         "only scalar, one-index and two-index tables can")
    if len(indices) != len(variables):
        raise TableError(f"{len(indices)} indices in force against variables {variables}")
    for number, index in enumerate(indices, start=1):
        if np.any(np.diff(index) <= 0):
            shown = ", ".join(f"{value:g}" for value in index)
            raise TableError(f"index_{number} ({shown}) is not strictly increasing")
    return variables, [np.asarray(index, dtype=float) for index in indices]


def _lookup(library: Group, table_group: Group, point: dict) -> float:
    variables, indices = _axes(library, table_group)

    # match the point to the axes
    missing = [name for name in variables if name not in point]
    unknown = [name for name in point if name not in variables]
    if missing or unknown:
        problems = ([f"the point lacks {', '.join(missing)}"] if missing else []) \
            + ([f"the table has no variable {', '.join(unknown)}"] if unknown else [])
        axes = ", ".join(variables) or "none, it is a scalar"
        raise TableError(f"{' and '.join(problems)}. Its variables are {axes}")
    coordinates = [float(point[name]) for name in variables]

    # interpolate on as many axes as the table has
    values = np.asarray(table_group.table.values, dtype=float)
    if not variables:
        return float(values.reshape(-1)[0])
    if len(variables) == 1:
        return lookup_1d(indices[0], values, coordinates[0])
    return lookup(indices[0], indices[1], values, coordinates[0], coordinates[1])


def lookup_table(library: Group, table_group: Group, point: dict) -> float:
    """Value of a table at a point given by template variable name, in library units.

    The point must name exactly the variables of the table's template, so a scalar table takes an empty point.
    Axes follow the template's variable_1 and variable_2 whatever their order, as OpenSTA maps them.
    """
    # Name the table by its path only on failure, because walking a large library on every lookup is slow.
    try:
        return _lookup(library, table_group, point)
    except LibertyError as error:
        kind = TableError if isinstance(error, TableError) else LibertyError
        raise kind(f"{table_path(library, table_group)}: {error}") from None


def _names(names: list) -> str:
    shown = ", ".join(names[:LISTED_NAMES])
    more = len(names) - LISTED_NAMES
    return f"{shown} and {more} more" if more > 0 else shown or "none"


def _one(found: list, what: str, where: str, there: list):
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} {what}, not one. There are: {_names(there)}")
    return found[0]


def arc_table(library: Group, cell: str, pin: str, related_pin: str, kind: str,
              timing_type: str | None = None, when: str | None = None) -> Group:
    """The one table of a kind, such as cell_rise or rise_constraint, on the timing arc from related_pin to pin."""

    # find the cell and the pin
    cells = library.children("cell")
    cell_group = _one([group for group in cells if group.name == cell], f"cells named {cell}",
                      library.label(), [group.name for group in cells])
    pins = cell_group.children("pin")
    pin_group = _one([group for group in pins if pin in (str(arg) for arg in group.args)], f"pins named {pin}",
                     f"{library.label()}/{cell_group.label()}", [group.name for group in pins])

    # keep the timing groups of the arc
    def matches(timing: Group) -> bool:
        return (related_pin in timing.text("related_pin", "").split()
                and (timing_type is None or timing.text("timing_type", DEFAULT_TIMING_TYPE) == timing_type)
                and (when is None or timing.text("when", "").strip() == when.strip()))

    timings = pin_group.children("timing")
    found = [table for timing in timings if matches(timing) for table in timing.children(kind)]
    if len(found) == 1:
        return found[0]

    # list every table of the pin when the arc is not one table
    there = [f"{timing.label()}/{table.kind}" for timing in timings for table in timing.groups if table.table]
    asked = f"{kind} from {related_pin}" + (f" of type {timing_type}" if timing_type else "") \
        + (f" when {when}" if when else "")
    raise LibertyError(f"{library.label()}/{cell_group.label()}/{pin_group.label()} has {len(found)} tables "
                       f"{asked}, not one. There are: {_names(there)}")

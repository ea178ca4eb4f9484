"""Liberty reader."""

import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_multi_liberty
from liberty.types import ArithExpression, Define, EscapedString, NameBitSelection, WithUnit

from .header import UNIT_ATTRIBUTES, HeaderError, unit_scale
from .model import POWER_TABLES, Attribute, Expression, Group, LibertyError, Table, Word
from .places import Place, PlacedError

_INDEX = re.compile(r"^index_(\d+)$")
_VARIABLE = re.compile(r"^variable_(\d+)$")

# significant digits that keep a parse and write round trip within 1e-9 relative
SIGNIFICANT_DIGITS = 10
_SEPARATORS = re.compile(r"[,\s]+")
_LEADING_COMMENT = re.compile(r"^\s*/\*(.*?)\*/", re.DOTALL)
_COMMENTS = re.compile(r"/\*.*?\*/|//[^\n]*", re.DOTALL)
_LINE = re.compile(r"Error on line (\d+), position (\d+): (.*)$", re.DOTALL)
_NON_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)

# place of the library group of a file that holds one
LIBRARY = Place((0,))


class LibertySyntaxError(LibertyError):
    def __init__(self, source: str, line: int | None, reason: str):
        self.source = source
        self.line = line
        self.reason = reason
        where = f"{source}:{line}" if line is not None else source
        super().__init__(f"{where}: syntax error: {reason}")


def number_text(value: float) -> str:
    """Ten significant digits where they hold the value exactly, else the shortest exact form."""
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    text = f"{value:.{SIGNIFICANT_DIGITS}g}"
    if float(text) != value:
        text = repr(value)
    return "0" if text in ("-0", "0", "0.0", "-0.0") else text


def _value(raw, argument: bool = False):
    """Model value of a liberty-parser value; a group argument may be any word, an attribute no non-finite one."""
    if isinstance(raw, EscapedString):
        return str(raw.value)
    if isinstance(raw, bool):
        return Word("true" if raw else "false")
    if isinstance(raw, (int, float)):
        if not math.isfinite(raw):
            raise LibertyError(f"{raw} is not a finite number")
        return raw
    if isinstance(raw, WithUnit):
        return Word(f"{number_text(raw.value)}{raw.unit}")
    if isinstance(raw, ArithExpression):
        return Expression(raw.value)
    if isinstance(raw, NameBitSelection):
        return Word(str(raw))
    if isinstance(raw, str):
        if not argument and _NON_FINITE.match(raw):
            raise LibertyError(f"{raw} is not a finite number")
        return Word(raw)
    raise LibertyError(f"value {raw!r} of type {type(raw).__name__} is not a Liberty value")


def numbers(raw, where: str) -> list:
    """Numbers of an index or values attribute, given as quoted lists or bare numbers."""
    found = []
    for item in raw:
        if isinstance(item, (int, float)) and not isinstance(item, bool):
            found.append(float(item))
            continue
        text = str(item.value if isinstance(item, EscapedString) else item).replace("\\\n", " ")
        for word in _SEPARATORS.split(text.strip()):
            if not word:
                continue
            try:
                found.append(float(word))
            except ValueError:
                raise LibertyError(f"{where}: '{word}' is not a number") from None
    if not all(map(math.isfinite, found)):
        bad = next(value for value in found if not math.isfinite(value))
        raise LibertyError(f"{where}: {bad} is not a finite number")
    return found


class Rows(list):
    """Values as written, row by row, until the indices in force shape them."""


def convert(raw, path: str = "", place: Place = Place()) -> Group:
    """Model of one liberty-parser group and everything below it, tables still unshaped."""
    try:
        group = Group(raw.group_name, tuple(_value(arg, argument=True) for arg in raw.args))
    except LibertyError as error:
        label = f"{path}/{raw.group_name}" if path else raw.group_name
        raise PlacedError(f"{label}: {error}", place) from None
    here = f"{path}/{group.label()}" if path else group.label()
    indices, rows, simple, seen = {}, None, {}, {}
    for attribute in raw.attributes:
        name = attribute.name
        occurrence = seen.get(name, 0)
        seen[name] = occurrence + 1
        at = place.at(name, occurrence)
        match = _INDEX.match(name)
        try:
            if match and isinstance(attribute.value, list):
                if int(match.group(1)) in indices:
                    raise PlacedError(f"{here}: {name} is given twice", at, place.at(name))
                indices[int(match.group(1))] = np.array(numbers(attribute.value, f"{here}/{name}"))
            elif name == "values" and isinstance(attribute.value, list):
                if rows is not None:
                    raise PlacedError(f"{here}: values is given twice", at, place.at(name))
                rows = Rows()
                for row, item in enumerate(attribute.value):
                    try:
                        rows.append(numbers([item], f"{here}/values"))
                    except LibertyError as error:
                        raise PlacedError(str(error), place.at(name, occurrence, row)) from None
            elif isinstance(attribute.value, list):
                group.attributes.append(Attribute(name, tuple(_value(item) for item in attribute.value), True))
            else:
                if name in simple:
                    raise PlacedError(f"{here}: simple attribute {name} is given twice", at, simple[name])
                simple[name] = at
                group.attributes.append(Attribute(name, _value(attribute.value)))
        except PlacedError:
            raise
        except LibertyError as error:
            reason = str(error)
            raise PlacedError(reason if reason.startswith(here) else f"{here}/{name}: {reason}", at) from None
    for define in raw.defines:
        if not isinstance(define, Define):
            raise PlacedError(f"{here}: unreadable define {define!r}", place)
        group.defines.append((define.attribute_name, define.group_name, define.attribute_type))
    if indices or rows is not None:
        count = max(indices) if indices else 0
        group.table = Table([indices.get(number) for number in range(1, count + 1)], rows)

    # name the children by this group's full label, which its attributes complete
    here = f"{path}/{group.label()}" if path else group.label()
    group.groups = [convert(child, here, Place(place.groups + (number,)))
                    for number, child in enumerate(raw.groups)]
    return group


def template_kinds(kind: str) -> tuple:
    if kind in POWER_TABLES:
        return ("power_lut_template", "lu_table_template")
    return ("lu_table_template",)


def templates_of(library: Group) -> dict:
    """Library-level template groups by kind and name."""
    return {(group.kind, group.name): group for group in library.groups if group.kind.endswith("_template")}


def find_template(group: Group, templates: dict):
    if not group.args:
        return None
    name = group.name
    for kind in template_kinds(group.kind):
        if (kind, name) in templates:
            return templates[(kind, name)]
    others = [template for (kind, found), template in templates.items() if found == name]
    return others[0] if len(others) == 1 else None


def template_variables(template: Group) -> list:
    """Values of a template's variable_N attributes, in the order of N."""
    found = sorted((int(match.group(1)), attribute.value) for attribute in template.attributes
                   if (match := _VARIABLE.match(attribute.name)))
    return [str(value) for _, value in found]


def indices_in_force(group: Group, templates: dict, here: str) -> list:
    """Index vectors that shape a table: its own, completed from its template."""
    own = group.table.indices
    template = find_template(group, templates)
    if template is None:
        if group.args and group.name != "scalar" and not group.kind.endswith("_template"):
            raise LibertyError(f"{here}: template {group.name} is not defined in the library")
        if any(index is None for index in own):
            raise LibertyError(f"{here}: an index is missing and there is no template to give it")
        return list(own)
    variables = template_variables(template)
    given = template.table.indices if template.table else []
    dimensions = max(len(variables), len(own))
    if len(own) > max(len(variables), len(given)):
        raise LibertyError(f"{here}: {len(own)} indices against {len(variables)} variables "
                           f"of template {template.name}")
    found = []
    for number in range(1, dimensions + 1):
        index = own[number - 1] if number <= len(own) else None
        if index is None and number <= len(given):
            index = given[number - 1]
        if index is None:
            raise LibertyError(f"{here}: index_{number} is in neither the table nor template {template.name}")
        found.append(index)
    return found


def placed_walk(group: Group, place: Place = Place(), path: tuple = ()):
    """Every group below and including this one, with its place and the groups above it."""
    yield place, path, group
    for number, child in enumerate(group.groups):
        yield from placed_walk(child, Place(place.groups + (number,)), path + (group,))


class RowError(LibertyError):
    """A table whose rows do not follow its indices, with the first row that does not."""

    def __init__(self, message: str, row: int | None):
        self.row = row
        super().__init__(message)


def shape_tables(library: Group) -> Group:
    """Shape every table's values by the indices in force and check that they fill them."""
    templates = templates_of(library)
    for place, path, group in placed_walk(library, LIBRARY):
        if group.table is None:
            continue
        values = group.table.values
        if not isinstance(values, Rows):
            continue
        here = "/".join([item.label() for item in path] + [group.label()])
        try:
            indices = indices_in_force(group, templates, here)
            group.table.values = shape_values(values, [len(index) for index in indices], here)
        except RowError as error:
            raise PlacedError(str(error), place.at("values", 0, error.row)) from None
        except LibertyError as error:
            raise PlacedError(str(error), place) from None
    return library


def shape_values(rows: list, lengths: list, here: str) -> np.ndarray:
    """Array of the written rows, which must be one row a combination of all indices but the last."""
    total = math.prod(lengths)
    count = sum(len(row) for row in rows)
    two_or_more = len(lengths) >= 2
    expected_rows = math.prod(lengths[:-1]) if two_or_more else len(rows)
    width = lengths[-1] if two_or_more else None
    if count == total and (not two_or_more or len(rows) == expected_rows and all(len(row) == width for row in rows)):
        flat = np.array([value for row in rows for value in row], dtype=float)
        return flat.reshape(lengths) if lengths else flat.reshape(())

    # name the first row of the wrong length, or the first row missing or too many
    wrong = [number for number, row in enumerate(rows) if width is not None and len(row) != width]
    first = wrong[0] if wrong else (min(len(rows), expected_rows) if len(rows) != expected_rows else None)
    if count != total:
        sizes = " by ".join(str(length) for length in lengths) or "a scalar"
        raise RowError(f"{here}: {count} values do not fill indices of {sizes} ({total} values)", first)
    raise RowError(f"{here}: values must be {expected_rows} rows of {width}, "
                   f"found rows of {[len(row) for row in rows]}", first)


def check_units(library: Group, source: str):
    """Every unit of the header must be present and readable."""
    for name in UNIT_ATTRIBUTES:
        found = library.get(name)
        if found is None:
            raise PlacedError(f"{source}: the header lacks {name}", LIBRARY)
        try:
            unit_scale(str(found), f"{source}: {name}")
        except HeaderError as error:
            raise PlacedError(str(error), LIBRARY.at(name)) from None
    load = library.get("capacitive_load_unit")
    if load is None:
        raise PlacedError(f"{source}: the header lacks capacitive_load_unit", LIBRARY)
    if not isinstance(load, tuple) or len(load) != 2 or not isinstance(load[0], (int, float)) \
            or str(load[1]).lower() not in ("pf", "ff"):
        raise PlacedError(f"{source}: capacitive_load_unit must be (number, pf or ff), found {load}",
                          LIBRARY.at("capacitive_load_unit"))


def check_names(library: Group):
    """Each cell once in the library, and each pin, bus or bundle once in its cell."""
    for parent_kind, kinds in (("library", ("cell",)), ("cell", ("pin", "bus", "bundle"))):
        for place, _, group in placed_walk(library, LIBRARY):
            if group.kind != parent_kind:
                continue
            seen = {}
            for number, child in enumerate(group.groups):
                if child.kind not in kinds:
                    continue
                here = Place(place.groups + (number,))
                if child.name in seen:
                    raise PlacedError(f"{group.label()} has {child.kind} {child.name} twice", here, seen[child.name])
                seen[child.name] = here


def _syntax(error: Exception, source: str, text: str, single: bool) -> LibertySyntaxError:
    match = _LINE.match(str(error))
    if not match:
        return LibertySyntaxError(source, None, str(error))
    line, _, reason = match.groups()

    # Prefer an open string, comment or group found by a plain scan, because the parser meets it only later.
    found = unbalanced(text, single)
    if found and found[0] <= int(line) + 1:
        return LibertySyntaxError(source, *found)
    reason = reason.replace("UnexpectedToken", "unexpected token").replace("UnexpectedEndOfFile()", "end of file")
    return LibertySyntaxError(source, int(line) + 1, reason)


def _indent(text: str, place: int) -> int | None:
    """Indentation of the line that holds place, or None when place is not the line's first mark."""
    start = text.rfind("\n", 0, place) + 1
    lead = text[start:place].expandtabs(8)
    return len(lead) if not lead.strip() else None


def unbalanced(text: str, single: bool = True):
    """Line and reason of an open string, an unclosed group or a stray brace, which the parser finds only at the end.

    With single set, the text must hold one top-level group, so text after it is an error too.
    """
    opened, quote, line, place, suspect = [], None, 1, 0, None
    while place < len(text):
        character = text[place]
        if character == "\n":
            if quote is not None and text[place - 1:place] != "\\":
                return quote, "a string opened on this line is not closed"
            line += 1
        elif quote is not None:
            if character == '"':
                quote = None
        elif text.startswith("/*", place):
            end = text.find("*/", place + 2)
            if end < 0:
                return line, "a comment opened on this line is not closed"
            line += text.count("\n", place, end)
            place = end + 1
        elif text.startswith("//", place):
            end = text.find("\n", place)
            place = (end if end >= 0 else len(text)) - 1
        elif character == '"':
            quote = line
        elif character == "{":
            lead = text[text.rfind("\n", 0, place) + 1:place].expandtabs(8)
            opened.append((line, len(lead) - len(lead.lstrip())))
        elif character == "}":
            if not opened:
                return line, "a closing brace stands outside every group"

            # Note the first brace indented less than the group it closes, which points at a missing brace.
            indent = _indent(text, place)
            if suspect is None and indent is not None and indent < opened[-1][1]:
                suspect = opened[-1][0]
            opened.pop()
            rest = text[place + 1:].lstrip(" \t;\n")
            if single and not opened and rest and not rest.startswith(("library", "/*", "//")):
                return line, "the library group closes on this line, and text follows it"
        place += 1
    if quote is not None:
        return quote, "a string opened on this line is not closed"
    if opened:
        if suspect is not None:
            return suspect, "a group opened on this line is not closed, by the indentation of the braces after it"
        return opened[-1][0], "a group opened on this line is not closed"
    return None


def parse_groups(text: str, source: str = "<text>", single: bool = False) -> list:
    """Every top-level group of a Liberty text, as models with unshaped tables."""
    if not _COMMENTS.sub("", text).strip():
        return []
    try:
        raw = parse_multi_liberty(text)
    except Exception as error:
        raise _syntax(error, source, text, single) from None
    try:
        return [convert(group, place=Place((number,))) for number, group in enumerate(raw)]
    except PlacedError as error:
        raise error.located(source, text) from None


def parse(text: str, source: str = "<text>") -> Group:
    """Model of a Liberty text holding one library, checked for units and table sizes."""
    groups = parse_groups(text, source, single=True)
    if len(groups) != 1 or groups[0].kind != "library":
        kinds = ", ".join(group.kind for group in groups) or "nothing"
        place = Place((1,) if len(groups) > 1 else (0,)) if groups else Place()
        reason = f"a Liberty file must hold one library group, found {kinds}"
        raise PlacedError(reason, place).located(source, text)
    library = groups[0]
    try:
        check_units(library, library.label())
        check_names(library)
        shape_tables(library)
    except PlacedError as error:
        raise error.located(source, text) from None
    comment = _LEADING_COMMENT.match(text)
    library.comment = comment.group(1).strip() if comment else ""
    return library


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error})") from None
    return parse(text, str(path))

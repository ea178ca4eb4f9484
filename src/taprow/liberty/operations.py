"""Liberty edit, merge and subset."""

import copy
import fnmatch
import re
from collections import Counter
from dataclasses import dataclass

from .model import Group, LibertyError, difference
from .reader import find_template, parse_groups, templates_of

_SEGMENT = re.compile(r"^(?P<kind>[A-Za-z_][A-Za-z0-9_]*)"
                      r"(?:\((?P<args>[^()]*)\))?"
                      r"(?:\[(?P<filters>[^\[\]]*)\])?$")
_WILDCARD = re.compile(r"[*?\[]")


class EditError(LibertyError):
    pass


def arcs(library: Group) -> Counter:
    """Timing arcs by (cell, pin, related_pin, timing_type, timing_sense, when), with their counts."""
    found = Counter()
    for cell in library.children("cell"):
        for path, group in cell.walk():
            if group.kind != "timing":
                continue
            owner = path[-1] if len(path) > 1 else cell
            found[(cell.name, owner.name, group.text("related_pin", ""), group.text("timing_type", ""),
                   group.text("timing_sense", ""), group.text("when", ""))] += 1
    return found


def is_header_group(group: Group) -> bool:
    return group.kind != "cell" and not is_shared_group(group)


def is_shared_group(group: Group) -> bool:
    """Templates and bus types, which cells use by name."""
    return group.kind.endswith("_template") or group.kind == "type"


def header(library: Group) -> Group:
    """The library without its cells, templates and bus types."""
    return Group(library.kind, library.args, library.attributes,
                 [group for group in library.groups if is_header_group(group)], library.defines, library.table)


def merge(libraries: list, sources: list | None = None) -> Group:
    """Union of the cells of libraries with identical headers."""
    if not libraries:
        raise LibertyError("merge needs at least one library")
    sources = sources or [f"library {number}" for number in range(1, len(libraries) + 1)]
    first = libraries[0]
    merged = Group(first.kind, first.args, list(first.attributes), [], list(first.defines), first.table)
    shared, cells = {}, {}
    for library, source in zip(libraries, sources):
        reason = difference(header(first), header(library))
        if reason:
            raise LibertyError(f"headers of {sources[0]} and {source} differ: {reason}")

    # join header, shared groups and cells in order of first appearance
    for library, source in zip(libraries, sources):
        for group in library.groups:
            if is_header_group(group):
                if library is first:
                    merged.groups.append(group)
                continue
            key = (group.kind, group.name)
            table = shared if is_shared_group(group) else cells
            if key in table:
                kept, kept_source = table[key]
                reason = difference(kept, group)
                if reason:
                    raise LibertyError(f"{group.kind} {group.name} is in {kept_source} and {source} "
                                       f"with different content: {reason}")
                continue
            table[key] = (group, source)
            merged.groups.append(group)
    return merged


def subset(library: Group, names) -> Group:
    """The named cells with every template and bus type that they or the header use."""
    names = list(names)
    present = {cell.name for cell in library.children("cell")}
    unknown = [name for name in names if name not in present]
    if unknown:
        raise LibertyError(f"{library.label()} has no cell {', '.join(unknown)}")
    if not names:
        raise LibertyError("a subset needs at least one cell")
    wanted = set(names)
    kept_cells = [cell for cell in library.children("cell") if cell.name in wanted]

    # find templates and bus types in use
    templates = templates_of(library)
    used = set()
    users = [group for group in library.groups if is_header_group(group)] + kept_cells
    bus_types = set()
    for user in users:
        for _, group in user.walk():
            if group.table is not None and group.args:
                template = find_template(group, templates)
                if template is not None:
                    used.add(id(template))
            bus_type = group.text("bus_type")
            if bus_type is not None:
                bus_types.add(bus_type)
    groups = [group for group in library.groups
              if group.kind == "cell" and group.name in wanted
              or is_header_group(group)
              or group.kind.endswith("_template") and id(group) in used
              or group.kind == "type" and group.name in bus_types]
    return Group(library.kind, library.args, list(library.attributes), groups, list(library.defines),
                 library.table, library.comment)


@dataclass(frozen=True)
class Segment:
    kind: str
    args: tuple
    filters: tuple

    @property
    def wild(self) -> bool:
        return any(_WILDCARD.search(text) for text in self.args + tuple(value for _, value in self.filters)) \
            or self.filters == (("*", "*"),)

    def matches(self, group: Group) -> bool:
        if group.kind != self.kind:
            return False
        if len(self.args) > len(group.args):
            return False
        if not all(fnmatch.fnmatchcase(str(arg), pattern) for arg, pattern in zip(group.args, self.args)):
            return False
        for name, pattern in self.filters:
            if name == "*":
                continue
            found = group.text(name)
            if found is None or not fnmatch.fnmatchcase(found, pattern):
                return False
        return True

    def __str__(self) -> str:
        text = self.kind
        if self.args:
            text += "(" + ", ".join(self.args) + ")"
        if self.filters:
            text += "[" + ",".join("*" if name == "*" else f"{name}={value}" for name, value in self.filters) + "]"
        return text


def outside_places(text: str, separator: str) -> list:
    """Places of a separator that stands outside quotes, brackets and parentheses."""
    places, depth, quoted = [], 0, False
    for place, character in enumerate(text):
        if character == '"':
            quoted = not quoted
        elif not quoted and character in "([":
            depth += 1
        elif not quoted and character in ")]":
            depth -= 1
        elif character == separator and depth == 0 and not quoted:
            places.append(place)
    return places


def _split(text: str, separator: str) -> list:
    edges = [-1] + outside_places(text, separator) + [len(text)]
    return [text[start + 1:end] for start, end in zip(edges, edges[1:])]


def segment(text: str) -> Segment:
    match = _SEGMENT.match(text.strip())
    if not match:
        raise EditError(f"'{text}' is not a path segment such as cell(NAME), pin(A) or timing[related_pin=A]")
    args = tuple(arg.strip().strip('"') for arg in _split(match.group("args"), ",")) if match.group("args") else ()
    filters = []
    for item in _split(match.group("filters") or "", ","):
        item = item.strip()
        if not item:
            continue
        if item == "*":
            filters.append(("*", "*"))
            continue
        if "=" not in item:
            raise EditError(f"selector '{item}' of '{text}' is not NAME=VALUE")
        name, value = item.split("=", 1)
        filters.append((name.strip(), value.strip().strip('"')))
    return Segment(match.group("kind"), args, tuple(filters))


def path_segments(path: str) -> list:
    parts = [part for part in _split(path.strip().strip("/"), "/")]
    if not parts or any(not part.strip() for part in parts):
        raise EditError(f"path '{path}' is empty or has an empty segment")
    return [segment(part) for part in parts]


def find_groups(library: Group, segments: list, path: str) -> list:
    """Groups that a path of segments names, below the library."""
    found = [library]
    for step in segments:
        matched = []
        for parent in found:
            under = [child for child in parent.groups if step.matches(child)]
            if len(under) > 1 and not step.wild:
                labels = ", ".join(group.label() for group in under[:6])
                raise EditError(f"path '{path}': {step} matches {len(under)} groups under {parent.label()} "
                                f"({labels}); add a selector such as [related_pin=A], or * to take them all")
            matched += under
        if not matched:
            there = sorted({child.label() for parent in found for child in parent.groups
                            if child.kind == step.kind})[:8]
            hint = f"; there is {', '.join(there)}" if there else ""
            raise EditError(f"path '{path}': {step} matches no group{hint}")
        found = matched
    return found


def value_of(text: str, name: str):
    """A value written as in a Liberty file: a number, a "string", a word, or (a, b) for a complex attribute."""
    text = text.strip()
    if not text:
        raise EditError(f"value of {name} is empty")
    bare = re.sub(r'"[^"]*"', "", text)
    if '"' in bare or bare.count("(") != bare.count(")"):
        raise EditError(f"value '{text}' of {name} has an open quote or parenthesis")
    complex_value = text.startswith("(") and text.endswith(")")
    line = f"{name} {text};" if complex_value else f"{name} : {text};"
    try:
        group = parse_groups(f"edit () {{\n{line}\n}}\n", f"value of {name}")[0]
    except LibertyError as error:
        raise EditError(f"value '{text}' of {name} does not read as Liberty: {error}") from None
    if len(group.attributes) != 1 or group.groups:
        raise EditError(f"value '{text}' of {name} is not one attribute value")
    return group.attributes[0]


def set_attribute(library: Group, path: str, text: str) -> int:
    """Set an attribute of every group that the path names; returns the count of groups changed."""
    segments = path_segments(path)
    name = segments[-1]
    if name.args or name.filters:
        raise EditError(f"path '{path}' must end in an attribute name")
    if re.match(r"^(index_\d+|values)$", name.kind):
        raise EditError(f"{name.kind} is table data; replace the table group instead")
    owners = find_groups(library, segments[:-1], path) if len(segments) > 1 else [library]
    attribute = value_of(text, name.kind)
    for owner in owners:
        owner.set(attribute.name, attribute.value, attribute.complex)
    return len(owners)


def remove(library: Group, path: str) -> int:
    """Remove the attribute or the groups that the path names; returns the count removed."""
    segments = path_segments(path)
    last = segments[-1]
    owners = find_groups(library, segments[:-1], path) if len(segments) > 1 else [library]
    if not last.args and not last.filters and any(owner.get(last.kind) is not None for owner in owners):
        return sum(owner.remove(last.kind) for owner in owners)
    removed = 0
    targets = find_groups(library, segments, path)
    for owner in owners:
        before = len(owner.groups)
        owner.groups = [group for group in owner.groups if not any(group is target for target in targets)]
        removed += before - len(owner.groups)
    return removed


def _same_place(first: Group, second: Group) -> bool:
    if first.kind != second.kind:
        return False
    if first.args or second.args:
        return [str(arg) for arg in first.args] == [str(arg) for arg in second.args]
    return first.label() == second.label()


def put_groups(library: Group, path: str, text: str, source: str) -> int:
    """Replace or add the groups of a Liberty fragment under every group that the path names."""
    fragment = parse_groups(text, source)
    if not fragment:
        raise EditError(f"{source} holds no group")
    if any(group.kind == "library" for group in fragment):
        raise EditError(f"{source} holds a library; give the groups to put under {path or 'the library'}")
    owners = find_groups(library, path_segments(path), path) if path.strip().strip("/") else [library]
    for owner in owners:
        for group in fragment:
            group = copy.deepcopy(group)
            places = [i for i, child in enumerate(owner.groups) if _same_place(child, group)]
            if len(places) > 1:
                raise EditError(f"{group.label()} is in {owner.label()} {len(places)} times; remove them first")
            if places:
                owner.groups[places[0]] = group
            else:
                owner.groups.append(group)
    return len(owners) * len(fragment)


def edited(library: Group) -> Group:
    """A deep copy to edit, so that a failed edit leaves the original untouched."""
    return copy.deepcopy(library)


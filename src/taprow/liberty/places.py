"""Liberty source lines."""

import re
from dataclasses import dataclass, field

from .model import LibertyError

# Split as liberty-parser's lexer does, so that the scan sees the groups and attributes that the parser saw.
_TOKEN = re.compile(r"""
    (?P<skip>[ \t\r\f\v]+ | \\\r?\n | \#[^\n]* | //[^\n]* | /\*[\s\S]*?(?:\*/|\Z))
  | (?P<newline>\n)
  | (?P<string>"(?:[^"\\]|\\[\s\S])*"? | '(?:[^'\\]|\\[\s\S])*'?)
  | (?P<mark>[,{}()\[\];:])
  | (?P<word>[^\s,{}()\[\];:]+)
""", re.VERBOSE)
_EXPRESSION_STARTS = ("(", "-", "!")
_EXPRESSION_OPERATORS = ("*", "+", "-")


@dataclass(frozen=True)
class Place:
    """A group by its child indices from the top of the file, and optionally one of its attributes.

    attribute is the name and occurrence of a simple or complex attribute, and argument the index of one
    of its values, such as a row of a values attribute.
    """

    groups: tuple = ()
    attribute: tuple | None = None
    argument: int | None = None

    def at(self, name: str, occurrence: int = 0, argument: int | None = None) -> "Place":
        return Place(self.groups, (name, occurrence), argument)


class PlacedError(LibertyError):
    """A reader error whose line is found only when it is reported, so that a good file costs no line scan."""

    def __init__(self, reason: str, place: Place, first: Place | None = None):
        self.reason = reason
        self.place = place
        self.first = first
        super().__init__(reason)

    def located(self, source: str, text: str) -> LibertyError:
        tree = scan(text)
        message = f"{source}:{line_of(tree, self.place)}: {self.reason}"
        if self.first is not None:
            message += f"; the first is on line {line_of(tree, self.first)}"
        return LibertyError(message)


@dataclass
class Lines:
    """Lines of a group, its attributes with the lines of their values, its defines and its child groups."""

    line: int
    attributes: list = field(default_factory=list)
    defines: list = field(default_factory=list)
    groups: list = field(default_factory=list)


def tokens(text: str) -> list:
    """Words, strings and marks with the line each starts on."""
    found, line = [], 1
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "newline":
            line += 1
            continue
        token = match.group()
        if kind != "skip":
            found.append((token, line))
        if kind in ("skip", "string"):
            line += token.count("\n")
    return found


def scan(text: str) -> list:
    """Lines of every top-level group of a text that liberty-parser has read."""
    words = tokens(text)
    groups, at = [], 0
    while at < len(words):
        kind, item, at = _item(words, at)
        if kind == "group":
            groups.append(item)
    return groups


def _text(words: list, at: int) -> str:
    return words[at][0] if at < len(words) else ""


def _item(words: list, at: int) -> tuple:
    name, line = words[at]
    at += 1

    # read a group or a complex attribute
    if _text(words, at) == "(":
        at += 1
        arguments, starts = [], True
        while at < len(words) and words[at][0] != ")":
            if words[at][0] == ",":
                starts = True
            elif starts:
                arguments.append(words[at][1])
                starts = False
            at += 1
        at += 1
        if _text(words, at) == "{":
            group = Lines(line)
            at += 1
            while at < len(words) and words[at][0] != "}":
                kind, item, at = _item(words, at)
                {"group": group.groups, "define": group.defines, "attribute": group.attributes}[kind].append(item)
            at += 1
            if _text(words, at) == ";":
                at += 1
            return "group", group, at
        if _text(words, at) == ";":
            at += 1
        if name == "define" and len(arguments) == 3:
            return "define", line, at
        return "attribute", (name, line, arguments), at

    # read a simple attribute, whose value may be a bus bit or an expression up to its semicolon
    if _text(words, at) == ":":
        value, value_line = words[at + 1] if at + 1 < len(words) else ("", line)
        at += 2
        if _text(words, at) == "[":
            at += 3
        if value in _EXPRESSION_STARTS or _text(words, at) in _EXPRESSION_OPERATORS:
            while at < len(words) and words[at][0] != ";":
                at += 1
            at += 1
        elif _text(words, at) == ";":
            at += 1
        return "attribute", (name, line, [value_line]), at
    return "attribute", (name, line, []), at


def line_of(tree: list, place: Place) -> int:
    """Line of a place, or of the nearest group above it where the scan and the place disagree."""
    line, items, node = 1, tree, None
    for index in place.groups:
        if index >= len(items):
            return line
        node = items[index]
        line, items = node.line, node.groups
    if place.attribute is None or node is None:
        return line
    name, occurrence = place.attribute
    found = [attribute for attribute in node.attributes if attribute[0] == name]
    if occurrence >= len(found):
        return line
    _, line, arguments = found[occurrence]
    if place.argument is not None and place.argument < len(arguments):
        return arguments[place.argument]
    return line

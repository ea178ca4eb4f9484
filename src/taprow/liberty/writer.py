"""Liberty writer."""

import os
import re
import tempfile
from pathlib import Path

import numpy as np

from .model import Expression, Group, LibertyError, Word, is_number
from .reader import Rows, check_units, indices_in_force, number_text, shape_values, templates_of
from .references import ReferenceError, check_references

INDENT = "  "
_BARE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


class WriterError(LibertyError):
    pass


def value_text(value) -> str:
    if isinstance(value, bool):
        raise WriterError(f"value {value!r} is not a Liberty value")
    if is_number(value):
        try:
            return number_text(value)
        except LibertyError as error:
            raise WriterError(str(error)) from None
    if isinstance(value, (Word, Expression)):
        if not value or '"' in value or ";" in value:
            raise WriterError(f"unquoted value '{value}' is empty or holds a quote or semicolon")
        return str(value)
    if isinstance(value, str):
        if '"' in value:
            raise WriterError(f"string '{value}' holds a double quote, which Liberty cannot write")
        return f'"{value}"'
    raise WriterError(f"value {value!r} of type {type(value).__name__} is not a Liberty value")


def _list(values) -> str:
    return '"' + ", ".join(value_text(float(value)) for value in values) + '"'


def _define_word(text: str) -> str:
    return text if _BARE.match(text) else f'"{text}"'


class _Text:
    def __init__(self, templates: dict):
        self.lines = []
        self.templates = templates

    def group(self, group: Group, depth: int, path: str):
        here = f"{path}/{group.label()}" if path else group.label()
        pad = INDENT * depth
        inner = pad + INDENT
        arguments = ", ".join(value_text(arg) for arg in group.args)
        self.lines.append(f"{pad}{group.kind} ({arguments}) {{")
        for name, owner, kind in group.defines:
            self.lines.append(f"{inner}define ({_define_word(name)}, {_define_word(owner)}, {_define_word(kind)});")
        for attribute in group.attributes:
            try:
                if attribute.complex:
                    text = ", ".join(value_text(value) for value in attribute.value)
                    self.lines.append(f"{inner}{attribute.name} ({text});")
                else:
                    self.lines.append(f"{inner}{attribute.name} : {value_text(attribute.value)};")
            except WriterError as error:
                raise WriterError(f"{here}/{attribute.name}: {error}") from None
        if group.table is not None:
            self.table(group, inner, here)
        for child in group.groups:
            self.group(child, depth + 1, here)
        self.lines.append(f"{pad}}}")

    def table(self, group: Group, inner: str, here: str):
        try:
            for number, index in enumerate(group.table.indices, start=1):
                if index is not None:
                    self.lines.append(f"{inner}index_{number} ({_list(index)});")
            if group.table.values is None:
                return
            values = self.shaped(group, here)
            if values.ndim <= 1:
                self.lines.append(f"{inner}values ({_list(values.reshape(-1))});")
                return
            rows = [_list(row) for row in values.reshape(-1, values.shape[-1])]
            if len(rows) == 1:
                self.lines.append(f"{inner}values ({rows[0]});")
                return
            self.lines.append(f"{inner}values ({rows[0]}, \\")
            for number, row in enumerate(rows[1:], start=2):
                self.lines.append(f"{inner}{INDENT}{row}" + (", \\" if number < len(rows) else ");"))
        except WriterError as error:
            raise WriterError(f"{here}: {error}") from None

    def shaped(self, group: Group, here: str) -> np.ndarray:
        """Values of a table, which must fill the indices in force exactly."""
        lengths = [len(index) for index in indices_in_force(group, self.templates, here)]
        values = group.table.values
        if isinstance(values, Rows):
            return shape_values(values, lengths, here)
        values = np.asarray(values, dtype=float)
        if values.shape != tuple(lengths):
            raise WriterError(f"values of shape {values.shape} do not match indices of {tuple(lengths)}")
        return values


def render(library: Group) -> str:
    """Text of a library, checked as a whole before any of it is returned."""
    if library.kind != "library":
        raise WriterError(f"only a library group is written, not {library.kind}")
    check_units(library, library.label())
    try:
        check_references(library)
    except ReferenceError as error:
        raise WriterError(str(error)) from None
    text = _Text(templates_of(library))
    if library.comment:
        if "*/" in library.comment:
            raise WriterError("the leading comment holds */")
        text.lines.append(f"/* {library.comment} */")
    text.group(library, 0, "")
    return "\n".join(text.lines) + "\n"


def write(library: Group, path, comment: str | None = None) -> Path:
    """Write a library atomically, so that a failure leaves any existing file as it was."""
    path = Path(path)
    if comment is not None:
        library = Group(library.kind, library.args, library.attributes, library.groups, library.defines,
                        library.table, comment)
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

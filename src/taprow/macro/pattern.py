"""Stored pattern of the macro's bitcells."""

import math
import numbers
import re
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..spice.runner import spice_number
from ..wire.predecode import FEWEST_ROWS, MOST_ROWS

COLUMN_INSTANCE = "Xcolumn"
TRUE_NODE = "Q"
COMPLEMENT_NODE = "QB"

FEWEST_COLUMNS = 4
MOST_COLUMNS = 16

MIXED_SEED = 130
IC_NODES_PER_LINE = 8

HIGH = "vdd"
LOW = "0"

_INDEX = r"(0|[1-9][0-9]*)"
_PATH = re.compile(rf"{COLUMN_INSTANCE.lower()}{_INDEX}\.({COMPLEMENT_NODE.lower()}|{TRUE_NODE.lower()}){_INDEX}")
_INSTANCE = re.compile(r"[^\s()=]+")
_IC_LINE = re.compile(r"\.ic(\s.*)?", re.IGNORECASE)
_IC_ENTRY = re.compile(r"\s*v\(\s*([^()\s]+)\s*\)\s*=\s*([^\s()=]+)", re.IGNORECASE)
_VERILOG_ROW = re.compile(rf"([A-Za-z_]\w*)\s*\[\s*{_INDEX}\s*\]\s*=\s*([1-9][0-9]*)'[bB]([01]+)\s*;")
_HEADER = re.compile(rf"rows\s+{_INDEX}\s+width\s+{_INDEX}")
_TABLE_ROW = re.compile(rf"{_INDEX}\s+([01]+)")


class PatternError(ValueError):
    """A stored pattern, or one of its views, that does not describe the macro's bitcells."""


def _whole(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise PatternError(f"{what} {value!r} is not a whole number")
    return int(value)


def _index(value, what: str) -> int:
    number = _whole(value, what)
    if number < 0:
        raise PatternError(f"{what} {value!r} is negative")
    return number


def _check_size(rows, width) -> tuple[int, int]:
    rows, width = _whole(rows, "rows"), _whole(width, "width")
    if not FEWEST_ROWS <= rows <= MOST_ROWS:
        raise PatternError(f"rows {rows} is outside {FEWEST_ROWS} to {MOST_ROWS}")
    if not FEWEST_COLUMNS <= width <= MOST_COLUMNS:
        raise PatternError(f"width {width} is outside {FEWEST_COLUMNS} to {MOST_COLUMNS}")
    return rows, width


def _check_vdd(vdd) -> float:
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) or not math.isfinite(vdd) or vdd <= 0:
        raise PatternError(f"vdd {vdd!r} is not a positive number")
    return float(vdd)


def _instance_prefix(instance) -> str:
    if not isinstance(instance, str) or not _INSTANCE.fullmatch(instance):
        raise PatternError(f"instance {instance!r} is not a SPICE instance name")
    return instance.lower()


def column_instance(column) -> str:
    """Instance name of a column in the macro subcircuit, as written in the netlist."""
    return f"{COLUMN_INSTANCE}{_index(column, 'column')}"


def storage_nodes(row) -> tuple[str, str]:
    """True and complement storage nodes of a row inside a column, as written in the netlist."""
    row = _index(row, "row")
    return f"{TRUE_NODE}{row}", f"{COMPLEMENT_NODE}{row}"


def storage_paths(row, column) -> tuple[str, str]:
    """True and complement storage nodes of one bitcell, lowercase and relative to the macro."""
    instance = column_instance(column).lower()
    return tuple(f"{instance}.{node.lower()}" for node in storage_nodes(row))


def _set_level(levels: dict, path: str, high: bool, rows: int, width: int, where: str) -> None:
    match = _PATH.fullmatch(path.lower())
    if match is None:
        raise PatternError(f"{where}: {path!r} is not a storage node of the macro")
    column, side, row = int(match[1]), match[2], int(match[3])
    if row >= rows or column >= width:
        raise PatternError(f"{where}: {path!r} is outside {rows} rows by {width} columns")
    key = (row, column, side == TRUE_NODE.lower())
    if key in levels:
        raise PatternError(f"{where}: {path!r} is given twice")
    levels[key] = high


def _assemble(levels: dict, rows: int, width: int, shown) -> "StoredPattern":
    words = []
    for row in range(rows):
        word = 0
        for column in range(width):
            true_path, complement_path = storage_paths(row, column)
            true = levels.get((row, column, True))
            complement = levels.get((row, column, False))

            # check the pair
            if true is None:
                raise PatternError(f"{shown(true_path)} has no value")
            if complement is None:
                raise PatternError(f"{shown(complement_path)} has no value")
            if true == complement:
                level = HIGH if true else LOW
                raise PatternError(f"{shown(true_path)} and {shown(complement_path)} both hold {level}")

            word |= int(true) << column
        words.append(word)
    return StoredPattern(rows, width, tuple(words))


def _text_lines(lines) -> list[str]:
    if isinstance(lines, str):
        return lines.splitlines()
    return list(lines)


@dataclass(frozen=True)
class StoredPattern:
    """Word held by each row of the macro; bit c of a word is column c."""

    rows: int
    width: int
    words: tuple[int, ...]

    def __post_init__(self):
        rows, width = _check_size(self.rows, self.width)
        words = tuple(self.words)
        if len(words) != rows:
            raise PatternError(f"{len(words)} words given for {rows} rows")

        # check each word against the width
        for row, word in enumerate(words):
            if isinstance(word, bool) or not isinstance(word, numbers.Integral):
                raise PatternError(f"row {row}: word {word!r} is not a whole number")
            if not 0 <= word < 1 << width:
                raise PatternError(f"row {row}: word {word!r} does not fit in {width} bits")

        object.__setattr__(self, "rows", rows)
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "words", tuple(int(word) for word in words))

    @property
    def full(self) -> int:
        """The all-one word."""
        return (1 << self.width) - 1

    @classmethod
    def default(cls, rows, width, zero_rows=(), one_rows=()) -> "StoredPattern":
        """Table with the all-zero and all-one words at the rows named and mixed words elsewhere.

        With no rows named, row rows-1 holds all zeros and row rows-2 all ones. The second mixed row holds
        the complement of the first, so that a read bench finds a mixed word and its complement at every size.
        """
        rows, width = _check_size(rows, width)
        zeros = {_index(row, "zero row") for row in zero_rows}
        ones = {_index(row, "one row") for row in one_rows}

        # place the all-zero and all-one words
        if not zeros and not ones:
            zeros, ones = {rows - 1}, {rows - 2}
        elif not zeros or not ones:
            raise PatternError("zero_rows and one_rows must both name rows or both be empty, "
                               "because the benches read both words")
        outside = sorted(row for row in zeros | ones if row >= rows)
        if outside:
            raise PatternError(f"rows {outside} are outside 0 to {rows - 1}")
        both = sorted(zeros & ones)
        if both:
            raise PatternError(f"rows {both} are in both zero_rows and one_rows")

        # draw the mixed words in row order
        full = (1 << width) - 1
        generator = numpy.random.default_rng(MIXED_SEED)
        words = []
        for row in range(rows):
            if row in zeros:
                words.append(0)
            elif row in ones:
                words.append(full)
            else:
                word = 0
                while word in (0, full):
                    word = int(generator.integers(0, full + 1))
                words.append(word)

        # store the complement of the first mixed word in the second mixed row
        mixed = [row for row in range(rows) if row not in zeros | ones]
        if len(mixed) >= 2:
            words[mixed[1]] = full ^ words[mixed[0]]
        return cls(rows, width, tuple(words))

    def complement_pair(self) -> tuple[int, int]:
        """The first row that holds a word other than all-zero and all-one, and the first row that holds
        its complement."""
        for row, word in enumerate(self.words):
            if word not in (0, self.full) and self.full ^ word in self.words:
                return row, self.words.index(self.full ^ word)
        raise PatternError(f"no row of the {self.rows} by {self.width} table holds the complement of a mixed word")

    def bit(self, row, column) -> int:
        """Bit stored by one bitcell, 1 for Q at VDD."""
        row, column = _index(row, "row"), _index(column, "column")
        if row >= self.rows or column >= self.width:
            raise PatternError(f"row {row} column {column} is outside {self.rows} rows by {self.width} columns")
        return (self.words[row] >> column) & 1

    def all_zero_rows(self) -> tuple[int, ...]:
        """Rows that hold the all-zero word."""
        return tuple(row for row, word in enumerate(self.words) if word == 0)

    def all_one_rows(self) -> tuple[int, ...]:
        """Rows that hold the all-one word."""
        return tuple(row for row, word in enumerate(self.words) if word == self.full)

    def _levels(self):
        for row in range(self.rows):
            for column in range(self.width):
                true_path, complement_path = storage_paths(row, column)
                high = bool(self.bit(row, column))
                yield true_path, high
                yield complement_path, not high

    def ic_lines(self, instance: str, vdd) -> list[str]:
        """ngspice .ic lines for every storage node of the macro instance in a bench."""
        prefix = _instance_prefix(instance)
        high = spice_number(_check_vdd(vdd))
        entries = [f"v({prefix}.{path})={high if level else '0'}" for path, level in self._levels()]
        return [".ic " + " ".join(entries[start:start + IC_NODES_PER_LINE])
                for start in range(0, len(entries), IC_NODES_PER_LINE)]

    def start_entries(self) -> dict[str, str]:
        """Signoff start entries, each storage node relative to the macro to "vdd" or "0"."""
        return {path: HIGH if level else LOW for path, level in self._levels()}

    def verilog_initial(self, memory: str = "memory") -> str:
        """Verilog initial block that loads the table into the model's memory."""
        if not isinstance(memory, str) or not re.fullmatch(r"[A-Za-z_]\w*", memory):
            raise PatternError(f"memory {memory!r} is not a Verilog identifier")
        lines = ["initial begin"]
        lines += [f"    {memory}[{row}] = {self.width}'b{self._bits(word)};" for row, word in enumerate(self.words)]
        lines.append("end")
        return "\n".join(lines) + "\n"

    def _bits(self, word: int) -> str:
        return format(word, f"0{self.width}b")

    def write(self, path) -> None:
        """Write the table as a header line and one line a row, bit width-1 first."""
        lines = [f"rows {self.rows} width {self.width}"]
        lines += [f"{row} {self._bits(word)}" for row, word in enumerate(self.words)]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path) -> "StoredPattern":
        """Read a table written by write."""
        path = Path(path)
        lines = path.read_text().splitlines()

        # read the header
        header = _HEADER.fullmatch(lines[0].strip()) if lines else None
        if header is None:
            raise PatternError(f"{path}:1: header must read 'rows R width W'")
        try:
            rows, width = _check_size(int(header[1]), int(header[2]))
        except PatternError as error:
            raise PatternError(f"{path}:1: {error}") from None

        # read one line a row
        if len(lines) - 1 < rows:
            raise PatternError(f"{path}:{len(lines) + 1}: file ends after {len(lines) - 1} of {rows} rows")
        if len(lines) - 1 > rows:
            raise PatternError(f"{path}:{rows + 2}: line after the last of {rows} rows")
        words = []
        for row, line in enumerate(lines[1:]):
            number = row + 2
            match = _TABLE_ROW.fullmatch(line.strip())
            if match is None:
                raise PatternError(f"{path}:{number}: expected a row number and {width} binary digits, "
                                   f"found {line!r}")
            if int(match[1]) != row:
                raise PatternError(f"{path}:{number}: row {match[1]} where row {row} was expected")
            if len(match[2]) != width:
                raise PatternError(f"{path}:{number}: row {row} has {len(match[2])} digits, not {width}")
            words.append(int(match[2], 2))
        return cls(rows, width, tuple(words))

    @classmethod
    def from_ic_lines(cls, lines, instance: str, vdd, rows, width) -> "StoredPattern":
        """Table held by ngspice .ic lines, given as a list of lines or as text."""
        rows, width = _check_size(rows, width)
        prefix = _instance_prefix(instance) + "."
        vdd = _check_vdd(vdd)
        levels = {}
        for number, raw in enumerate(_text_lines(lines), start=1):
            line = raw.strip()
            if not line:
                continue
            where = f"line {number}"
            match = _IC_LINE.fullmatch(line)
            if match is None or not (match[1] or "").strip():
                raise PatternError(f"{where}: not an .ic line with nodes: {raw!r}")

            # split the line into v(node)=value entries
            rest, position, entries = match[1].rstrip(), 0, []
            while position < len(rest):
                entry = _IC_ENTRY.match(rest, position)
                if entry is None:
                    raise PatternError(f"{where}: garbled at {rest[position:].strip()!r}")
                entries.append((entry[1], entry[2]))
                position = entry.end()

            # place each entry
            for node, text in entries:
                if not node.lower().startswith(prefix):
                    raise PatternError(f"{where}: v({node}) is not a node of instance {instance}")
                try:
                    value = float(text)
                except ValueError:
                    raise PatternError(f"{where}: v({node}) value {text!r} is not a number") from None
                if value not in (vdd, 0.0):
                    raise PatternError(f"{where}: v({node}) value {text} is neither {spice_number(vdd)} nor 0")
                _set_level(levels, node[len(prefix):], value == vdd, rows, width, where)

        return _assemble(levels, rows, width, lambda path: f"v({prefix}{path})")

    @classmethod
    def from_start_entries(cls, entries, rows, width) -> "StoredPattern":
        """Table held by signoff start entries, given as a mapping or as (net, value) pairs."""
        rows, width = _check_size(rows, width)
        items = entries.items() if isinstance(entries, Mapping) else entries
        if not isinstance(items, Iterable):
            raise PatternError(f"start entries {entries!r} are neither a mapping nor pairs")
        levels = {}
        for item in items:
            pair = () if isinstance(item, (str, bytes)) or not isinstance(item, Iterable) else tuple(item)
            if len(pair) != 2:
                raise PatternError(f"start entry {item!r} is not a net and a value")
            net, value = pair
            if not isinstance(net, str):
                raise PatternError(f"start entry net {net!r} is not a name")
            if value not in (HIGH, LOW):
                raise PatternError(f"start entry {net}: value {value!r} is neither {HIGH!r} nor {LOW!r}")
            _set_level(levels, net, value == HIGH, rows, width, "start entry")
        return _assemble(levels, rows, width, str)

    @classmethod
    def from_verilog_initial(cls, text: str, rows, width) -> "StoredPattern":
        """Table held by a Verilog initial block written by verilog_initial."""
        rows, width = _check_size(rows, width)
        numbered = [(number, raw.strip()) for number, raw in enumerate(_text_lines(text), start=1) if raw.strip()]

        # find the block's begin and end
        if not numbered or not re.fullmatch(r"initial\s+begin", numbered[0][1]):
            raise PatternError("line 1: Verilog block must open with 'initial begin'")
        if len(numbered) < 2 or numbered[-1][1] != "end":
            raise PatternError(f"line {numbered[-1][0]}: Verilog block must close with 'end'")

        # read one assignment a row
        words, memory = {}, None
        for number, line in numbered[1:-1]:
            where = f"line {number}"
            match = _VERILOG_ROW.fullmatch(line)
            if match is None:
                raise PatternError(f"{where}: not a memory assignment: {line!r}")
            name, row, size, bits = match[1], int(match[2]), int(match[3]), match[4]
            if memory is None:
                memory = name
            elif name != memory:
                raise PatternError(f"{where}: memory {name} where {memory} was used before")
            if size != width or len(bits) != width:
                raise PatternError(f"{where}: row {row} literal {size}'b{bits} is not {width} bits")
            if row >= rows:
                raise PatternError(f"{where}: row {row} is outside 0 to {rows - 1}")
            if row in words:
                raise PatternError(f"{where}: row {row} is given twice")
            words[row] = int(bits, 2)

        missing = [row for row in range(rows) if row not in words]
        if missing:
            raise PatternError(f"Verilog block has no word for rows {missing}")
        return cls(rows, width, tuple(words[row] for row in range(rows)))


# expose the readers at module level
read = StoredPattern.read
from_ic_lines = StoredPattern.from_ic_lines
from_start_entries = StoredPattern.from_start_entries
from_verilog_initial = StoredPattern.from_verilog_initial

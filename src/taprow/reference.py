"""Reference medians by cell."""

import csv
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
FIRST_CORNERS = ("tt", "ss", "ff")
MISSING = "n/a"


class ReferenceFileError(Exception):
    pass


@dataclass(frozen=True)
class Median:
    entries: int
    percent: float


@dataclass(frozen=True)
class CornerMedians:
    label: str
    corner: str
    all_cells: Median
    cells: dict[str, Median]


def _line_error(path: Path, number: int, text: str) -> ReferenceFileError:
    return ReferenceFileError(f"{path} line {number}: {text}")


def _number(path: Path, number: int, column: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan

    # Reject nan and inf as well, because float() takes them and they would spoil a median.
    if not math.isfinite(value):
        raise _line_error(path, number, f"{column} {text!r} is not a number")
    return value


def read_errors(path: Path) -> dict[str, list[float]]:
    """Relative errors in percent of each cell's delay and slew entries, cells in the order they first appear."""
    if not path.is_file():
        raise ReferenceFileError(f"reference CSV {path} is missing")
    errors: dict[str, list[float]] = {}
    with open(path, newline="", encoding="utf-8") as stream:
        reader = csv.reader(stream)
        try:
            # check the header
            header = next(reader, None)
            if header is None:
                raise ReferenceFileError(f"reference CSV {path} is empty")
            header = [name.strip() for name in header]
            absent = [name for name in COLUMNS if name not in header]
            if absent:
                raise _line_error(path, 1, f"the header lacks {', '.join(absent)}")
            position = {name: header.index(name) for name in COLUMNS}

            for row in reader:
                number = reader.line_num
                if not row:
                    continue

                # check the shape and the cell of every row
                if len(row) != len(header):
                    raise _line_error(path, number, f"{len(row)} fields where the header has {len(header)}")
                cell = row[position["cell"]].strip()
                if not cell:
                    raise _line_error(path, number, "the cell column is empty")

                # skip constraints
                if row[position["table"]].strip() not in TABLES:
                    continue

                # form the relative error
                own = _number(path, number, "own_ps", row[position["own_ps"]])
                kit = _number(path, number, "kit_ps", row[position["kit_ps"]])
                if kit == 0.0:
                    raise _line_error(path, number, "kit_ps is zero, so no relative error can be formed")
                errors.setdefault(cell, []).append(abs(own - kit) / abs(kit) * 100.0)
        except (csv.Error, UnicodeDecodeError) as error:
            raise _line_error(path, reader.line_num, str(error)) from None

    if not errors:
        raise ReferenceFileError(f"reference CSV {path} holds no delay or slew entry ({', '.join(TABLES)})")
    return errors


def read_corner(label: str, corner: str, path: Path) -> CornerMedians:
    """Median error of one corner over all cells, and of each cell."""
    errors = read_errors(path)
    every = [error for cell_errors in errors.values() for error in cell_errors]
    cells = {cell: Median(len(cell_errors), statistics.median(cell_errors)) for cell, cell_errors in errors.items()}
    return CornerMedians(label, corner, Median(len(every), statistics.median(every)), cells)


def parse_run(text: str) -> tuple[str, Path]:
    """Split a --run argument LABEL=FOLDER."""
    label, equals, folder = text.partition("=")
    if not equals or not label.strip() or not folder.strip():
        raise ReferenceFileError(f"--run {text!r} must have the form LABEL=FOLDER, "
                                 f"such as plain=build/signoff/kit_cells")
    return label.strip(), Path(folder.strip())


def reference_path(folder: Path, corner: str) -> Path:
    return folder / "models" / f"reference.{corner}.csv"


def find_corners(folder: Path) -> list[str]:
    """Corners of a run's reference CSVs, tt, ss and ff first and the others by name."""
    found = {path.name.removeprefix("reference.").removesuffix(".csv")
             for path in (folder / "models").glob("reference.*.csv") if path.is_file()}
    if not found:
        raise ReferenceFileError(f"run folder {folder} holds no models/reference.*.csv")
    first = [corner for corner in FIRST_CORNERS if corner in found]
    return first + sorted(found - set(FIRST_CORNERS))


def read_runs(runs: list[tuple[str, Path]], corners: list[str] | None = None) -> list[CornerMedians]:
    """Medians of each run and corner, a row each, runs in the given order."""
    rows = []
    for label, folder in runs:
        for corner in corners or find_corners(folder):
            path = reference_path(folder, corner)

            # Progress goes to stderr, so that a table redirected into a report holds nothing else.
            print(f"medians: reading {path}", file=sys.stderr, flush=True)
            rows.append(read_corner(label, corner, path))
    return rows


def cell_order(rows: list[CornerMedians]) -> list[str]:
    """Every cell of every row, in the order it first appears."""
    return list(dict.fromkeys(cell for row in rows for cell in row.cells))


def short_names(cells: list[str]) -> dict[str, str]:
    """Cell names without their library prefix, such as inv_1 for sky130_fd_sc_hd__inv_1."""
    short = {cell: cell.rpartition("__")[2] for cell in cells}

    # keep the full name where two libraries share a short one
    taken = list(short.values())
    return {cell: name if taken.count(name) == 1 else cell for cell, name in short.items()}


def _cell_text(row: CornerMedians, cell: str, digits: int) -> str:
    median = row.cells.get(cell)
    return MISSING if median is None else f"{median.percent:.{digits}f}%"


def format_text(rows: list[CornerMedians]) -> str:
    """Plain table with aligned columns."""
    cells = cell_order(rows)
    names = short_names(cells)
    table = [["netlists", "corner", "all cells", "entries"] + [names[cell] for cell in cells]]
    for row in rows:
        table.append([row.label, row.corner, f"{row.all_cells.percent:.2f}%", str(row.all_cells.entries)]
                     + [_cell_text(row, cell, 2) for cell in cells])

    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in table)


def format_markdown(rows: list[CornerMedians]) -> str:
    """Markdown table, a row for each corner and netlist label."""
    cells = cell_order(rows)
    names = short_names(cells)
    header = ["corner", "netlists", "all cells"] + [names[cell] for cell in cells]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        values = [row.corner, row.label, f"{row.all_cells.percent:.1f}%"] + [_cell_text(row, cell, 1) for cell in cells]
        lines.append("| " + " | ".join(values) + " |")
    return "\n".join(lines)

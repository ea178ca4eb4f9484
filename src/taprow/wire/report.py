"""Extraction report of the tile and slice lines."""

import json
import math
import os
from pathlib import Path

from .predecode import taps
from .tile import FAMILIES

DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_CAPACITANCE = Path("build/wire/capacitance.json")
DEFAULT_REPORT = Path("reports/tile_extraction.md")
DEFAULT_COMMAND = "taprow wire report"

# array sizes of the predecode hand count, and the bitline length and corner of the Elmore figure
COUNTED_ROWS = (16, 256)
ELMORE_ROWS = 256
ELMORE_CORNER = "tt"
ELMORE_LINE = "BL"


class ReportError(RuntimeError):
    """Results that cannot be reported."""


def read_json(path: Path, error_class=ReportError) -> dict:
    """One result of make wire as a JSON object; a missing, garbled or non-object file raises error_class."""
    try:
        result = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error_class(f"{path} is missing; run make wire first") from None
    except json.JSONDecodeError as error:
        raise error_class(f"{path} is not JSON: {error}") from None
    if not isinstance(result, dict):
        raise error_class(f"{path} is not a JSON object")
    return result


def positive(path, result: dict, keys: tuple, error_class=ReportError) -> float:
    """The positive finite number at a path of keys in a result of make wire; a missing or other value
    raises error_class naming the file and the keys."""
    found = result
    for key in keys:
        found = found.get(key) if isinstance(found, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise error_class(f"{path}: {' '.join(keys)} is missing or not a positive number: {found!r}")
    return float(found)


def write_whole(path, text: str) -> Path:
    """Write a file through a temporary one beside it, so that a failed write leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    os.replace(part, path)
    return path


def _strips(family: str) -> str:
    return f"{FAMILIES[family].prefix}_K" if family in FAMILIES else family


def _commit(record: dict) -> str:
    commit = record.get("commit") or {}
    head = commit.get("head")
    if not head:
        return "outside a git work tree"
    changed = commit.get("work_tree_changed")
    return f"{head[:10]}" + (" with uncommitted changes" if changed else "")


def _table(heads: list, rows: list) -> list:
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def predecode_count(capacitance: dict, rows: int, corner: str) -> list:
    """Taps, passing rows and total loaded C of the most tapped PA line and PB line of an array of R rows.

    A tapped row adds the tapped segment's loaded C, which is its C to ground and couplings, and one row gate
    input. A passing row adds the passing segment's loaded C.
    """
    lines = capacitance["lines"]
    tapped = lines["predecode tapped"]["corners"][corner]["c_loaded_per_unit_f"]
    passing = lines["predecode passing"]["corners"][corner]["c_loaded_per_unit_f"]
    counted = []
    for half, line_taps in taps(rows).items():
        most = max(len(rows_of_line) for rows_of_line in line_taps)
        device = capacitance["taps"]["lines"][half]["corners"][corner]["c_device_f"]
        total = most * (tapped + device) + (rows - most) * passing
        counted.append({"rows": rows, "half": half, "lines": len(line_taps), "taps": most,
                        "passing": rows - most, "tap_device_f": device, "total_f": total})
    return counted


def elmore(capacitance: dict, rows: int, corner: str, line: str = ELMORE_LINE) -> dict:
    """Elmore delay R C l^2 / 2 of a line of R rows, with its couplings counted once and not at all."""
    entry = capacitance["lines"][line]
    values = entry["corners"][corner]
    resistance = entry["r_per_unit_ohm"] * rows
    once = values["c_loaded_per_unit_f"] * rows
    without = (values["c_loaded_per_unit_f"] - entry["c_coupling_per_unit_f"]) * rows
    return {"line": line, "rows": rows, "corner": corner, "r_ohm": resistance,
            "c_once_f": once, "c_without_f": without,
            "delay_once_s": resistance * once / 2, "delay_without_s": resistance * without / 2}


def format_report(extraction: dict, capacitance: dict, command: str = DEFAULT_COMMAND) -> str:
    """The report as Markdown; every value is read from the two results, and a missing one fails."""
    try:
        return _format(extraction, capacitance, command)
    except KeyError as error:
        raise ReportError(f"the results lack {error}") from None


def _format(extraction: dict, capacitance: dict, command: str) -> str:
    try:
        lines_r = extraction["lines"]
        couplings = extraction["couplings"]
        dummy = extraction["dummy_pitch"]
        lines_c = capacitance["lines"]
        tap_lines = capacitance["taps"]["lines"]
        corners = list(capacitance["corners"])
    except KeyError as error:
        raise ReportError(f"the results lack {error}") from None
    if set(lines_r) != set(lines_c):
        raise ReportError(f"extraction has lines {sorted(lines_r)} but capacitance has {sorted(lines_c)}")
    if ELMORE_CORNER not in corners:
        raise ReportError(f"the capacitance results lack corner {ELMORE_CORNER}, which the Elmore figure uses")

    out = ["# Extraction of the tile and slice lines", ""]
    out.append(f"`{command}` wrote this report from `build/wire/extraction.json` and `build/wire/capacitance.json`. "
               f"`{extraction.get('command', '?')}` made the first with Magic {extraction.get('magic', '?')} "
               f"at commit {_commit(extraction)}, and `{capacitance.get('command', '?')}` made the second "
               f"at commit {_commit(capacitance)}.")
    out.append("")

    # resistance
    out += ["## Resistance", "",
            "Each value is the slope of a least-squares line through the strips of 1, 2, 4, 8 and 16 units, and "
            "the end value is its intercept. The residual is the largest distance of a strip from the line, as a "
            "share of the line's own part at 16 units, 16 times the slope. R is the effective resistance from "
            "the port to the farthest device terminal, solved on the resistor network of the netlist.", ""]
    rows = [[name, _strips(line["family"]), line["net"], f"{line['pitch_um']:.2f}", f"{line['r_per_unit_ohm']:.4g}",
             f"{line['r_end_ohm']:.4g}", f"{line['r_residual_ratio']:.1e}", f"{line['r_per_um_ohm']:.4g}"]
            for name, line in lines_r.items()]
    out += _table(["line", "strips", "net", "pitch (um)", "R a unit (ohm)", "R end (ohm)", "R residual",
                   "R a um (ohm)"], rows)
    out.append("")

    # capacitance to ground
    out += ["## Capacitance to ground", "",
            "The C to ground is read from the netlist that Magic writes before its resistance extraction. It "
            "holds the line's capacitance to the substrate, the supplies, the lines that cross it and the cells' "
            "own nodes. It holds no coupling: every capacitor to a net named in the last column is left out, and "
            "that coupling is given in its own table below. It also leaves out every gate and junction, because "
            "Magic extracts the transistors as devices.", ""]
    rows = [[name, _strips(line["family"]), f"{line['c_ground_per_unit_f'] * 1e15:.4f}",
             f"{line['c_end_f'] * 1e15:.4f}", f"{line['c_residual_ratio']:.1e}",
             f"{line['c_ground_per_um_f'] * 1e18:.1f}", ", ".join(line["c_ground_leaves_out"]) or "none"]
            for name, line in lines_r.items()]
    out += _table(["line", "strips", "C to ground a unit (fF)", "C end (fF)", "C residual",
                   "C to ground a um (aF)", "nets left out"], rows)
    out.append("")

    # what each end value stands for
    out += ["## End values", "",
            "An end value stands either for a part that every unit has, which a line of any length carries once "
            "on its path, or for a part that the line has once at its end.", ""]
    rows = [[name, line["r_end_kind"], line["r_end_about"], line["c_end_kind"], line["c_end_about"]]
            for name, line in lines_r.items()]
    out += _table(["line", "R end is on", "R end", "C end is on", "C end"], rows)
    out.append("")
    out += ["The dummy pitch is the difference between the end values of the row strips that start with it "
            "and of the same strips without it.", ""]
    out += _table(["part", "R (ohm)", "C to ground (fF)"],
                  [["dummy pitch before column 0", f"{dummy['r_ohm']:.4g}", f"{dummy['c_ground_f'] * 1e15:.4f}"]])
    out.append("")

    # couplings
    out += ["## Couplings", "",
            "Couplings are read from Magic's .ext files, because the netlist rounds each capacitor to the "
            "attofarad. Each is fitted a unit like the lines.", ""]
    rows = [[name, " and ".join(entry["nets"]), entry.get("about", ""), _strips(entry["family"]),
             f"{entry['per_unit_f'] * 1e18:.4g}", f"{entry['end_f'] * 1e18:.3g}", f"{entry['residual_ratio']:.1e}",
             f"{entry['per_um_f'] * 1e18:.4g}"] for name, entry in couplings.items()]
    out += _table(["coupling", "nets", "between", "strips", "C a unit (aF)", "end (aF)", "residual", "C a um (aF)"],
                  rows)
    out.append("")

    # loaded capacitance by corner
    out += ["## Loaded capacitance", "",
            "The device C of a unit is charge over swing in ngspice on one unit of the schematic, whose "
            "transistors carry the drain and source area and perimeter of the layout. The loaded C is the C to "
            "ground, each of the line's couplings once, as to a neighbour that stays put, and the device C. "
            "The netlist carries each coupling as its own capacitor instead.", ""]
    heads = ["line", "devices a unit", "swing", "C to ground (fF)", "couplings (fF)"]
    heads += [f"device C {corner} (fF)" for corner in corners]
    heads += [f"loaded C {corner} (fF)" for corner in corners]
    rows = []
    for name, line in lines_c.items():
        row = [name, line.get("load", ""), line.get("swing", ""), f"{line['c_ground_per_unit_f'] * 1e15:.4f}",
               f"{line['c_coupling_per_unit_f'] * 1e15:.4f}"]
        row += [f"{line['corners'][corner]['c_device_per_unit_f'] * 1e15:.4f}" for corner in corners]
        row += [f"{line['corners'][corner]['c_loaded_per_unit_f'] * 1e15:.4f}" for corner in corners]
        rows.append(row)
    out += _table(heads, rows)
    out.append("")

    # predecode taps
    out += ["## Predecode taps", "",
            "A predecode tap feeds one row gate input, whose device C is given here apart from the line, because "
            "the number of taps a line carries depends on the array size.", ""]
    rows = [[half, entry["swing"]] + [f"{entry['corners'][corner]['c_device_f'] * 1e15:.4f}" for corner in corners]
            for half, entry in tap_lines.items()]
    out += _table(["line", "swing"] + [f"device C {corner} (fF)" for corner in corners], rows)
    out.append("")
    out += [f"The hand count below gives the taps of the most tapped line of each half under the two-half "
            f"predecode, and its total loaded C at {ELMORE_CORNER}. A tapped row adds the tapped segment's C to "
            f"ground, both its couplings and the row gate input. A passing row adds the passing segment's C to "
            f"ground and both its couplings. End values are left out.", ""]
    rows = []
    for count in COUNTED_ROWS:
        for entry in predecode_count(capacitance, count, ELMORE_CORNER):
            rows.append([str(entry["rows"]), entry["half"], str(entry["lines"]), str(entry["taps"]),
                         str(entry["passing"]), f"{entry['tap_device_f'] * 1e15:.4f}", f"{entry['total_f'] * 1e15:.1f}"])
    out += _table(["R", "half", "lines", "taps a line", "passing rows", "tap device C (fF)", "loaded C a line (fF)"],
                  rows)
    out.append("")

    # Elmore delay of the longest bitline
    figure = elmore(capacitance, ELMORE_ROWS, ELMORE_CORNER)
    out += [f"## Elmore delay of a {ELMORE_ROWS}-row bitline", "",
            f"R C l^2 / 2 of {figure['line']} over {ELMORE_ROWS} rows at {ELMORE_CORNER}, with R and C the "
            f"per-unit values times the row count, end values and the cell's drive left out.", ""]
    rows = [["once", f"{figure['r_ohm']:.1f}", f"{figure['c_once_f'] * 1e15:.1f}",
             f"{figure['delay_once_s'] * 1e12:.1f}"],
            ["not at all", f"{figure['r_ohm']:.1f}", f"{figure['c_without_f'] * 1e15:.1f}",
             f"{figure['delay_without_s'] * 1e12:.1f}"]]
    out += _table(["coupling counted", "R (ohm)", "C (fF)", "Elmore delay (ps)"], rows)
    out.append("")
    return "\n".join(out)


def write_report(extraction_path=DEFAULT_EXTRACTION, capacitance_path=DEFAULT_CAPACITANCE,
                 out=DEFAULT_REPORT, command: str = DEFAULT_COMMAND) -> Path:
    text = format_report(read_json(extraction_path), read_json(capacitance_path), command)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _command(args) -> int:
    path = write_report(args.extraction, args.capacitance, args.out, args.command_line or DEFAULT_COMMAND)
    print(f"wrote {path}")
    return 0


def add_command(commands):
    """Add `taprow wire report`."""
    report = commands.add_parser("report", help="write the Markdown report of the extracted and loaded values")
    report.add_argument("--extraction", default=str(DEFAULT_EXTRACTION), help="result of taprow wire extract")
    report.add_argument("--capacitance", default=str(DEFAULT_CAPACITANCE), help="result of taprow wire loaded")
    report.add_argument("--out", default=str(DEFAULT_REPORT), help="report to write")
    report.set_defaults(handler=_command)

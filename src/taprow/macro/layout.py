"""Predecode tap layout of a macro size."""

import json
import math
from pathlib import Path

from ..wire.predecode import PREDECODE_DRIVER_OHM, LineLoad, line_taps, neighbour_codes, slowest
from ..wire.report import read_json
from .netlist import DEFAULT_EXTRACTION, DEFAULT_OUT, MacroError, Netlist, Size, compact, render, write
from .pattern import StoredPattern

DEFAULT_CAPACITANCE = Path("build/wire/capacitance.json")
DEFAULT_CORNER = "tt"


def _positive(path, where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MacroError(f"{path}: {where} is {value!r}, not a positive number")
    return float(value)


def line_load(capacitance=DEFAULT_CAPACITANCE, extraction=DEFAULT_EXTRACTION, corner: str = DEFAULT_CORNER,
              driver_ohm: float = PREDECODE_DRIVER_OHM) -> LineLoad:
    """R and loaded C a row of the predecode lines at one corner, their tap stub and tap device C."""
    loaded = read_json(capacitance, MacroError)
    extracted = read_json(extraction, MacroError)
    try:
        tapped = loaded["lines"]["predecode tapped"]
        passing = loaded["lines"]["predecode passing"]
        values = {
            "r_unit": tapped["r_per_unit_ohm"],
            "c_tapped": tapped["corners"][corner]["c_loaded_per_unit_f"],
            "c_passing": passing["corners"][corner]["c_loaded_per_unit_f"],
            "c_tap PA": loaded["taps"]["lines"]["PA"]["corners"][corner]["c_device_f"],
            "c_tap PB": loaded["taps"]["lines"]["PB"]["corners"][corner]["c_device_f"],
        }
        stub = extracted["lines"]["predecode tapped"]["r_end_ohm"]
    except (KeyError, TypeError) as error:
        raise MacroError(f"{capacitance} or {extraction} lacks the predecode value {error} at {corner}") from None
    values = {key: _positive(capacitance, key, value) for key, value in values.items()}
    return LineLoad(values["r_unit"], values["c_tapped"], values["c_passing"], _positive(extraction, "r stub", stub),
                    {"PA": values["c_tap PA"], "PB": values["c_tap PB"]}, driver_ohm)


def tap_layout(rows: int, load: LineLoad) -> dict:
    """The taps of every predecode line, the slowest row and line, and a step between bus neighbours onto it."""
    worst = slowest(rows, load)
    first, second = neighbour_codes(rows, load)
    return {
        "rows": rows,
        "taps": line_taps(rows),
        "slowest": {"row": worst.row, "line": worst.line, "delay_s": worst.delay_s,
                    "other_line": worst.other_line, "other_delay_s": worst.other_delay_s},
        "neighbour_codes": {"from": first, "to": second},
        "driver_ohm": load.driver_ohm,
    }


def stored_pattern(size: Size, layout: dict) -> StoredPattern:
    """The table of stored words: the all-zero word at the slowest row, the all-one word at the row that
    the setup step leaves, and mixed words elsewhere."""
    return StoredPattern.default(size.rows, size.width, zero_rows=(layout["slowest"]["row"],),
                                 one_rows=(layout["neighbour_codes"]["from"],))


def write_macro(rows: int, width: int, out=DEFAULT_OUT, extraction=DEFAULT_EXTRACTION,
                capacitance=DEFAULT_CAPACITANCE, corner: str = DEFAULT_CORNER,
                models=None) -> tuple[Netlist, dict, StoredPattern]:
    """Write the netlist, its tap layout and its stored pattern side by side under OUT. Given the kit's
    model section of a corner (taprow.macro.cards.KitModels), the netlist is written in the compact form
    under OUT/CORNER/."""
    netlist = render(rows, width, extraction)
    if models is not None:
        netlist = compact(netlist, models)
    layout = tap_layout(rows, line_load(capacitance, extraction, corner))
    layout["corner"] = corner
    pattern = stored_pattern(netlist.size, layout)
    path = write(netlist, out)
    path.with_suffix(".layout.json").write_text(json.dumps(layout, indent=1) + "\n")
    pattern.write(path.with_suffix(".pattern"))
    return netlist, layout, pattern


def _command(args) -> int:
    models = None
    if args.compact:
        from ..kit import open_kit
        from .cards import kit_models, section_of

        models = kit_models(open_kit().models, section_of(args.compact))
    netlist, layout, pattern = write_macro(args.rows, args.width, args.out, args.extraction, args.capacitance,
                                           args.corner, models)
    size = netlist.size
    if models is not None:
        print(f"compact form at {models.section}: {netlist.cards} cards from {models.library}")
    worst = layout["slowest"]
    print(f"macro: {size.name}, {size.address_bits} address bits, {netlist.transistors} transistors")
    for line, rows in layout["taps"].items():
        print(f"  {line:5s} {len(rows):3d} taps" + (f", rows {rows[0]} to {rows[-1]}" if rows else ""))
    print(f"  slowest row {worst['row']} on {worst['line']}, Elmore {worst['delay_s'] * 1e12:.1f} ps at "
          f"{args.corner} with a {layout['driver_ohm']:g} ohm driver")
    print(f"  bus neighbour step: code {layout['neighbour_codes']['from']} to {layout['neighbour_codes']['to']}")
    print(f"  all-zero word at row {pattern.all_zero_rows()[0]}, all-one word at row {pattern.all_one_rows()[0]}")
    print(f"wrote {netlist.path}")
    return 0


def add_command(commands):
    """Add `taprow macro netlist`."""
    netlist = commands.add_parser("netlist", help="write the flat macro netlist, its tap layout and stored pattern")
    netlist.add_argument("--rows", type=int, required=True, help="rows R, 16 to 256")
    netlist.add_argument("--width", type=int, required=True, help="columns W, 4 to 16")
    netlist.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the netlists")
    netlist.add_argument("--extraction", default=str(DEFAULT_EXTRACTION), help="result of taprow wire extract")
    netlist.add_argument("--capacitance", default=str(DEFAULT_CAPACITANCE), help="result of taprow wire loaded")
    netlist.add_argument("--corner", default=DEFAULT_CORNER, help="corner of the loaded C that ranks the rows")
    netlist.add_argument("--compact", metavar="CORNER",
                         help="write the compact form, on the kit's device cards at CORNER, under OUT/CORNER/")
    netlist.set_defaults(handler=_command)

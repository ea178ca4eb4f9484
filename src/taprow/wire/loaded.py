"""Loaded capacitance of the array lines."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..checks.model_bins import _quote
from ..corners import Corner
from ..corners import corner as named_corner
from ..kit import Kit, open_kit
from ..spice.runner import SpiceError, check_points, prepare_folder, run_deck, spice_number, transient_lines
from ..spice.statements import statements
from .tile import COUPLINGS, FAMILIES, LINES, ROOT, SCHEMATIC_DIR, commit_state

TIME_LIMIT = 300.0  # seconds for one corner's ngspice run

DEFAULT_CORNERS = ("tt", "ss", "ff")
DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_OUT = Path("build/wire/capacitance.json")
DEFAULT_RUNS = Path("build/runs/loaded")
DECK_NAME = "loaded"

RESULT_TAG = "taprow_loaded"
DONE_TAG = "taprow_done"

# The 20 ns ramp is far slower than any node of the tile or the slice, so the charge is quasi-static.
# A 100 ns ramp gave the same charges as this one within 0.2% at tt, ss and ff.
RAMP_START = 5e-9
RAMP_END = 25e-9
STEP = 20e-12

# Integrate from 1 ns, before the ramp, to 10 ns after it, and run 1 ns longer, because a measure at the
# last time point of the transient may fall outside it.
WINDOW_START = 1e-9
WINDOW_END = 35e-9
STOP = 36e-9

# largest difference between the measured and the intended swing of a line, in volts
SWING_TOLERANCE = 1e-3

# ports that the bench drives on each unit cell, and the inputs among them
CELL_PORTS = {
    "bitcell": ("WL", "BL", "BLB", "VGND", "VPWR"),
    "driver_slice": ("PA", "PB", "EN", "VGND", "VPWR", "ENR", "WL"),
}
CELL_INPUTS = {"bitcell": ("WL", "BL", "BLB"), "driver_slice": ("PA", "PB", "EN")}
SUPPLIES = ("VGND", "VPWR")
WIRE_FIELDS = ("c_ground_per_unit_f", "c_ground_per_um_f", "r_per_unit_ohm", "r_per_um_ohm", "pitch_um")
COUPLING_FIELDS = ("per_unit_f", "per_um_f")

_ERROR = re.compile(r"error|failed", re.IGNORECASE)


class LoadedError(RuntimeError):
    """A device capacitance that could not be measured, or an input that cannot be used."""


@dataclass(frozen=True)
class Figure:
    """One device capacitance: the line, the unit cell that carries it and the swing of the line."""

    key: str
    line: str
    cell: str
    swing: str
    selected: bool = False

    @property
    def label(self) -> str:
        return f"{self.line} selected row" if self.selected else self.line

    def intended_swing(self, vdd: float) -> float:
        return vdd if self.swing == "rise" else -vdd / 2

    def held(self) -> dict:
        """Net of each port of the figure's own instance."""
        nets = {supply: supply for supply in SUPPLIES}
        if self.cell == "bitcell":
            nets.update(WL="low", BL="high", BLB="high")
        else:
            level = "high" if self.selected else "low"
            nets.update(PA=level, PB=level, EN=level, ENR="low", WL=f"{self.key}_out")
        nets[self.line] = f"{self.key}_line"
        return nets

    def describe(self) -> str:
        """The swing and the bias of the other inputs, in words."""
        swing = "0 V to VDD" if self.swing == "rise" else "VDD to VDD/2"
        nets = self.held()
        others = [port for port in CELL_INPUTS[self.cell] if port != self.line]
        words = [swing]
        for level, text in (("low", "0 V"), ("high", "VDD")):
            ports = [port for port in others if nets[port] == level]
            if ports:
                words.append(f"{' and '.join(ports)} at {text}")
        if self.cell == "bitcell":
            words.append("tile storing Q = 0")
        else:
            words.append("selected row" if self.selected else "unselected row")
        return ", ".join(words)


# Give each figure its own instance, and each row gate input a second one with the row selected, so that
# every swing runs in the one transient and none disturbs another. Bitlines are swung as in a read, every
# other line from 0 V to VDD. PA and PB are the row gate inputs that a predecode tap feeds.
FIGURES = (
    Figure("wl", "WL", "bitcell", "rise"),
    Figure("bl", "BL", "bitcell", "read"),
    Figure("blb", "BLB", "bitcell", "read"),
    Figure("en", "EN", "driver_slice", "rise"),
    Figure("pa", "PA", "driver_slice", "rise"),
    Figure("pb", "PB", "driver_slice", "rise"),
    Figure("en_selected", "EN", "driver_slice", "rise", True),
    Figure("pa_selected", "PA", "driver_slice", "rise", True),
    Figure("pb_selected", "PB", "driver_slice", "rise", True),
)

# figures of the row gate inputs that a predecode tap feeds, by predecode half
TAPS = {"PA": "pa", "PB": "pb"}


@dataclass
class CornerRun:
    """Device capacitance of each figure at one corner, and the seconds its ngspice process took."""

    corner: Corner
    capacitance: dict = field(default_factory=dict)
    seconds: float = 0.0
    folder: Path | None = None


def _unloaded_lines() -> list:
    """Lines that carry no device and run through a unit cell with a schematic."""
    return [line for line in LINES if line.device is None and FAMILIES[line.family].unit in CELL_PORTS]


def read_schematics(folder: Path = SCHEMATIC_DIR) -> dict:
    """Path and port order of each unit cell's schematic; a device on an unloaded line fails."""
    cells = {}
    for cell in CELL_PORTS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise LoadedError(f"schematic {path} of {cell} is missing")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LoadedError(f"cannot read schematic {path}: {error}") from None
        cells[cell] = (path, _ports(path, text, cell))

    # check that the lines with no device carry none
    for line in _unloaded_lines():
        cell = FAMILIES[line.family].unit
        path = cells[cell][0]
        for number, statement in statements(path, path.read_text()):
            words = statement.split()
            if words[0][0] not in "xXmM":
                continue
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if line.net.lower() in (node.lower() for node in nodes):
                raise LoadedError(f"{path}:{number}: {words[0]} touches {line.net}, which tile.py lists as carrying "
                                  f"no device, so its device capacitance would be wrong")
    return cells


def _ports(path: Path, text: str, cell: str) -> tuple:
    for number, statement in statements(path, text):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = tuple(word for word in words[2:] if "=" not in word)
            expected = CELL_PORTS[cell]
            if sorted(ports) != sorted(expected):
                raise LoadedError(f"{path}:{number}: {cell} has ports {' '.join(ports)}, but the bench drives "
                                  f"{' '.join(expected)}")
            return ports
    raise LoadedError(f"{path} defines no subcircuit {cell}")


def bench_deck(kit: Kit, corner: Corner, schematics: dict) -> str:
    """One ngspice deck that swings every figure's line through its own meter in one transient."""
    vdd = spice_number(corner.vdd)
    lines = [
        f"* taprow loaded line capacitance at {corner.name}, VDD {corner.vdd:g} V, {corner.temp:g} C",
        f'.lib "{kit.models}" {corner.process}',
    ]
    lines += [f'.include "{Path(path).resolve()}"' for path, _ in schematics.values()]
    lines += [
        f".temp {spice_number(corner.temp)}",
        "",
        "* supplies and held levels",
        f"Vsupply VPWR 0 {vdd}",
        "Vground VGND 0 0",
        f"Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        "",
        "* ramps of the swung lines",
        f"Vrise rise 0 pwl(0 0 {spice_number(RAMP_START)} 0 {spice_number(RAMP_END)} {vdd})",
        f"Vread read 0 pwl(0 {vdd} {spice_number(RAMP_START)} {vdd} {spice_number(RAMP_END)} "
        f"{spice_number(corner.vdd / 2)})",
    ]

    # give each figure a meter and an instance
    for figure in FIGURES:
        nets = figure.held()
        ports = schematics[figure.cell][1]
        lines += [
            "",
            f"* {figure.label}: {figure.describe()}",
            f"Vmeter_{figure.key} {figure.swing} {figure.key}_line 0",
            f"X{figure.key} {' '.join(nets[port] for port in ports)} {figure.cell}",
        ]
        if figure.cell == "bitcell":
            lines.append(f".ic v(x{figure.key}.q)=0 v(x{figure.key}.qb)={vdd}")

    # integrate each meter and print the charge with the line's start and end
    lines += ["", ".control", "set noaskquit", *transient_lines(STEP, STOP)]
    start, stop = spice_number(WINDOW_START), spice_number(WINDOW_END)
    for figure in FIGURES:
        key = figure.key
        lines += [
            f"meas tran charge_{key} integ i(vmeter_{key}) from={start} to={stop}",
            f"meas tran start_{key} find v({key}_line) at={start}",
            f"meas tran end_{key} find v({key}_line) at={stop}",
            f'echo "{RESULT_TAG} {key} $&charge_{key} $&start_{key} $&end_{key}"',
        ]
    lines += [f'echo "{DONE_TAG}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(kit: Kit, corner: Corner, folder, schematic_folder: Path = SCHEMATIC_DIR) -> CornerRun:
    """Measure every figure at one corner in one ngspice process."""
    schematics = read_schematics(schematic_folder)
    folder = prepare_folder(folder, kit.spinit)
    deck = folder / f"{DECK_NAME}.sp"
    deck.write_text(bench_deck(kit, corner, schematics))
    try:
        status, log, seconds = run_deck(deck, TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise LoadedError(f"{deck}: ngspice took longer than {TIME_LIMIT:g} s at {corner.name}, so {_every_figure()} went unmeasured") from None
    capacitance = judge_log(log, corner, deck, status)
    return CornerRun(corner, capacitance, seconds, folder)


def _every_figure() -> str:
    return "every figure (" + ", ".join(figure.label for figure in FIGURES) + ")"


def _named_figures(lines) -> str:
    # name the figures whose measures, meters, lines or instances an error line mentions
    named = []
    for figure in FIGURES:
        key = figure.key
        pattern = re.compile(rf"\b(charge_{key}|start_{key}|end_{key}|vmeter_{key}|{key}_line|x{key})\b",
                             re.IGNORECASE)
        if any(pattern.search(line) for line in lines):
            named.append(figure.label)
    return ", ".join(named) if named else _every_figure()


def judge_log(log: str, corner: Corner, deck, status: int) -> dict:
    """Device capacitance of each figure from one ngspice log; any error, gap or odd value fails."""
    lines = log.splitlines()
    at = corner.name

    # fail on a crash, an exit code or an error line
    errors = [line.strip() for line in lines if _ERROR.search(line)]
    if status < 0:
        raise LoadedError(f"{deck}: ngspice was killed by signal {-status} at {at}, so {_every_figure()} went "
                          f"unmeasured{_quote(errors)}")
    if status != 0:
        raise LoadedError(f"{deck}: ngspice exited with code {status} at {at}, so {_every_figure()} went "
                          f"unmeasured{_quote(errors)}")
    if errors:
        raise LoadedError(f"{deck}: ngspice reports errors at {at} for {_named_figures(errors)}{_quote(errors)}")
    if not any(line.strip() == DONE_TAG for line in lines):
        raise LoadedError(f"{deck}: ngspice stopped before the last figure at {at}")
    try:
        check_points(log, deck, {0: f"the transient at {at}"}, {0: 1})
    except SpiceError as error:
        raise LoadedError(str(error)) from None

    # read one result line a figure
    printed = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != RESULT_TAG:
            continue
        if len(words) < 2:
            raise LoadedError(f"{deck}: garbled result line '{line.strip()}' at {at}")
        if words[1] in printed:
            raise LoadedError(f"{deck}: the result of '{words[1]}' is printed twice at {at}")
        printed[words[1]] = words[2:]

    # turn each charge into a capacitance over the measured swing
    capacitance = {}
    for figure in FIGURES:
        where = f"{deck}: {figure.label} at {at}"
        words = printed.get(figure.key)
        if words is None:
            raise LoadedError(f"{where}: ngspice printed no result")
        if len(words) != 3:
            raise LoadedError(f"{where}: ngspice printed {len(words)} of the 3 values, charge, start and end")
        values = {}
        for name, text in zip(("charge", "start", "end"), words):
            try:
                values[name] = float(text)
            except ValueError:
                raise LoadedError(f"{where}: the {name} is '{text}'") from None
            if not math.isfinite(values[name]):
                raise LoadedError(f"{where}: the {name} is '{text}'")
        swing = values["end"] - values["start"]
        intended = figure.intended_swing(corner.vdd)
        if abs(swing - intended) > SWING_TOLERANCE:
            raise LoadedError(f"{where}: the line moved {swing:.4g} V, not the intended {intended:.4g} V")
        farads = values["charge"] / swing
        if not farads > 0:
            raise LoadedError(f"{where}: a charge of {values['charge']:.4g} C over {swing:.4g} V is not a "
                              f"positive capacitance")
        capacitance[figure.key] = farads
    return capacitance


def _number(path, where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LoadedError(f"{path}: {where} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise LoadedError(f"{path}: {where} is {value!r}, not a positive number")
    return float(value)


def read_extraction(path) -> dict:
    """Wire R, C to ground and couplings of every line from the extraction's JSON."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise LoadedError(f"{path} is missing; run taprow wire extract first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoadedError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise LoadedError(f"{path} is not JSON: {error}") from None
    lines = values.get("lines") if isinstance(values, dict) else None
    if not isinstance(lines, dict):
        raise LoadedError(f"{path} has no \"lines\" object")
    couplings = values.get("couplings")
    if not isinstance(couplings, dict):
        raise LoadedError(f"{path} has no \"couplings\" object")

    # check every coupling that a line names
    coupled = {}
    for coupling in COUPLINGS:
        if not any(coupling.name in line.couplings for line in LINES):
            continue
        entry = couplings.get(coupling.name)
        if not isinstance(entry, dict):
            raise LoadedError(f"{path} lacks coupling {coupling.name}")
        coupled[coupling.name] = {name: _number(path, f"coupling {coupling.name} {name}", entry.get(name))
                                  for name in COUPLING_FIELDS}

    # check every field of every line
    wire = {}
    for line in LINES:
        entry = lines.get(line.name)
        if not isinstance(entry, dict):
            raise LoadedError(f"{path} lacks line {line.name}")
        wire[line.name] = {name: _number(path, f"{line.name} {name}", entry.get(name)) for name in WIRE_FIELDS}
        wire[line.name]["couplings"] = {name: coupled[name] for name in line.couplings}
    return wire


def loaded_results(wire: dict, runs, command: str, commit: dict, extraction) -> dict:
    """The capacitance.json content: C to ground, couplings, device and loaded C of every line at every corner."""
    by_key = {figure.key: figure for figure in FIGURES}
    results = {
        "command": command,
        "commit": commit,
        "extraction": str(extraction),
        "method": "device C is charge over swing from the integrated current of a 0 V meter in series with the "
                  "swung line of one unit, quasi-statically in ngspice; loaded C is the wire C to ground, each "
                  "coupling of the line once, as to a neighbour that stays put, and the device C",
        "corners": {run.corner.name: {"vdd_v": run.corner.vdd, "temp_c": run.corner.temp} for run in runs},
        "lines": {},
    }

    # add C to ground, couplings and device C of each line
    for line in LINES:
        extracted = wire[line.name]
        figure = by_key[line.device] if line.device else None
        coupling = sum(entry["per_unit_f"] for entry in extracted["couplings"].values())
        coupling_per_um = sum(entry["per_um_f"] for entry in extracted["couplings"].values())
        entry = {
            "load": line.load,
            "swing": figure.describe() if figure else "none, no device counted on the line",
            "pitch_um": extracted["pitch_um"],
            "r_per_unit_ohm": extracted["r_per_unit_ohm"],
            "r_per_um_ohm": extracted["r_per_um_ohm"],
            "c_ground_per_unit_f": extracted["c_ground_per_unit_f"],
            "c_ground_per_um_f": extracted["c_ground_per_um_f"],
            "couplings": {name: values["per_unit_f"] for name, values in extracted["couplings"].items()},
            "c_coupling_per_unit_f": coupling,
            "c_coupling_per_um_f": coupling_per_um,
            "corners": {},
        }
        for run in runs:
            device = run.capacitance[figure.key] if figure else 0.0
            per_um = device / extracted["pitch_um"]
            entry["corners"][run.corner.name] = {
                "c_device_per_unit_f": device,
                "c_loaded_per_unit_f": extracted["c_ground_per_unit_f"] + coupling + device,
                "c_device_per_um_f": per_um,
                "c_loaded_per_um_f": extracted["c_ground_per_um_f"] + coupling_per_um + per_um,
            }
        results["lines"][line.name] = entry

    # report the row gate input of a predecode tap apart, because a line's taps depend on the array size
    results["taps"] = {
        "about": "device C of the row gate input that one predecode tap feeds, unselected row",
        "lines": {
            half: {
                "swing": by_key[key].describe(),
                "corners": {run.corner.name: {"c_device_f": run.capacitance[key]} for run in runs},
            }
            for half, key in TAPS.items()
        },
    }

    # report the selected row apart, because no loaded C uses it
    results["selected_row"] = {
        "about": "device C of a row gate input with the other two inputs high, reported only",
        "lines": {
            figure.line: {
                "swing": figure.describe(),
                "corners": {run.corner.name: {"c_device_per_unit_f": run.capacitance[figure.key]} for run in runs},
            }
            for figure in FIGURES if figure.selected
        },
    }
    return results


def write_results(path, results: dict) -> Path:
    """Write the JSON whole, replacing an earlier file only at the end."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(json.dumps(results, indent=2) + "\n")
    os.replace(partial, path)
    return path


def measure_loaded(extraction=DEFAULT_EXTRACTION, out=DEFAULT_OUT, corners=DEFAULT_CORNERS, runs=DEFAULT_RUNS,
                   command: str = "", schematic_folder: Path = SCHEMATIC_DIR, progress=None) -> dict:
    """Measure the device C of every line at each corner and write wire, device and loaded C."""
    progress = progress or _say
    chosen = [named_corner(name) for name in corners]
    if not chosen:
        raise LoadedError("no corner given")
    if len({each.name for each in chosen}) != len(chosen):
        raise LoadedError(f"a corner is named twice in {' '.join(corners)}")

    # check every input before the first ngspice run
    wire = read_extraction(extraction)
    read_schematics(schematic_folder)
    commit = commit_state()
    kit = open_kit()
    progress(f"wire loaded: {len(FIGURES)} figures a corner at {', '.join(each.name for each in chosen)}, "
             f"one ngspice process a corner")

    # run each corner in its own folder
    results = []
    for each in chosen:
        result = run_corner(kit, each, Path(runs) / each.name, schematic_folder)
        progress(f"{each.name}: {len(FIGURES)} figures measured in {result.seconds:.1f} s")
        results.append(result)

    written = loaded_results(wire, results, command, commit, extraction)
    write_results(out, written)
    progress(format_results(written))
    progress(f"wrote {out}")
    return written


def _say(line: str):
    print(line, flush=True)


def _table(heads, rows) -> list:
    widths = [max(len(row[column]) for row in [heads] + rows) for column in range(len(heads))]
    text = []
    for row in [heads] + rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        text.append("  ".join(cells).rstrip())
    return text


def format_results(results: dict) -> str:
    """Tables of C to ground, coupling, device and loaded C of each line by corner, in fF a unit, the taps,
    and the swing of each figure."""
    names = list(results["corners"])
    heads = ["line", "ground", "coupling"]
    for name in names:
        heads += [f"{name} device", f"{name} loaded"]
    rows = []
    for line, entry in results["lines"].items():
        row = [line, f"{entry['c_ground_per_unit_f'] * 1e15:.3f}", f"{entry['c_coupling_per_unit_f'] * 1e15:.3f}"]
        for name in names:
            values = entry["corners"][name]
            row += [f"{values['c_device_per_unit_f'] * 1e15:.3f}", f"{values['c_loaded_per_unit_f'] * 1e15:.3f}"]
        rows.append(row)
    text = ["capacitance a unit (fF)"] + _table(heads, rows)

    # add the taps and the selected row, which are reported apart
    taps = results["taps"]["lines"]
    rows = [[half] + [f"{entry['corners'][name]['c_device_f'] * 1e15:.3f}" for name in names]
            for half, entry in taps.items()]
    text += ["", "row gate input of one predecode tap (fF)"] + _table(["line"] + names, rows)
    selected = results["selected_row"]["lines"]
    rows = [[line] + [f"{entry['corners'][name]['c_device_per_unit_f'] * 1e15:.3f}" for name in names]
            for line, entry in selected.items()]
    text += ["", "device capacitance a unit with the other two inputs high, selected row, reported only (fF)"]
    text += _table(["line"] + names, rows)

    # name the swing of each figure
    text += ["", "swing of each figure"]
    width = max(len(line) for line in results["lines"]) + len(" selected row")
    for line, entry in results["lines"].items():
        text.append(f"  {line.ljust(width)}  {entry['swing']}")
    for half, entry in taps.items():
        text.append(f"  {(half + ' tap').ljust(width)}  {entry['swing']}")
    for line, entry in selected.items():
        text.append(f"  {(line + ' selected row').ljust(width)}  {entry['swing']}")
    return "\n".join(text)


def _command(args) -> int:
    measure_loaded(Path(args.extraction), Path(args.out), args.corners, Path(args.runs), command=args.command_line)
    return 0


def add_command(commands):
    """Add `taprow wire loaded`."""
    loaded = commands.add_parser(
        "loaded", help="measure the device C that one unit puts on each line and write the loaded C",
        description="Swings each array line of one bitcell tile or one wordline-driver row slice in ngspice, one "
                    "process a corner, and takes the device capacitance as charge over swing. It adds that to "
                    "the wire C of the extraction and writes wire, device and loaded C of every line. It fails "
                    "on any ngspice error and on any missing or failed measurement.")
    loaded.add_argument("--extraction", default=str(DEFAULT_EXTRACTION),
                        help=f"wire R and C of each line (default {DEFAULT_EXTRACTION})")
    loaded.add_argument("--out", default=str(DEFAULT_OUT), help=f"JSON to write (default {DEFAULT_OUT})")
    loaded.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS), metavar="CORNER",
                        help="corners to simulate (default tt ss ff)")
    loaded.add_argument("--runs", default=str(DEFAULT_RUNS),
                        help="folder of the run folders, one folder a corner inside it")
    loaded.set_defaults(handler=_command)

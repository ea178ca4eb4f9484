"""Magic extraction of the strips and the per-unit fit."""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..spice.runner import run_logged
from ..spice.statements import StatementError, statements
from .tile import COUPLINGS, FAMILIES, LINES, ROOT, STRIP_LENGTHS, commit_state, read_pitch, strip_cells, strip_name

EXTRACT_SCRIPT = ROOT / "layout" / "extract.tcl"
DEFAULT_LAYOUT = Path("build/layout")
DEFAULT_EXTRACT = Path("build/wire/extract")
DEFAULT_OUT = Path("build/wire/extraction.json")
LOG_NAME = "extract.log"

# netlists of a cell: resistor networks and capacitance, and capacitance alone
NETLIST_SUFFIXES = (".spice", ".c.spice", ".ext")

TIME_LIMIT = 600.0  # seconds for one Magic run over every strip
VERSION_TIME_LIMIT = 60.0  # seconds for `magic --version`

# Judge the largest fit residual against the line's own part at 16 units, the slope times 16, because the
# end effect can be most of a short metal line's total and would hide a wrong strip.
RESIDUAL_LIMIT = 0.01
FEWEST_LENGTHS = 3

# log lines quoted in a message
QUOTED = 10

# SPICE scale suffixes that Magic and hand-made cases use
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ExtractionError(RuntimeError):
    """A Magic run or a netlist that gives no usable line values."""


class NetlistError(ExtractionError):
    """A netlist that cannot be read."""


class FitError(ExtractionError):
    """Values that do not grow in a straight line with the strip length."""


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str
    line: int


@dataclass(frozen=True)
class Element:
    """A resistor or capacitor between two nodes; value in ohms or farads."""

    name: str
    first: str
    second: str
    value: float
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass(frozen=True)
class Fit:
    """value = slope * length + intercept, and how far the values stray from it."""

    slope: float
    intercept: float
    residual: float
    residual_ratio: float
    limit: float


def parse_value(text: str) -> float:
    match = _VALUE.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


# Netlist reading

def read_netlist(path) -> Netlist:
    """Read one flat subcircuit as ext2spice writes it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing; extract the strip with `taprow wire extract` first") from None

    netlist = None
    ended = False
    try:
        lines = list(statements(path, text))
    except StatementError as error:
        raise NetlistError(str(error)) from None
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()

        # check the subcircuit frame
        if ended:
            raise NetlistError(f"{where}: '{words[0]}' after .ends")
        if keyword == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{where}: a second .subckt; one subcircuit a file is expected")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a cell name")
            netlist = Netlist(path, words[1], tuple(words[2:]))
            continue
        if netlist is None:
            raise NetlistError(f"{where}: '{words[0]}' before .subckt")
        if keyword == ".ends":
            ended = True
            continue

        # read the element
        kind = keyword[0]
        try:
            if kind == "x":
                netlist.devices.append(_device(words, number))
            elif kind == "r":
                netlist.resistors.append(_element(words, number))
            elif kind == "c":
                netlist.capacitors.append(_element(words, number))
            else:
                raise ValueError(f"unexpected line '{' '.join(words)}'")
        except ValueError as error:
            raise NetlistError(f"{where}: {error}") from None

    if netlist is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not ended:
        raise NetlistError(f"{path}: no .ends line; the file is truncated")
    return netlist


def _device(words, number) -> Device:
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 5:
        raise ValueError(f"device {words[0]} needs four terminals and a model, found '{' '.join(words)}'")
    for word in words[1:]:
        if "=" in word:
            _, value = word.split("=", 1)
            parse_value(value)
    return Device(words[0], tuple(positional[:4]), positional[-1], number)


def _element(words, number) -> Element:
    if len(words) != 4:
        raise ValueError(f"{words[0]} needs two nodes and a value, found '{' '.join(words)}'")
    return Element(words[0], words[1], words[2], parse_value(words[3]), number)


# Line values

def on_net(node: str, net: str) -> bool:
    return node == net or node.startswith(net + ".")


def _check_port(netlist: Netlist, net: str):
    if net not in netlist.ports:
        raise ExtractionError(f"{netlist.path}: {net} is not a port of {netlist.cell} "
                              f"(ports {' '.join(netlist.ports)})")


def terminal_resistances(netlist: Netlist, net: str) -> dict:
    """Effective resistance from the port node to each device terminal of the net."""
    _check_port(netlist, net)

    # gather the terminals and the resistors of the net
    terminals = sorted({node for device in netlist.devices for node in device.terminals if on_net(node, net)})
    if not terminals:
        raise ExtractionError(f"{netlist.path}: {net} has no device terminal")
    resistors = []
    for resistor in netlist.resistors:
        ends = on_net(resistor.first, net), on_net(resistor.second, net)
        if ends == (False, False):
            continue
        if not all(ends):
            raise ExtractionError(f"{netlist.path}:{resistor.line}: {resistor.name} joins {resistor.first} "
                                  f"to {resistor.second}, which are on different nets")
        if resistor.value <= 0:
            raise ExtractionError(f"{netlist.path}:{resistor.line}: {resistor.name} of {net} is "
                                  f"{resistor.value:g} ohm; a resistance must be positive")
        resistors.append(resistor)
    if not resistors:
        raise ExtractionError(f"{netlist.path}: {net} has no resistor network; Magic gave it none")

    # find the nodes that resistors join to the port
    neighbours = {}
    for resistor in resistors:
        neighbours.setdefault(resistor.first, set()).add(resistor.second)
        neighbours.setdefault(resistor.second, set()).add(resistor.first)
    reached = {net}
    waiting = [net]
    while waiting:
        for node in neighbours.get(waiting.pop(), ()):
            if node not in reached:
                reached.add(node)
                waiting.append(node)
    open_ends = [node for node in terminals if node not in reached]
    if open_ends:
        raise ExtractionError(f"{netlist.path}: open line, {', '.join(open_ends)} of {net} is not connected "
                              f"to the port {net} through resistors")

    # solve the conductance matrix with the port as reference
    values = {node: 0.0 for node in terminals if node == net}
    nodes = sorted(reached - {net})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for resistor in resistors:
        if resistor.first not in reached:
            continue
        conductance = 1.0 / resistor.value
        for node, other in ((resistor.first, resistor.second), (resistor.second, resistor.first)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance

    # inject one ampere at each terminal in turn; its own voltage is its effective resistance
    far = [node for node in terminals if node != net]
    if far:
        sources = np.zeros((len(nodes), len(far)))
        for column, node in enumerate(far):
            sources[index[node], column] = 1.0
        voltages = np.linalg.solve(matrix, sources)
        for column, node in enumerate(far):
            values[node] = float(voltages[index[node], column])
    return dict(sorted(values.items()))


def line_resistance(netlist: Netlist, net: str) -> float:
    """Resistance from the port to the far end of the line, the terminal that is hardest to reach."""
    return max(terminal_resistances(netlist, net).values())


def line_capacitance(netlist: Netlist, net: str, exclude=()) -> float:
    """Wire capacitance of the net to everything but the nets in exclude, devices left out.

    Each net in exclude must be a port, so that a misspelt neighbour cannot leave its coupling in.
    """
    _check_port(netlist, net)
    for other in exclude:
        _check_port(netlist, other)
        if other == net:
            raise ExtractionError(f"{netlist.path}: {net} cannot be kept apart from itself")
    total = 0.0
    for capacitor in netlist.capacitors:
        first, second = on_net(capacitor.first, net), on_net(capacitor.second, net)
        if first == second:
            continue
        far = capacitor.second if first else capacitor.first
        if any(on_net(far, other) for other in exclude):
            continue
        total += capacitor.value
    return float(total)


def read_couplings(path) -> dict:
    """Net-to-net coupling of a Magic .ext file, in farads, keyed by the pair of net names.

    The netlist that ext2spice writes rounds each capacitor to the attofarad, which hides
    couplings below 1 aF a strip, so couplings are read from Magic's own record instead.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing; run the extraction first") from None
    if not re.search(r"^tech\s", text, re.MULTILINE):
        raise NetlistError(f"{path}: no tech line, so this is not a Magic .ext file")

    # sum cap lines, given in attofarads
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("cap "):
            continue
        match = re.fullmatch(r'cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*', line)
        if not match:
            raise NetlistError(f"{path}:{number}: cannot read the cap line '{line}'")
        first, second, value = match.groups()
        try:
            farads = float(value) * 1e-18
        except ValueError:
            raise NetlistError(f"{path}:{number}: '{value}' is not a number") from None
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + farads
    return couplings


def ext_coupling(path, net: str, other: str) -> float:
    """Coupling between two nets from a Magic .ext file; both nets must appear in it."""
    couplings = read_couplings(path)
    nets = {name for pair in couplings for name in pair}
    for name in (net, other):
        if name not in nets:
            raise NetlistError(f"{path}: net {name} has no coupling record")
    return couplings.get(frozenset((net, other)), 0.0)


# Fit

def fit(lengths, values, name: str = "values") -> Fit:
    """Least-squares straight line over the strip lengths; fails when a value strays over the limit."""
    lengths = np.asarray(lengths, dtype=float)
    values = np.asarray(values, dtype=float)
    if lengths.shape != values.shape or lengths.ndim != 1:
        raise FitError(f"{name}: {lengths.size} lengths and {values.size} values")
    if len(set(lengths.tolist())) < FEWEST_LENGTHS:
        raise FitError(f"{name}: a fit needs at least {FEWEST_LENGTHS} distinct lengths, "
                       f"got {sorted(set(lengths.tolist()))}")

    # fit value = slope * length + intercept
    design = np.column_stack([lengths, np.ones_like(lengths)])
    (slope, intercept), *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = float(np.max(np.abs(design @ np.array([slope, intercept]) - values)))

    # judge the residual against the line's own part at the longest strip
    longest = float(lengths.max())
    own = abs(float(slope)) * longest
    limit = RESIDUAL_LIMIT * own
    if residual > limit:
        raise FitError(f"{name}: fit residual {residual:.4g} is over the limit {limit:.4g}, "
                       f"{RESIDUAL_LIMIT:.0%} of the line's own part at {longest:g} units, "
                       f"{longest:g} times the slope {float(slope):.4g}")
    return Fit(float(slope), float(intercept), residual, residual / own if own else 0.0, limit)


def _family_netlists(extract_dir: Path, family: str, suffix: str = ".spice") -> list:
    netlists = []
    for length in STRIP_LENGTHS:
        name = strip_name(family, length)
        netlist = read_netlist(extract_dir / f"{name}{suffix}")
        if netlist.cell != name:
            raise NetlistError(f"{netlist.path}: holds {netlist.cell}, not {name}")
        netlists.append(netlist)
    return netlists


def extract_lines(extract_dir, layout_dir, report=None) -> dict:
    """Per-unit and per-micron R and C of every line, every coupling and the dummy pitch, from the strips."""
    extract_dir = Path(extract_dir)
    pitch = read_pitch(layout_dir)
    say = report or (lambda text: None)
    families = {line.family for line in LINES} | {coupling.family for coupling in COUPLINGS}
    netlists = {family: _family_netlists(extract_dir, family) for family in families}
    capacitance_netlists = {family: _family_netlists(extract_dir, family, ".c.spice") for family in families}

    # fit R and C to ground of each line, its couplings kept apart
    lines = {}
    for line in LINES:
        family = FAMILIES[line.family]
        strips = netlists[line.family]
        partners = line.partners()
        resistance = [line_resistance(netlist, line.net) for netlist in strips]
        capacitance = [line_capacitance(netlist, line.net, partners) for netlist in capacitance_netlists[line.family]]
        r_fit = fit(STRIP_LENGTHS, resistance, f"{line.name} resistance")
        c_fit = fit(STRIP_LENGTHS, capacitance, f"{line.name} capacitance")
        unit_pitch = float(pitch[family.pitch])
        lines[line.name] = {
            "family": line.family,
            "net": line.net,
            "strips": [netlist.cell for netlist in strips],
            "lengths": list(STRIP_LENGTHS),
            "pitch_um": unit_pitch,
            "couplings": list(line.couplings),
            "c_ground_leaves_out": list(partners),
            "resistance_ohm": resistance,
            "capacitance_f": capacitance,
            "r_per_unit_ohm": r_fit.slope,
            "r_end_ohm": r_fit.intercept,
            "r_end_kind": line.r_end.kind,
            "r_end_about": line.r_end.about,
            "r_residual_ohm": r_fit.residual,
            "r_residual_ratio": r_fit.residual_ratio,
            "c_ground_per_unit_f": c_fit.slope,
            "c_end_f": c_fit.intercept,
            "c_end_kind": line.c_end.kind,
            "c_end_about": line.c_end.about,
            "c_residual_f": c_fit.residual,
            "c_residual_ratio": c_fit.residual_ratio,
            "r_per_um_ohm": r_fit.slope / unit_pitch,
            "c_ground_per_um_f": c_fit.slope / unit_pitch,
        }
        say(f"{line.name:17} {line.family:8} R {r_fit.slope:9.3f} ohm/unit (residual {r_fit.residual_ratio:.4%})  "
            f"C to ground {c_fit.slope * 1e15:8.4f} fF/unit (residual {c_fit.residual_ratio:.4%})")

    # fit each coupling
    couplings = {}
    for coupling in COUPLINGS:
        strips = netlists[coupling.family]
        values = [ext_coupling(extract_dir / f"{netlist.cell}.ext", coupling.net, coupling.other)
                  for netlist in strips]
        c_fit = fit(STRIP_LENGTHS, values, f"{coupling.name} coupling")
        unit_pitch = float(pitch[FAMILIES[coupling.family].pitch])
        couplings[coupling.name] = {
            "family": coupling.family,
            "nets": [coupling.net, coupling.other],
            "about": coupling.about,
            "strips": [netlist.cell for netlist in strips],
            "lengths": list(STRIP_LENGTHS),
            "capacitance_f": values,
            "per_unit_f": c_fit.slope,
            "end_f": c_fit.intercept,
            "residual_f": c_fit.residual,
            "residual_ratio": c_fit.residual_ratio,
            "per_um_f": c_fit.slope / unit_pitch,
        }
        say(f"{coupling.name:17} {coupling.family:8} coupling {c_fit.slope * 1e18:9.4g} aF/unit "
            f"(residual {c_fit.residual_ratio:.4%})")

    dummy = dummy_pitch(lines)
    say(f"dummy pitch: R {dummy['r_ohm']:.1f} ohm, C to ground {dummy['c_ground_f'] * 1e15:.4f} fF")
    return {"pitch_um": pitch, "lines": lines, "couplings": couplings, "dummy_pitch": dummy}


def dummy_pitch(lines: dict) -> dict:
    """R and C to ground of the wordline across the dummy pitch: the row strips' end values with it and without."""
    with_dummy, bare = lines["WL"], lines["WL bare"]
    return {
        "about": "end value of the WL fit over the row strips that start with the dummy pitch, less the end value "
                 "over the same strips without it",
        "r_ohm": with_dummy["r_end_ohm"] - bare["r_end_ohm"],
        "c_ground_f": with_dummy["c_end_f"] - bare["c_end_f"],
    }


def write_result(result: dict, path) -> Path:
    """Write the result as JSON, replacing the file only once it is whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(result, indent=2) + "\n")
    partial.replace(path)
    return path


# Magic

def _magic() -> str:
    program = shutil.which("magic")
    if program is None:
        raise ExtractionError("magic is not on PATH")
    return program


def _magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    return path


def run_magic(cells, layout_dir, out_dir) -> list:
    """Extract each cell with layout/extract.tcl into out_dir/CELL.spice and keep Magic's log beside them."""
    cells = list(cells)
    layout_dir = Path(layout_dir).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    log_path = out_dir / LOG_NAME
    command = [_magic(), "-dnull", "-noconsole", "-rcfile", str(_magicrc()), str(EXTRACT_SCRIPT)]
    env = {**os.environ, "LAYOUT_DIR": str(layout_dir), "EXTRACT_OUT": str(out_dir),
           "EXTRACT_CELLS": " ".join(cells)}

    # remove old netlists so that a stale one cannot pass for a new one
    for cell in cells:
        for suffix in NETLIST_SUFFIXES:
            (out_dir / f"{cell}{suffix}").unlink(missing_ok=True)

    # run Magic, stopped whole at the time limit
    try:
        status, log, _ = run_logged(command, ROOT, log_path, TIME_LIMIT, env)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic took longer than {TIME_LIMIT:g} s extracting {len(cells)} cells; "
                              f"see {log_path}") from None

    # judge the exit, the log and the netlists
    if status != 0:
        how = f"was killed by signal {-status}" if status < 0 else f"exited with code {status}"
        quoted = "\n".join("  " + text for text in log.strip().splitlines()[-QUOTED:])
        raise ExtractionError(f"Magic {how}; the end of {log_path}:\n{quoted}")
    written = set(re.findall(r"^extract: (\S+) written$", log, re.MULTILINE))
    paths = []
    for cell in cells:
        if cell not in written:
            raise ExtractionError(f"{log_path} has no 'extract: {cell} written' line")
        for suffix in NETLIST_SUFFIXES:
            path = out_dir / f"{cell}{suffix}"
            if not path.is_file():
                raise ExtractionError(f"Magic reported {cell} written but {path} is missing")
        paths.append(out_dir / f"{cell}.spice")
    return paths


def magic_version() -> str:
    try:
        result = subprocess.run([_magic(), "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=VERSION_TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"`magic --version` took longer than {VERSION_TIME_LIMIT:g} s") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise ExtractionError(f"`magic --version` gave no version (exit code {result.returncode})")
    return version


# Command

def _extract(args) -> int:
    layout = Path(args.layout)
    extract = Path(args.extract)
    cells = strip_cells()
    if args.skip_magic:
        print(f"reading the netlists already in {extract}")
    else:
        print(f"extracting {len(cells)} strips from {layout} with Magic into {extract}")
        run_magic(cells, layout, extract)
    lines = extract_lines(extract, layout, report=print)
    result = {"command": args.command_line, "commit": commit_state(), "magic": magic_version(), **lines}
    print(f"written {write_result(result, args.out)}")
    return 0


def add_command(commands):
    """Add `taprow wire extract`."""
    parser = commands.add_parser(
        "extract", help="extract the strips with Magic and fit per-unit R and C of each line",
        description="Runs layout/extract.tcl on every strip, reads the resistance and capacitance of each array "
                    "line from the netlists, and fits value = per-unit value * length + end effect over the "
                    f"strip lengths. A fit whose largest residual is over {RESIDUAL_LIMIT:.0%} of the line's own part at "
                    "16 units (16 times the slope) fails the command, and nothing is written then.")
    parser.add_argument("--layout", default=str(DEFAULT_LAYOUT),
                        help=f"folder of CELL.mag and pitch.json (default {DEFAULT_LAYOUT})")
    parser.add_argument("--extract", default=str(DEFAULT_EXTRACT),
                        help=f"folder of the extracted CELL.spice and Magic's log (default {DEFAULT_EXTRACT})")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help=f"JSON to write (default {DEFAULT_OUT})")
    parser.add_argument("--skip-magic", action="store_true", help="read the netlists already in --extract")
    parser.set_defaults(handler=_extract)

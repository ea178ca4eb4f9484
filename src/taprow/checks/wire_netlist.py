"""Wire playback in the macro netlist."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..macro.bench import (BENCH_STEP_S, BenchError, Timing, cost_plan, crossings, read_waves, run_plan,
                           wave_file, wave_vectors, write_form)
from ..macro.hold import INSTANCE
from ..macro.netlist import MacroError, Size
from ..spice.runner import Circuit, Point, SpiceError, load_bench, run_batch, spice_number
from ..wire.delay import Coefficients, DelayError, Ladder
from ..wire.line import rendered_ladder
from ..wire.report import positive, read_json
from .playback import Comparison, PlaybackError

DEFAULT_RUNS = Path("build/runs/wire_netlist")
DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_CAPACITANCE = Path("build/wire/capacitance.json")

WORDLINE_BENCH = "wire_wordline_driver"
BITLINE_BENCH = "wire_bitline_driver"

# Time the bitline of column 0, whose BL couples to the dummy pair on VPWR. That neighbour stays put, as
# the loaded C assumes of every coupling.
BITLINE_COLUMN = 0

# Each driver is fitted on the bare extracted line at two lengths that no netlist here has, in units:
# columns of the wordline and rows of the bitline.
FIT_UNITS = {"WL": (6, 12), "BL": (24, 96)}

# The netlist and the driver decks step at 1 ps, because a wordline delay of 50 ps read at the bench's
# 10 ps step is 0.4 ps off.
NETLIST_STEP_S = 1e-12
DRIVER_STEP_S = 1e-12

# A driver deck runs on past its input's crossing for this many times the netlist's delay of its line,
# scaled up by the bare line's C over the netlist line's, about twice what the longer bare line needs.
STOP_DELAYS = 4.0

# The input crossing of a driver deck must fall within this of the netlist's, because the deck plays
# the netlist's own samples back.
PLAYBACK_TOLERANCE_S = 1e-14

# The netlist writes each R and C to six digits.
NETLIST_TOLERANCE = 1e-5

# wave pairs on one line of a PWL source
PAIRS_A_LINE = 4

RAILS = ("VPWR", "VGND", "VPB", "VNB")

# probe and direction (+1 rising, -1 falling) of the start and end of each line's delay
EDGES = {
    "WL": (("driver input", -1), ("far wordline", 1)),
    "BL": (("cell wordline", 1), ("bitline", -1)),
}


class NetlistPlaybackError(PlaybackError):
    """A netlist run, a driver deck or a fit that gives no usable delay."""


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetlistPlaybackError(f"{name} is not a finite number: {value!r}")
    return float(value)


# driver fit

@dataclass(frozen=True)
class Fit:
    """A driver's delays through two loads of C1 and C2, whose own form at no driver R is W1 and W2, and the
    driver t0 + b R_D C that makes t = t0 + W + b R_D C hold at both."""

    c1_f: float
    c2_f: float
    w1_s: float
    w2_s: float
    t1_s: float
    t2_s: float
    b: float
    t0_s: float
    r_driver_ohm: float


def fit_driver(c1_f: float, c2_f: float, t1_s: float, t2_s: float, coefficients: Coefficients, w1_s: float = 0.0,
               w2_s: float = 0.0) -> Fit:
    """The driver's t0 and R_D through two loads and their delays, with b from the coefficients. A load's W is
    its ladder's Sakurai form with no driver R, and 0 for a lumped C. Loads that do not rise from a positive C1,
    or a delay less the load's form that does not grow with the load, fail."""
    c1_f, c2_f = _finite("load C1", c1_f), _finite("load C2", c2_f)
    t1_s, t2_s = _finite("delay into C1", t1_s), _finite("delay into C2", t2_s)
    w1_s, w2_s = _finite("form of load 1", w1_s), _finite("form of load 2", w2_s)
    if not 0 < c1_f < c2_f:
        raise NetlistPlaybackError(f"the loads must rise from a positive C1 to C2, not {c1_f!r} F to {c2_f!r} F")
    r_driver = ((t2_s - w2_s) - (t1_s - w1_s)) / (coefficients.b * (c2_f - c1_f))
    if not (math.isfinite(r_driver) and r_driver > 0):
        raise NetlistPlaybackError(f"the delay less the load's form goes from {t1_s - w1_s!r} s into {c1_f!r} F to "
                                   f"{t2_s - w2_s!r} s into {c2_f!r} F, and a driver's delay must grow with its load")
    t0_s = t1_s - w1_s - coefficients.b * r_driver * c1_f
    return Fit(c1_f, c2_f, w1_s, w2_s, t1_s, t2_s, coefficients.b, t0_s, r_driver)


# extracted lines

def _dig(path, result: dict, keys: tuple) -> float:
    return positive(path, result, keys, NetlistPlaybackError)


@dataclass(frozen=True)
class Lines:
    """The extracted values that the two lines' ladders take, at one corner."""

    wl_r_unit: float
    wl_c_unit: float
    wl_c_ground: float
    wl_start: tuple
    bl_r_unit: float
    bl_c_unit: float
    bl_cell_c: float
    bl_contact_ohm: float

    def wordline(self, columns: int) -> Ladder:
        """The wordline from its inverter's output: the driver contact, the dummy pitch, then a unit a column."""
        return Ladder("WL", self.wl_r_unit, self.wl_c_unit, columns, self.wl_start)

    def bitline(self, rows: int) -> Ladder:
        """The bitline from the far row's cell to row 0's end: the cell's own unit with its wire C and coupling
        alone, because the cell's access drain is in the driver, then a unit a row.

        The contact from the cell into the line is the driver's too. The segment of row 0 from its node to
        the sense stage is left out, which moves the form by b times 2.4 ohm times the periphery's C, about
        0.01 ps.
        """
        return Ladder("BL", self.bl_r_unit, self.bl_c_unit, rows - 1, ((0.0, self.bl_cell_c),))


def read_lines(corner: str, extraction=DEFAULT_EXTRACTION, capacitance=DEFAULT_CAPACITANCE) -> Lines:
    """Per-unit R, loaded C and end values of WL and BL from the two results of make wire."""
    wire = read_json(Path(extraction), NetlistPlaybackError)
    loaded = read_json(Path(capacitance), NetlistPlaybackError)
    bl_loaded = _dig(capacitance, loaded, ("lines", "BL", "corners", corner, "c_loaded_per_unit_f"))
    bl_device = _dig(capacitance, loaded, ("lines", "BL", "corners", corner, "c_device_per_unit_f"))
    if not bl_device < bl_loaded:
        raise NetlistPlaybackError(f"{capacitance}: BL's device C {bl_device!r} F is not below its loaded C "
                                   f"{bl_loaded!r} F")
    return Lines(
        _dig(extraction, wire, ("lines", "WL", "r_per_unit_ohm")),
        _dig(capacitance, loaded, ("lines", "WL", "corners", corner, "c_loaded_per_unit_f")),
        _dig(extraction, wire, ("lines", "WL", "c_ground_per_unit_f")),
        ((_dig(extraction, wire, ("lines", "WL bare", "r_end_ohm")),
          _dig(extraction, wire, ("lines", "WL bare", "c_end_f"))),
         (_dig(extraction, wire, ("dummy_pitch", "r_ohm")), _dig(extraction, wire, ("dummy_pitch", "c_ground_f")))),
        _dig(extraction, wire, ("lines", "BL", "r_per_unit_ohm")),
        bl_loaded,
        bl_loaded - bl_device,
        _dig(extraction, wire, ("lines", "BL", "r_end_ohm")),
    )


# rendered netlist

@dataclass
class NetlistText:
    """A compact macro netlist read into its option lines, its model cards by name, and the element lines
    of each subcircuit by subcircuit and element name, all in lower case."""

    options: list
    cards: dict
    elements: dict


def read_netlist(text: str) -> NetlistText:
    """Split a compact netlist into options, cards and subcircuit elements."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistPlaybackError("a continuation line opens the netlist")
            statements[-1].append(line)
        else:
            statements.append([line])
    options, cards, elements, current = [], {}, {}, None
    for raw in statements:
        words = " ".join(part.strip().lstrip("+") for part in raw).split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            elements[current] = {}
        elif head == ".ends":
            current = None
        elif current is not None:
            elements[current][head] = words
        elif head.startswith(".option"):
            options.append(raw[0].strip())
        elif head == ".model":
            cards[words[1].lower()] = "\n".join(raw)
    if not options:
        raise NetlistPlaybackError("the netlist sets no options, and the compact form sets its scale")
    return NetlistText(options, cards, elements)


def device_lines(netlist: NetlistText, subckt: str, names: list, nodes: dict) -> tuple[list, list]:
    """The netlist's lines of the named transistors of one subcircuit with their nodes renamed, and the
    cards they use. A missing device, or a node that neither NODES nor the rails name, fails."""
    body = netlist.elements.get(subckt.lower())
    if body is None:
        raise NetlistPlaybackError(f"the netlist has no subcircuit {subckt}")
    renames = {node.lower(): name for node, name in nodes.items()}
    lines, cards = [], []
    for name in names:
        words = body.get(name.lower())
        if words is None or words[0][0] not in "mM":
            raise NetlistPlaybackError(f"subcircuit {subckt} has no transistor {name}")
        renamed = []
        for node in words[1:5]:
            if node.lower() in renames:
                renamed.append(renames[node.lower()])
            elif node.upper() in RAILS:
                renamed.append(node.upper())
            else:
                raise NetlistPlaybackError(f"{subckt}: {name} touches {node}, which the driver deck does not have")
        card = words[5].lower()
        if card not in netlist.cards:
            raise NetlistPlaybackError(f"{subckt}: {name} uses card {words[5]}, which the netlist does not hold")
        if card not in cards:
            cards.append(card)
        lines.append(" ".join([words[0]] + renamed + words[5:]))
    return lines, cards


def _element(netlist: NetlistText, subckt: str, name: str, nodes: tuple) -> float:
    body = netlist.elements.get(subckt.lower(), {})
    words = body.get(name.lower())
    if words is None or len(words) != 4:
        raise NetlistPlaybackError(f"subcircuit {subckt} has no element {name} of two nodes and a value")
    if [word.lower() for word in words[1:3]] != [node.lower() for node in nodes]:
        raise NetlistPlaybackError(f"{subckt}: {name} runs from {words[1]} to {words[2]}, not from {nodes[0]} to "
                                   f"{nodes[1]}")
    try:
        return float(words[3])
    except ValueError:
        raise NetlistPlaybackError(f"{subckt}: {name} has the value {words[3]}, not a number") from None


def _same(found: float, wanted: float, what: str):
    if not abs(found - wanted) <= NETLIST_TOLERANCE * abs(wanted):
        raise NetlistPlaybackError(f"the netlist's {what} is {found!r}, and the ladder's {wanted!r}")


def _gates(netlist: NetlistText, subckt: str, node: str) -> int:
    return sum(1 for words in netlist.elements.get(subckt.lower(), {}).values()
               if words[0][0] in "mM" and words[2].lower() == node.lower())


def column_subckt(column: int) -> str:
    return "bitcell_column_first" if column == 0 else "bitcell_column"


def check_wordline(netlist: NetlistText, ladder: Ladder, row: int, width: int, c_ground: float):
    """Hold the netlist's path from the wordline inverter's output to the far column against the ladder:
    the driver contact, the dummy pitch, then one unit of R, C to ground and two access gates a column."""
    (r_end, c_end), (r_dummy, c_dummy) = ladder.start
    _same(_element(netlist, "wordline_driver", f"Rwl{row}_end", (f"WLD{row}", f"WL{row}")), r_end, "driver contact R")
    _same(_element(netlist, "wordline_driver", f"Cwl{row}_end", (f"WL{row}", "VGND")), c_end, "driver contact C")
    first = column_subckt(0)
    _same(_element(netlist, first, f"Rdummy{row}", (f"WLP_{row}", f"WLX_{row}")), r_dummy, "dummy pitch R")
    _same(_element(netlist, first, f"Cdummy{row}", (f"WLX_{row}", "VGND")), c_dummy, "dummy pitch C")
    for column in range(min(width, 2)):
        subckt = column_subckt(column)
        near = f"WLX_{row}" if column == 0 else f"WLP_{row}"
        _same(_element(netlist, subckt, f"Rwl{row}", (near, f"WL_{row}")), ladder.r_unit, f"{subckt} WL R")
        _same(_element(netlist, subckt, f"Cwl{row}", (f"WL_{row}", "VGND")), c_ground, f"{subckt} WL C to ground")
        if _gates(netlist, subckt, f"WL_{row}") != 2:
            raise NetlistPlaybackError(f"{subckt}: WL_{row} drives {_gates(netlist, subckt, f'WL_{row}')} gates, "
                                       f"and the loaded C holds two access gates")


def check_bitline(netlist: NetlistText, lines: Lines, rows: int, row: int, column: int):
    """Hold the netlist's bitline of a column against the ladder: the read row is the far row, its cell's
    contact is the extracted one, and one unit of R a row runs from row 0's end."""
    if row != rows - 1:
        raise NetlistPlaybackError(f"the read row is {row}, and the bitline's ladder runs from the far row {rows - 1}")
    subckt = column_subckt(column)
    _same(_element(netlist, subckt, f"Rbl{row}_contact", (f"BL_{row}", f"BLC{row}")), lines.bl_contact_ohm,
          "BL contact R")
    for unit in range(rows):
        near = "BL" if unit == 0 else f"BL_{unit - 1}"
        _same(_element(netlist, subckt, f"Rbl{unit}", (near, f"BL_{unit}")), lines.bl_r_unit, f"BL R of row {unit}")


# netlist waves

def probes(row: int, width: int, column: int) -> dict:
    """Vectors of the bench that time the two lines: the row's wordline inverter input and output, the
    wordline at the far column and at the read cell of the column, and the column's BL at the sense stage."""
    return {
        "driver input": f"v({INSTANCE}.xdriver.y{row})",
        "driver output": f"v({INSTANCE}.xdriver.wld{row})",
        "far wordline": f"v({INSTANCE}.wl{row}_{width})",
        "cell wordline": f"v({INSTANCE}.wl{row}_{column + 1})",
        "bitline": f"v({INSTANCE}.bl{column})",
        "precharge": f"v({INSTANCE}.xprecharge.pch)",
    }


def netlist_waves(folder, size: Size, vectors: list) -> dict:
    """The waves of the bench's one point with the extra vectors; a missing, short or garbled file fails."""
    try:
        return read_waves(Path(folder) / wave_file(0), wave_vectors(size, vectors))
    except BenchError as error:
        raise NetlistPlaybackError(str(error)) from None


def crossing(waves: dict, vector: str, level: float, sense: int, start: float, end: float) -> float:
    """The one time from start to end at which a wave crosses level in the direction sense (+1 rising, -1
    falling); a missing wave, or none or several such crossings, fails."""
    if vector not in waves:
        raise NetlistPlaybackError(f"the bench wrote no wave {vector}")
    found = [at for at, direction in crossings(waves["time"], waves[vector], level)
             if direction == sense and start <= at <= end]
    if len(found) != 1:
        edge = "rises" if sense > 0 else "falls"
        raise NetlistPlaybackError(f"{vector} {edge} through {level:g} V {len(found)} times from {start * 1e9:.4f} "
                                   f"to {end * 1e9:.4f} ns, not once")
    return found[0]


def played(waves: dict, vector: str, start: float, end: float) -> list:
    """The samples of a wave from start to end, as (time less start, volts) pairs."""
    if vector not in waves:
        raise NetlistPlaybackError(f"the bench wrote no wave {vector}")
    times = waves["time"]
    chosen = (times >= start) & (times <= end)
    pairs = [(float(at) - start, float(volts)) for at, volts in zip(times[chosen], waves[vector][chosen])]
    if len(pairs) < 2:
        raise NetlistPlaybackError(f"{vector} has {len(pairs)} samples from {start!r} s to {end!r} s")
    for index in range(1, len(pairs)):
        if not pairs[index][0] > pairs[index - 1][0]:
            raise NetlistPlaybackError(f"{vector}: the sample times do not rise at {pairs[index][0] + start!r} s")
    return pairs


def pwl_source(name: str, node: str, pairs: list) -> str:
    """A PWL voltage source of (time, volts) pairs, a few pairs a line."""
    words = [f"{spice_number(at)} {spice_number(volts)}" for at, volts in pairs]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(words[first:first + PAIRS_A_LINE]) for first in range(0, len(words), PAIRS_A_LINE)]
    lines.append("+ )")
    return "\n".join(lines)


# driver decks

def drive(kit: Kit, bench: str, fields: dict, stop_s: float, input_s: float, folder, what: str) -> float:
    """The delay from the played input's crossing to the far end's through one ladder, in one ngspice process;
    a failed measure, a transient at its point cap, an input that crosses off the netlist's time, or a
    delay that is not positive fails."""
    circuit = Circuit(load_bench(bench), fields)
    point = Point(what, fields={"step": spice_number(DRIVER_STEP_S), "stop": spice_number(stop_s)})
    try:
        result = run_batch(circuit, [point], Path(folder), kit.spinit, deck_name=bench)[0]
    except SpiceError as error:
        raise NetlistPlaybackError(str(error)) from None
    if abs(result["t_in"] - input_s) > PLAYBACK_TOLERANCE_S:
        raise NetlistPlaybackError(f"{Path(folder) / bench}.sp, {what}: the input crosses at {result['t_in']!r} s, "
                                   f"and the netlist's at {input_s!r} s")
    delay = result["t_out"] - result["t_in"]
    if not delay > 0:
        raise NetlistPlaybackError(f"{Path(folder) / bench}.sp, {what}: the delay {delay!r} s is not positive")
    return delay


def _common_fields(netlist: NetlistText, cards: list, corner: Corner) -> dict:
    return {"options": "\n".join(netlist.options), "cards": "\n".join(netlist.cards[card] for card in cards),
            "vdd": corner.vdd, "temp": corner.temp, "half": corner.vdd / 2}


def wordline_fields(netlist: NetlistText, row: int, corner: Corner, source: list, ladder: Ladder) -> dict:
    """Template fields of the wordline driver deck: the row's inverter between Y and WLD, and the ladder."""
    devices, cards = device_lines(netlist, "wordline_driver", [f"Mrow{row}_n4", f"Mrow{row}_p4"],
                                  {f"Y{row}": "Y", f"WLD{row}": "WLD"})
    return {**_common_fields(netlist, cards, corner), "devices": "\n".join(devices),
            "source": pwl_source("Vinput", "Y", source), "ladder": rendered_ladder(ladder)}


def bitline_fields(netlist: NetlistText, row: int, column: int, stored: int, lines: Lines, corner: Corner,
                   source: list, precharge: list, rows: int) -> dict:
    """Template fields of the bitline driver deck: the read cell of a row and column, its own unit's C, the
    ladder of the other rows, and the column's precharge, equaliser, keeper and sense inverter on BL."""
    cell, cell_cards = device_lines(netlist, column_subckt(column), [f"Mcell{row}_{index}" for index in range(1, 7)],
                                    {f"WL_{row}": "WL", f"BLC{row}": "BLC", f"BLBC{row}": "BLBC", f"Q{row}": "Q",
                                     f"QB{row}": "QB"})
    nodes = {f"BL{column}": "BL", f"BLB{column}": "BLB", "PCH": "PCH", f"SBL{column}": "SBL"}
    charge, charge_cards = device_lines(netlist, "precharge",
                                        [f"Mcharge{column}_bl", f"Mequal{column}", f"Mkeep{column}_bl"], nodes)
    sense, sense_cards = device_lines(netlist, "sense_stage", [f"Msense{column}_bl_n", f"Msense{column}_bl_p"], nodes)
    cards = list(dict.fromkeys(cell_cards + charge_cards + sense_cards))
    high = corner.vdd if stored else 0.0
    others = Ladder("BL", lines.bl_r_unit, lines.bl_c_unit, rows - 1)
    return {**_common_fields(netlist, cards, corner), "cell": "\n".join(cell), "periphery": "\n".join(charge + sense),
            "source": pwl_source("Vwordline", "WL", source), "precharge": pwl_source("Vprecharge", "PCH", precharge),
            "contact": lines.bl_contact_ohm, "cell_c": lines.bl_cell_c, "ladder": rendered_ladder(others),
            "stored_q": high, "stored_qb": corner.vdd - high}


# the check

@dataclass(frozen=True)
class LineRecord:
    """One line timed in the netlist beside its prediction: the two crossings, the driver's fit and the
    ladder's part."""

    line: str
    comparison: Comparison
    start_vector: str
    end_vector: str
    start_s: float
    end_s: float
    fit: Fit
    ladder: Ladder
    ladder_s: float


@dataclass(frozen=True)
class NetlistRun:
    """What a netlist playback ran: the size, corner, read row and column, the clock, the run folder and
    the record of each line."""

    size: Size
    corner: str
    row: int
    column: int
    timing: Timing
    folder: Path
    lines: dict


def form_without_driver(ladder: Ladder, coefficients: Coefficients) -> float:
    try:
        return ladder.sakurai(0.0, 0.0, coefficients)
    except DelayError as error:
        raise NetlistPlaybackError(f"{ladder.name}: {error}") from None


def case_name(line: str, size: Size) -> str:
    return f"{line} in the netlist at R {size.rows}, W {size.width}"


def _record(line: str, size: Size, vectors: tuple, crossings_s: tuple, fit: Fit, ladder: Ladder,
            coefficients: Coefficients) -> LineRecord:
    try:
        ladder_s = ladder.sakurai(fit.r_driver_ohm, 0.0, coefficients)
    except DelayError as error:
        raise NetlistPlaybackError(f"{line}: {error}") from None
    start_s, end_s = crossings_s
    comparison = Comparison(case_name(line, size), end_s - start_s, fit.t0_s + ladder_s)
    return LineRecord(line, comparison, vectors[0], vectors[1], start_s, end_s, fit, ladder, ladder_s)


def _fit_line(kit: Kit, line: str, bench: str, ladder_of, fields_of, netlist_delay: float, netlist_c: float,
              input_s: float, folder: Path, coefficients: Coefficients, progress) -> Fit:
    """Drive the bare ladder of each fit length from the played input and fit t0 and R_D through the two.
    ladder_of gives the line's ladder at a length in units, and fields_of the deck's fields at that length."""
    found = []
    for units in FIT_UNITS[line]:
        ladder = ladder_of(units)
        scale = max(1.0, ladder.c_total / netlist_c)
        delay = drive(kit, bench, fields_of(units), input_s + STOP_DELAYS * scale * netlist_delay, input_s,
                      folder / line.lower() / f"units_{units}", f"{line} driver into the bare line")
        found.append((ladder.c_total, delay, form_without_driver(ladder, coefficients)))
    (c1, t1, w1), (c2, t2, w2) = found
    fit = fit_driver(c1, c2, t1, t2, coefficients, w1, w2)
    progress(f"  {line} driver: {t1 * 1e12:.3f} ps through {c1 * 1e15:.4f} fF and {t2 * 1e12:.3f} ps through "
             f"{c2 * 1e15:.4f} fF of bare line, t0 {fit.t0_s * 1e12:.3f} ps, R_D {fit.r_driver_ohm:.1f} ohm")
    return fit


def netlist_comparisons(rows: int, width: int, corner: Corner, kit: Kit, coefficients: Coefficients,
                        runs_folder=DEFAULT_RUNS, progress=print, extraction=DEFAULT_EXTRACTION,
                        capacitance=DEFAULT_CAPACITANCE, timing: Timing | None = None) -> tuple[list, NetlistRun]:
    """Time the wordline and the bitline of the all-zero read inside the compact netlist of a size, predict
    each from its driver's fit on the bare line and its extracted ladder, and return the two comparisons with
    the run's record. Every run of the size goes in its own folder under runs_folder."""
    try:
        size = Size(rows, width)
    except MacroError as error:
        raise NetlistPlaybackError(str(error)) from None
    folder = Path(runs_folder) / f"{size.name}_{corner.name}"
    lines = read_lines(corner.name, extraction, capacitance)
    wordline, bitline = lines.wordline(width), lines.bitline(rows)

    # render the size and hold its lines against the ladders
    try:
        netlist, pattern = write_form(kit, rows, width, corner, folder / "netlist", "compact")
        plan = cost_plan(netlist.size, corner, pattern, NETLIST_STEP_S, timing)
    except (BenchError, MacroError) as error:
        raise NetlistPlaybackError(str(error)) from None
    text = read_netlist(netlist.text)
    row, column = plan.points[0].addresses[0], BITLINE_COLUMN
    stored = pattern.words[row] >> column & 1
    if stored:
        raise NetlistPlaybackError(f"row {row} stores 1 in column {column}, so its read does not pull BL down")
    check_wordline(text, wordline, row, width, lines.wl_c_ground)
    check_bitline(text, lines, rows, row, column)

    # run the read with the lines' waves
    vectors = probes(row, width, column)
    progress(f"wire netlist: {size.name} at {corner.name}, read of row {row}, bitline of column {column}, "
             f"high phase {plan.timing.high_s * 1e9:g} ns, step {NETLIST_STEP_S * 1e12:g} ps")
    try:
        outcome = run_plan(kit, plan, netlist, pattern, folder / "bench", progress, extra=list(vectors.values()))[0]
    except BenchError as error:
        raise NetlistPlaybackError(str(error)) from None
    if outcome.failures:
        raise NetlistPlaybackError(f"the read failed: {outcome.failures[0]}")
    waves = netlist_waves(folder / "bench", size, list(vectors.values()))

    # time both lines inside the high phase
    half = corner.vdd / 2
    start = plan.timing.edge(0)
    end = start + plan.timing.high_s
    times = {}
    for line, edges in EDGES.items():
        try:
            times[line] = tuple(crossing(waves, vectors[probe], half, sense, start, end) for probe, sense in edges)
        except NetlistPlaybackError as error:
            raise NetlistPlaybackError(f"{error}; each line must cross VDD/2 within the high phase of "
                                       f"{plan.timing.high_s * 1e9:g} ns, so give the plan a longer one") from None
        progress(f"  {line} in the netlist: {(times[line][1] - times[line][0]) * 1e12:.3f} ps")

    # fit each driver on the bare line at two other lengths
    wordline_input = played(waves, vectors["driver input"], start, end)
    cell_input = played(waves, vectors["cell wordline"], start, end)
    precharge = played(waves, vectors["precharge"], start, end)
    fits = {
        "WL": _fit_line(kit, "WL", WORDLINE_BENCH, lines.wordline,
                        lambda units: wordline_fields(text, row, corner, wordline_input, lines.wordline(units)),
                        times["WL"][1] - times["WL"][0], wordline.c_total, times["WL"][0] - start, folder,
                        coefficients, progress),
        "BL": _fit_line(kit, "BL", BITLINE_BENCH, lines.bitline,
                        lambda units: bitline_fields(text, row, column, stored, lines, corner, cell_input, precharge,
                                                     units),
                        times["BL"][1] - times["BL"][0], bitline.c_total, times["BL"][0] - start, folder,
                        coefficients, progress),
    }

    # predict each line from its fit and its ladder
    records = {}
    for line, ladder in (("WL", wordline), ("BL", bitline)):
        records[line] = _record(line, size, tuple(vectors[probe] for probe, _ in EDGES[line]), times[line],
                                fits[line], ladder, coefficients)
        comparison = records[line].comparison
        progress(f"  {comparison.case}: simulated {comparison.simulated_s * 1e12:.3f} ps, predicted "
                 f"{comparison.predicted_s * 1e12:.3f} ps, error {comparison.relative * 100:+.2f}% "
                 f"({comparison.share_of_bound:.2f} of the bound), {'pass' if comparison.passed else 'MISS'}")
    run = NetlistRun(size, corner.name, row, column, plan.timing, folder, records)
    return [records["WL"].comparison, records["BL"].comparison], run

"""Read margins of the bitline keeper, the sense inverter and the quiet bitline."""

import math
import numbers
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..spice.runner import SpiceError, check_log, prepare_folder, run_deck, spice_number, transient_lines
from ..wire.predecode import FEWEST_ROWS, MOST_ROWS
from ..wire.report import read_json
from .hold import RAIL_SHARE
from .netlist import DEFAULT_EXTRACTION, SIZES, fet, inverter, render_block

ROOT = Path(__file__).resolve().parents[3]
BITCELL = ROOT / "spice" / "tile" / "bitcell.spice"
DEFAULT_RUNS = Path("build/runs/margins")
KEEPER_DECK = "keeper_ratio"
TRIP_DECK = "sense_trip"
DROOP_DECK = "droop_playback"

ROW_TAG = "taprow_row"
RESULT_TAG = "taprow_margin"
DONE_TAG = "taprow_done"

# The transient ratio must agree with the DC ratio, and the ramp trip with the DC trip, within these
# shares of the DC value. A figure off by a factor of 2 either way misses the keeper bound.
RATIO_BOUND = 0.30
TRIP_BOUND = 0.02

# The bench's quiet-line droop must agree with the playback's within this share of the playback's, so
# that a droop of twice or half the playback's fails.
DROOP_BOUND = 0.30

# DC sweep steps in volts
KEEPER_SWEEP_V = 0.005
TRIP_SWEEP_V = 0.001

# read line of the keeper transient
LINE_F = 100e-15
WORDLINE_AT_S = 1e-9
EDGE_S = 50e-12
KEEPER_STEP_S = 10e-12
KEEPER_STOP_S = 15e-9

# A 100 ns ramp puts the ramp trip within 0.3% of the DC trip at tt, ss and ff, so the output's lag
# behind the input is far inside the trip bound.
RAMP_AT_S = 1e-9
RAMP_S = 100e-9
TRIP_STEP_S = 100e-12
TRIP_STOP_S = 102e-9

# transient step of the droop playback
PLAYBACK_STEP_S = 1e-12

# extracted values of the quiet line, as (group, record, key)
GROUND_KEY = ("lines", "BLB", "c_ground_per_unit_f")
COUPLING_KEY = ("couplings", "BLB-BL right", "per_unit_f")

# wave pairs on one line of a PWL source
PAIRS_A_LINE = 4

# seconds that one deck may take, far above a run at any corner
TIME_LIMIT = 120.0

_ERROR = re.compile(r"\berror\b|\babort|\bfailed\b", re.IGNORECASE)


class MarginError(RuntimeError):
    """A margin run that failed, could not be judged, or whose two measurements disagree."""


@dataclass(frozen=True)
class KeeperRatio:
    """Cell pull-down and keeper pull-up currents on a held line, and keeper over cell both ways."""

    corner: str
    half_v: float
    cell_a: float
    keeper_a: float
    ratio: float
    sense_v: float
    sense_cell_a: float
    sense_keeper_a: float
    sense_ratio: float
    slope_on: float
    slope_off: float
    transient_ratio: float
    seconds: float = 0.0


@dataclass(frozen=True)
class Trip:
    """Switching threshold of the sense inverter from the DC sweep and the slow ramp."""

    corner: str
    vdd: float
    trip_v: float
    half_output_v: float
    transient_v: float
    seconds: float = 0.0


@dataclass(frozen=True)
class Droop:
    """Quiet line of the droop playback: its level at the first clock sample, its minimum, and VDD less
    the minimum."""

    corner: str
    vdd: float
    rows: int
    start_v: float
    minimum_v: float
    droop_v: float
    seconds: float = 0.0


def _say(line: str):
    print(line, flush=True)


def _header(kit: Kit, corner: Corner, title: str, includes=()) -> list:
    vdd = spice_number(corner.vdd)
    return [
        f"* taprow {title} at {corner.name}, VDD {corner.vdd:g} V, {corner.temp:g} C",
        f'.lib "{kit.models}" {corner.process}',
        *[f'.include "{Path(path).resolve()}"' for path in includes],
        f".temp {spice_number(corner.temp)}",
        "",
        "* supplies",
        f"Vsupply VPWR 0 {vdd}",
        "Vground VGND 0 0",
        f"Vwell VPB 0 {vdd}",
        "Vsubstrate VNB 0 0",
    ]


def _table_lines(columns: dict) -> list:
    """Control lines that echo one row line for each point of the sweep, then the row count.

    ngspice's echo cannot index a vector, so each value is copied to a scalar first.
    """
    names = list(columns)
    lines = [f"let {name} = {expression}" for name, expression in columns.items()]
    lines += [
        f"let row_count = length({names[0]})",
        "let row = 0",
        "while row < row_count",
        *[f"  let {name}_row = {name}[row]" for name in names],
        f'  echo "{ROW_TAG} $&row {" ".join(f"$&{name}_row" for name in names)}"',
        "  let row = row + 1",
        "end",
        f'echo "{RESULT_TAG} rows $&row_count"',
    ]
    return lines


def keeper_deck(kit: Kit, corner: Corner, bitcell: Path = BITCELL) -> str:
    """One deck: the DC sweep of a held line against a reading cell and a keeper that is on, then the
    precharged line discharged by the cell with the keeper on and off."""
    vdd = spice_number(corner.vdd)
    half = spice_number(corner.vdd / 2)
    keeper = SIZES["keeper"]
    lines = _header(kit, corner, "keeper against cell", (bitcell,))
    lines += [
        f"Vhigh high 0 {vdd}",
        ".param keeper_gate=0",
        "",
        "* held line, read by the cell through one meter and pulled up by the keeper through another",
        "Vline line 0 dc 0",
        "Vcell line cell_line 0",
        "Vkeeper keeper_line line 0",
        "Xheld high cell_line high VGND VPWR bitcell",
        fet("Mkeeper_held", "keeper_line", "VGND", "VPWR", "VPB", "p", keeper["p"], keeper["l"]),
        f".nodeset v(xheld.q)=0 v(xheld.qb)={vdd}",
        "",
        "* precharged line, read by the cell from the wordline edge",
        f"Vword word 0 pwl(0 0 {spice_number(WORDLINE_AT_S)} 0 {spice_number(WORDLINE_AT_S + EDGE_S)} {vdd})",
        "Vgate gate 0 {keeper_gate}",
        f"Cline bitline 0 {spice_number(LINE_F)}",
        "Xread word bitline high VGND VPWR bitcell",
        fet("Mkeeper_read", "bitline", "gate", "VPWR", "VPB", "p", keeper["p"], keeper["l"]),
        f".ic v(bitline)={vdd} v(xread.q)=0 v(xread.qb)={vdd}",
        "",
        ".control",
        "set noaskquit",
        f"dc Vline 0 {vdd} {spice_number(KEEPER_SWEEP_V)}",
        *_table_lines({"line_v": "v(line)", "cell_a": "i(vcell)", "keeper_a": "i(vkeeper)",
                       "q_v": "v(xheld.q)"}),
    ]

    # discharge the line with the keeper on, then off
    # ngspice 45 cannot measure deriv with when, so the slope is measured from its own vector.
    for index, (run, gate) in enumerate((("on", None), ("off", vdd))):
        if gate is not None:
            lines += [f"alterparam keeper_gate={gate}", "reset"]
        lines += [
            *transient_lines(KEEPER_STEP_S, KEEPER_STOP_S, index=index),
            f"let slope_{run}_v = deriv(v(bitline))",
            f"meas tran slope_{run} find slope_{run}_v when v(bitline)={half} fall=1",
            f"meas tran q_{run} find v(xread.q) when v(bitline)={half} fall=1",
            f'echo "{RESULT_TAG} {run} $&slope_{run} $&q_{run}"',
        ]
    lines += [f'echo "{DONE_TAG}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(kit: Kit, corner: Corner) -> str:
    """One deck: the DC sweep of the sense inverter's input, then a slow ramp of the same input."""
    vdd = spice_number(corner.vdd)
    lines = _header(kit, corner, "sense trip")
    lines += [
        "",
        "* sense inverter, its input swept in DC and ramped in the transient",
        f"Vin in 0 dc 0 pwl(0 0 {spice_number(RAMP_AT_S)} 0 {spice_number(RAMP_AT_S + RAMP_S)} {vdd})",
        inverter("sense", "in", "out", SIZES["sense"]),
        "",
        ".control",
        "set noaskquit",
        f"dc Vin 0 {vdd} {spice_number(TRIP_SWEEP_V)}",
        *_table_lines({"in_v": "v(in)", "out_v": "v(out)"}),
        *transient_lines(TRIP_STEP_S, TRIP_STOP_S),
        "meas tran ramp_v find v(in) when v(out)=v(in)",
        f'echo "{RESULT_TAG} ramp $&ramp_v"',
        f'echo "{DONE_TAG}"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# droop playback deck

def check_wave(wave, what: str) -> list:
    """A played-back wave as (time, volts) pairs of floats; an empty wave, a pair that is not two finite
    numbers, or a time that does not rise fails."""
    try:
        pairs = [tuple(pair) for pair in wave]
    except TypeError:
        raise MarginError(f"the {what} wave is not a list of (time, volts) pairs: {wave!r}") from None
    if not pairs:
        raise MarginError(f"the {what} wave is empty")
    for index, pair in enumerate(pairs):
        good = len(pair) == 2 and all(isinstance(value, numbers.Real) and not isinstance(value, bool)
                                      and math.isfinite(value) for value in pair)
        if not good:
            raise MarginError(f"the {what} wave's sample {index} is not a finite (time, volts) pair: {pair!r}")
    pairs = [(float(at), float(volts)) for at, volts in pairs]
    for index in range(1, len(pairs)):
        if not pairs[index][0] > pairs[index - 1][0]:
            raise MarginError(f"the {what} wave's time goes from {pairs[index - 1][0]!r} s to {pairs[index][0]!r} s "
                              f"at sample {index}, and it must rise")
    return pairs


def playback_span(clock: list, aggressor: list) -> tuple[float, float]:
    """First and last time of the two waves together; each wave holds its end values outside its own
    samples."""
    clock, aggressor = check_wave(clock, "clock"), check_wave(aggressor, "aggressor")
    start = min(clock[0][0], aggressor[0][0])
    stop = max(clock[-1][0], aggressor[-1][0])
    if not stop > start:
        raise MarginError(f"the clock and aggressor waves span no time, {start!r} s to {stop!r} s")
    return start, stop


def _extracted(path: Path, result: dict, group: str, record: str, key: str) -> float:
    records = result.get(group)
    found = records.get(record) if isinstance(records, dict) else None
    if not isinstance(found, dict) or key not in found:
        raise MarginError(f"{path}: the extraction result has no {group} '{record}' {key}")
    value = found[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MarginError(f"{path}: {group} '{record}' {key} is not a positive number: {value!r}")
    return float(value)


def _check_rows(rows):
    if isinstance(rows, bool) or not isinstance(rows, int) or not FEWEST_ROWS <= rows <= MOST_ROWS:
        raise MarginError(f"the quiet line's row count {rows!r} is not a whole number from {FEWEST_ROWS} to "
                          f"{MOST_ROWS}")


def line_capacitance(rows: int, extraction=DEFAULT_EXTRACTION) -> tuple[float, float]:
    """Wire C to ground of a quiet BLB of rows rows and its coupling C to the neighbour column's BL, from
    the extraction result."""
    _check_rows(rows)
    path = Path(extraction)
    result = read_json(path, MarginError)
    return rows * _extracted(path, result, *GROUND_KEY), rows * _extracted(path, result, *COUPLING_KEY)


def _pwl(name: str, node: str, wave: list, start: float) -> list:
    """A PWL source of a wave with its times less start; two times that the shift makes equal fail."""
    times = [at - start for at, _ in wave]
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise MarginError(f"{name}: the times {wave[index - 1][0]!r} s and {wave[index][0]!r} s are equal "
                              f"once the wave starts at {start!r} s")
    words = [f"{spice_number(at)} {spice_number(volts)}" for at, (_, volts) in zip(times, wave)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(words[first:first + PAIRS_A_LINE]) for first in range(0, len(words), PAIRS_A_LINE)]
    lines.append("+ )")
    return lines


def droop_deck(kit: Kit, corner: Corner, rows: int, clock: list, aggressor: list, extraction=DEFAULT_EXTRACTION,
               bitcell: Path = BITCELL) -> str:
    """One deck: a lumped quiet BLB of rows rows with its cells and column periphery, coupled to a
    played-back neighbour BL and clocked by a played-back CLK. The deck's time starts at the waves' first
    sample."""
    start, stop = playback_span(clock, aggressor)
    clock, aggressor = check_wave(clock, "clock"), check_wave(aggressor, "aggressor")
    ground_f, coupling_f = line_capacitance(rows, extraction)
    vdd = spice_number(corner.vdd)
    lines = _header(kit, corner, f"droop playback of {rows} rows", (bitcell,))
    lines += [
        "",
        "* played-back CLK at the port and neighbour BL at the sense end",
        *_pwl("Vclock", "clock", clock, start),
        *_pwl("Vaggressor", "aggressor", aggressor, start),
        "",
        "* quiet BLB as one node, with its wire C to ground and to the neighbour BL",
        f"Cground victim VGND {spice_number(ground_f)}",
        f"Ccoupling victim aggressor {spice_number(coupling_f)}",
        "",
        "* cells of the column, wordlines held at 0 V, each storing 0",
        "Vword word 0 0",
    ]
    lines += [f"Xcell{row} word aggressor victim VGND VPWR bitcell" for row in range(rows)]
    lines += [f".ic v(xcell{row}.q)=0 v(xcell{row}.qb)={vdd}" for row in range(rows)]

    # add the column periphery
    lines += [
        "",
        render_block("precharge", columns=1).rstrip("\n"),
        "",
        render_block("sense_stage", columns=1).rstrip("\n"),
        "",
        "* column periphery, BL0 on the falling neighbour wave because the column's own BL falls with it",
        "Xprecharge clock aggressor victim sense_aggressor sense_victim VPWR VGND VPB VNB precharge",
        "Xsense aggressor victim sense_aggressor sense_victim VPWR VGND VPB VNB sense_stage",
        f".nodeset v(victim)={vdd} v(sense_victim)=0",
        "",
        ".control",
        "set noaskquit",
        *transient_lines(PLAYBACK_STEP_S, stop - start),
        f"meas tran droop_min min v(victim) from=0 to={spice_number(stop - start)}",
        f"meas tran droop_start find v(victim) at={spice_number(clock[0][0] - start)}",
        f'echo "{RESULT_TAG} droop $&droop_min $&droop_start"',
        f'echo "{DONE_TAG}"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# judging

def _check_log(log: str, deck, status: int, at: str, transients: dict) -> list:
    """The lines of one log; an exit status, a transient at its cap or with no count, an error line and a
    missing done tag fail."""
    try:
        check_log(log, deck, status, transients, {index: 1 for index in transients}, DONE_TAG, _ERROR, at)
    except SpiceError as error:
        raise MarginError(str(error)) from None
    return log.splitlines()


def _read_log(log: str, deck, status: int, at: str, transients: dict, widths: dict) -> tuple[list, dict]:
    """The sweep rows and the result values of one log; a failed run as in _check_log, and a garbled or
    missing line, fail.

    widths gives the number of values of the result lines by name, and of the sweep rows under "row" when
    the deck sweeps.
    """
    lines = _check_log(log, deck, status, at, transients)

    # read the rows in order and the result lines once each
    rows, results = [], {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in (ROW_TAG, RESULT_TAG):
            continue
        if words[0] == ROW_TAG:
            if "row" not in widths:
                raise MarginError(f"{deck}: sweep row '{line.strip()}' in a deck that does not sweep")
            values = _numbers(words[1:], 1 + widths["row"], line, deck)
            if values[0] != len(rows):
                raise MarginError(f"{deck}: sweep row {values[0]:g} stands where row {len(rows)} belongs at {at}")
            rows.append(tuple(values[1:]))
            continue
        name = words[1] if len(words) > 1 else ""
        if name not in widths or name == "row":
            raise MarginError(f"{deck}: garbled result line '{line.strip()}'")
        if name in results:
            raise MarginError(f"{deck}: the result '{name}' is printed twice at {at}")
        results[name] = _numbers(words[2:], widths[name], line, deck)
    for name in widths:
        if name != "row" and name not in results:
            raise MarginError(f"{deck}: ngspice printed no '{name}' result at {at}")
    if "row" not in widths:
        return rows, results
    if results["rows"][0] != len(rows) or len(rows) < 2:
        raise MarginError(f"{deck}: ngspice printed {len(rows)} sweep rows of {results['rows'][0]:g} at {at}")

    # check that the sweep rises
    for before, after in zip(rows, rows[1:]):
        if not after[0] > before[0]:
            raise MarginError(f"{deck}: the swept voltage goes from {before[0]:g} to {after[0]:g} V at {at}")
    return rows, results


def _numbers(words: list, count: int, line: str, deck) -> list:
    if len(words) != count:
        raise MarginError(f"{deck}: garbled result line '{line.strip()}'")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MarginError(f"{deck}: garbled result line '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise MarginError(f"{deck}: garbled result line '{line.strip()}'")
    return values


def bracket(xs: list, x: float, what: str) -> int:
    """Index i of the rows around x, with xs[i] <= x <= xs[i + 1]; xs must rise."""
    if len(xs) < 2 or not xs[0] <= x <= xs[-1]:
        raise MarginError(f"{what}: {x:g} V lies outside the sweep")
    for index in range(len(xs) - 1):
        if x <= xs[index + 1]:
            return index
    return len(xs) - 2


def value_at(xs: list, ys: list, x: float, what: str) -> float:
    """y at x, linear between the two rows around it."""
    index = bracket(xs, x, what)
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def crossing(xs: list, ys: list, what: str) -> float:
    """x at which y passes through 0, linear between the two rows around it; no crossing or more than one
    fails."""
    found = []
    for index in range(len(xs) - 1):
        y0, y1 = ys[index], ys[index + 1]
        if y0 == 0:
            found.append(xs[index])
        elif y1 != 0 and (y0 < 0) != (y1 < 0):
            found.append(xs[index] + (xs[index + 1] - xs[index]) * y0 / (y0 - y1))
    if ys and ys[-1] == 0:
        found.append(xs[-1])
    if len(found) != 1:
        raise MarginError(f"{what}: the sweep crosses {len(found)} times, not once")
    return found[0]


def agree(primary: float, second: float, bound: float, what: str):
    """Fail when the second measurement differs from the primary by more than bound of the primary."""
    if not abs(second - primary) <= bound * abs(primary):
        raise MarginError(f"{what}: the DC value {primary:.4g} and the transient value {second:.4g} differ by "
                          f"more than {bound:.0%}")


def judge_keeper(log: str, corner: Corner, deck, status: int = 0, sense_v: float | None = None,
                 seconds: float = 0.0) -> KeeperRatio:
    """Currents and ratios of the keeper deck's log; a flipped cell or two ratios that disagree fail."""
    at = corner.name
    vdd, half = corner.vdd, corner.vdd / 2
    sense_v = half if sense_v is None else sense_v
    rows, results = _read_log(log, deck, status, at, {0: f"the transient with the keeper on at {at}",
                                                      1: f"the transient with the keeper off at {at}"},
                              {"row": 4, "rows": 1, "on": 2, "off": 2})
    line_v = [row[0] for row in rows]

    # read both currents where they are used, with the cell still storing 0 on each row around it
    currents = {}
    for name, volts in (("half", half), ("sense", sense_v)):
        where = f"{deck}: keeper at {at}, line at {volts:g} V"
        index = bracket(line_v, volts, where)
        for row in rows[index:index + 2]:
            if not row[3] < half:
                raise MarginError(f"{where}: the cell flipped, Q is at {row[3]:.4g} V with the line at {row[0]:g} V")
        cell = value_at(line_v, [row[1] for row in rows], volts, where)
        keeper = value_at(line_v, [row[2] for row in rows], volts, where)
        if not (cell > 0 and keeper > 0):
            raise MarginError(f"{where}: the cell pulls {cell:.4g} A down and the keeper {keeper:.4g} A up, "
                              f"and both must be positive")
        currents[name] = (cell, keeper)

    # take the transient ratio from the slopes through VDD/2
    for run in ("on", "off"):
        slope, q_v = results[run]
        where = f"{deck}: keeper {run} at {at}"
        if not q_v < half:
            raise MarginError(f"{where}: the cell flipped, Q is at {q_v:.4g} V with the line at {half:g} V")
        if not slope < 0:
            raise MarginError(f"{where}: the line rises at {slope:.4g} V/s through VDD/2")
    slope_on, slope_off = results["on"][0], results["off"][0]
    transient_ratio = 1 - slope_on / slope_off

    ratio = currents["half"][1] / currents["half"][0]
    agree(ratio, transient_ratio, RATIO_BOUND, f"{deck}: keeper over cell at {at}, line at VDD/2")
    return KeeperRatio(at, half, *currents["half"], ratio, sense_v, *currents["sense"],
                       currents["sense"][1] / currents["sense"][0], slope_on, slope_off, transient_ratio, seconds)


def judge_trip(log: str, corner: Corner, deck, status: int = 0, seconds: float = 0.0) -> Trip:
    """Trip of the sense deck's log, from the DC sweep and from the ramp; two trips that disagree fail."""
    at = corner.name
    rows, results = _read_log(log, deck, status, at, {0: f"the input ramp at {at}"},
                              {"row": 2, "rows": 1, "ramp": 1})
    in_v = [row[0] for row in rows]
    where = f"{deck}: sense trip at {at}"
    trip_v = crossing(in_v, [row[1] - row[0] for row in rows], f"{where}, output against input")
    half_output_v = crossing(in_v, [row[1] - corner.vdd / 2 for row in rows], f"{where}, output against VDD/2")
    transient_v = results["ramp"][0]
    agree(trip_v, transient_v, TRIP_BOUND, where)
    return Trip(at, corner.vdd, trip_v, half_output_v, transient_v, seconds)


def judge_droop(log: str, corner: Corner, rows: int, deck, status: int = 0, seconds: float = 0.0) -> Droop:
    """Start and minimum of the quiet line in the playback's log; a line that starts more than a tenth of
    VDD below VDD was never precharged and fails."""
    at = corner.name
    _, results = _read_log(log, deck, status, at, {0: f"the playback at {at}"}, {"droop": 2})
    minimum_v, start_v = results["droop"]
    where = f"{deck}: quiet line at {at}"
    if start_v < (1 - RAIL_SHARE) * corner.vdd:
        raise MarginError(f"{where}: the line starts at {start_v:.4g} V, more than {RAIL_SHARE:g} VDD below "
                          f"{corner.vdd:g} V")
    if minimum_v > start_v:
        raise MarginError(f"{where}: the minimum of {minimum_v:.4g} V lies above the start of {start_v:.4g} V")
    return Droop(at, corner.vdd, rows, start_v, minimum_v, corner.vdd - minimum_v, seconds)


def compare_droop(bench_min_v: float, playback: Droop, vdd: float) -> float:
    """The bench's quiet-line droop less the playback's, over the playback's; a difference past
    DROOP_BOUND either way fails naming both droops."""
    for name, value in (("bench minimum", bench_min_v), ("VDD", vdd)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MarginError(f"the {name} of {value!r} V is not a finite number")
    if abs(vdd - playback.vdd) > 1e-9 * vdd:
        raise MarginError(f"the bench runs at {vdd:g} V and the playback at {playback.vdd:g} V")
    bench = vdd - bench_min_v
    reference = vdd - playback.minimum_v
    if not reference > 0:
        raise MarginError(f"the playback droop of {reference:.4g} V at {playback.corner} is no reference, it must "
                          f"be positive")
    difference = (bench - reference) / reference
    if not abs(difference) <= DROOP_BOUND:
        raise MarginError(f"the bench droop of {bench:.4g} V and the playback droop of {reference:.4g} V at "
                          f"{playback.corner} differ by {difference:+.1%}, more than {DROOP_BOUND:.0%}")
    return difference


# runs

def _run(deck: Path, text: str, at: str) -> tuple[int, str, float]:
    deck.write_text(text)
    try:
        return run_deck(deck, TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise MarginError(f"{deck}: ngspice took longer than {TIME_LIMIT:g} s at {at}") from None


def keeper_ratio(kit: Kit, corner: Corner, folder=DEFAULT_RUNS, sense_v: float | None = None,
                 progress=None) -> KeeperRatio:
    """Keeper pull-up over cell pull-down at VDD/2 and at sense_v, from a DC sweep and from two
    transients, in one ngspice process."""
    progress = progress or _say
    if sense_v is not None and not 0 < sense_v < corner.vdd:
        raise MarginError(f"the sense trip of {sense_v!r} V lies outside 0 to {corner.vdd:g} V")
    progress(f"margins: keeper at {corner.name}, DC sweep of the held line and the read with the keeper on and off")
    folder = prepare_folder(Path(folder), kit.spinit)
    deck = folder / f"{KEEPER_DECK}.sp"
    status, log, seconds = _run(deck, keeper_deck(kit, corner), corner.name)
    result = judge_keeper(log, corner, deck, status, sense_v, seconds)
    progress(f"margins: keeper at {corner.name}: cell {result.cell_a * 1e6:.3f} uA, "
             f"keeper {result.keeper_a * 1e6:.3f} uA at {result.half_v:g} V, ratio {result.ratio:.4f} DC and {result.transient_ratio:.4f} transient, "
             f"{result.sense_ratio:.4f} at {result.sense_v:g} V, {seconds:.2f} s")
    return result


def sense_trip(kit: Kit, corner: Corner, folder=DEFAULT_RUNS, progress=None) -> Trip:
    """Switching threshold of the sense inverter from a DC sweep and from a slow ramp, in one ngspice
    process."""
    progress = progress or _say
    progress(f"margins: sense trip at {corner.name}, DC sweep and {RAMP_S * 1e9:g} ns ramp of the input")
    folder = prepare_folder(Path(folder), kit.spinit)
    deck = folder / f"{TRIP_DECK}.sp"
    status, log, seconds = _run(deck, trip_deck(kit, corner), corner.name)
    result = judge_trip(log, corner, deck, status, seconds)
    progress(f"margins: sense trip at {corner.name}: {result.trip_v:.4f} V DC, {result.transient_v:.4f} V ramp, "
             f"output at VDD/2 for {result.half_output_v:.4f} V in, {seconds:.2f} s")
    return result


def droop_playback(kit: Kit, corner: Corner, rows: int, clock: list, aggressor: list, folder, progress=None,
                   extraction=DEFAULT_EXTRACTION) -> Droop:
    """Droop of a quiet BLB of rows rows under a played-back CLK and neighbour BL, in one ngspice process."""
    progress = progress or _say
    text = droop_deck(kit, corner, rows, clock, aggressor, extraction)
    start, stop = playback_span(clock, aggressor)
    progress(f"margins: droop playback at {corner.name}, {rows} rows, {(stop - start) * 1e9:.3g} ns of waves at "
             f"{PLAYBACK_STEP_S * 1e12:g} ps")
    folder = prepare_folder(Path(folder), kit.spinit)
    deck = folder / f"{DROOP_DECK}.sp"
    status, log, seconds = _run(deck, text, corner.name)
    result = judge_droop(log, corner, rows, deck, status, seconds)
    progress(f"margins: droop playback at {corner.name}: quiet line from {result.start_v:.4f} V down to "
             f"{result.minimum_v:.4f} V, droop {result.droop_v * 1e3:.1f} mV, {seconds:.2f} s")
    return result

"""Two-half predecode and the taps of each line."""

import math
from collections.abc import Mapping
from dataclasses import dataclass
from itertools import accumulate

FEWEST_ROWS = 16
MOST_ROWS = 256

HALVES = ("PA", "PB")

# output resistance of the predecode line driver, the larger of its two edges in reports/predecode_driver.md
PREDECODE_DRIVER_OHM = 2009


def address_bits(rows: int) -> int:
    """n = ceil(log2 R) for an array of R rows."""
    if isinstance(rows, bool) or not isinstance(rows, int):
        raise TypeError(f"the row count must be a whole number, not {rows!r}")
    if not FEWEST_ROWS <= rows <= MOST_ROWS:
        raise ValueError(f"{rows} rows is outside the macro's range of {FEWEST_ROWS} to {MOST_ROWS}")
    return math.ceil(math.log2(rows))


def halves(rows: int) -> tuple[int, int]:
    """Address bits of predecoder A (the low ceil(n/2)) and of predecoder B (the high floor(n/2))."""
    bits = address_bits(rows)
    return (bits + 1) // 2, bits // 2


def row_lines(row: int, rows: int) -> tuple[int, int]:
    """The PA and PB line that a row taps."""
    if not 0 <= row < rows:
        raise ValueError(f"row {row} is not in an array of {rows} rows")
    low, _ = halves(rows)
    return row % (1 << low), row >> low


def taps(rows: int) -> dict:
    """The rows that tap each line, as {"PA": [rows of PA0, ...], "PB": [rows of PB0, ...]}.

    A PA line is tapped every 2^ceil(n/2) rows and a PB line on a block of 2^ceil(n/2) neighbouring rows.
    Every line of both halves is listed, also one that no row taps.
    """
    low, high = halves(rows)
    lines = {"PA": [[] for _ in range(1 << low)], "PB": [[] for _ in range(1 << high)]}
    for row in range(rows):
        first, second = row_lines(row, rows)
        lines["PA"][first].append(row)
        lines["PB"][second].append(row)
    return lines


def bus_order(rows: int) -> list[str]:
    """Names of the predecode lines in their order across the bus, PA0 to the last PA line, then the PB lines."""
    low, high = halves(rows)
    return [f"PA{number}" for number in range(1 << low)] + [f"PB{number}" for number in range(1 << high)]


def line_taps(rows: int) -> dict[str, list[int]]:
    """The rows that tap each line, keyed by line name in bus order."""
    counted = taps(rows)
    return {f"{half}{number}": tapped for half in HALVES for number, tapped in enumerate(counted[half])}


def _check_value(name: str, value, zero_allowed: bool):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"LineLoad {name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not zero_allowed):
        allowed = "zero or positive" if zero_allowed else "positive"
        raise ValueError(f"LineLoad {name} must be {allowed}, not {value!r}")


@dataclass(frozen=True)
class LineLoad:
    """R and C of one row of a predecode line, its tap stub and tap device C, and its driver.

    c_tapped_f is the loaded C of a tapped row without the tap's device C, which c_tap_f gives for each half.
    """

    r_unit_ohm: float
    c_tapped_f: float
    c_passing_f: float
    r_stub_ohm: float
    c_tap_f: dict
    driver_ohm: float

    def __post_init__(self):
        for name in ("r_unit_ohm", "c_tapped_f", "c_passing_f", "r_stub_ohm", "driver_ohm"):
            _check_value(name, getattr(self, name), zero_allowed=name in ("r_stub_ohm", "driver_ohm"))
        if not isinstance(self.c_tap_f, Mapping) or set(self.c_tap_f) != set(HALVES):
            raise ValueError(f"LineLoad c_tap_f must give the tap device C of PA and PB alone, not {self.c_tap_f!r}")
        for half in HALVES:
            _check_value(f"c_tap_f[{half!r}]", self.c_tap_f[half], zero_allowed=False)

        # keep a copy, so that a later change to the caller's dict cannot reach the load
        object.__setattr__(self, "c_tap_f", {half: self.c_tap_f[half] for half in HALVES})


def tap_delays(rows: int, load: LineLoad) -> dict[str, dict[int, float]]:
    """Elmore delay in seconds from the driver's input resistance to the row gate of every tap, by line and row.

    Segment k runs from row k - 1's node, or from the driver for row 0, to row k's node. A tapped node carries the
    tapped C and the tap's device C, a passing node the passing C. The delay to row t's tap is
    driver_ohm C_beyond(0) + r_unit (C_beyond(0) + ... + C_beyond(t)) + r_stub c_tap, where C_beyond(k) is the
    C at nodes k to R - 1. A line that no row taps maps to an empty dict.
    """
    delays = {}
    for line, tapped in line_taps(rows).items():
        device = load.c_tap_f[line[:2]]

        # load each row's node
        node = [load.c_passing_f] * rows
        for row in tapped:
            node[row] = load.c_tapped_f + device

        # sum the C at and beyond each node
        beyond = list(accumulate(reversed(node)))[::-1]

        # add the segments up from the driver
        wire = list(accumulate(load.r_unit_ohm * c for c in beyond))
        start = load.driver_ohm * beyond[0]
        stub = load.r_stub_ohm * device
        delays[line] = {row: start + wire[row] + stub for row in tapped}
    return delays


@dataclass(frozen=True)
class Slowest:
    """The row whose later predecode line is latest, that line and its delay, and the row's other line."""

    row: int
    line: str
    delay_s: float
    other_line: str
    other_delay_s: float


def slowest(rows: int, load: LineLoad) -> Slowest:
    """The row whose later predecode line is latest, from the taps of every line.

    On equal delays the higher row is taken, and within a row the PB line is named.
    """
    delays = tap_delays(rows, load)
    found = None
    for row in range(rows):
        first, second = row_lines(row, rows)
        low_line, high_line = f"PA{first}", f"PB{second}"
        low_delay, high_delay = delays[low_line][row], delays[high_line][row]

        # name the row's later line
        if low_delay > high_delay:
            entry = Slowest(row, low_line, low_delay, high_line, high_delay)
        else:
            entry = Slowest(row, high_line, high_delay, low_line, low_delay)

        # keep the latest row so far
        if found is None or entry.delay_s >= found.delay_s:
            found = entry
    return found


def neighbour_codes(rows: int, load: LineLoad) -> tuple[int, int]:
    """Address codes (from, to) of a step onto the slowest row as its slowest line's bus neighbour falls.

    The from code differs from the slowest row in the slowest line's half alone, where it selects the line's
    lower-numbered bus neighbour, or line 1 when the slowest line is number 0.
    """
    worst = slowest(rows, load)
    half, number = worst.line[:2], int(worst.line[2:])
    neighbour = number - 1 if number else 1
    low, _ = halves(rows)

    # replace the slowest line's half of the code
    if half == "PA":
        code = (worst.row >> low << low) | neighbour
    else:
        code = (neighbour << low) | (worst.row & ((1 << low) - 1))
    if code >= rows:
        raise ValueError(f"code {code}, which selects {half}{neighbour} beside {worst.line} of slowest row "
                         f"{worst.row}, is not a row of an array of {rows} rows")
    return code, worst.row

"""Two-half predecode and the taps of each line."""

import math

FEWEST_ROWS = 16
MOST_ROWS = 256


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

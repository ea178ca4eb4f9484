"""Table lookup as OpenSTA does it."""

import bisect

import numpy as np


class TableError(ValueError):
    pass


def _interval(index, value: float):
    """Interval and fraction of value on an axis, extended linearly past its ends."""
    if len(index) == 1:
        return 0, 0.0
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"index {list(index)} is not strictly increasing")
    position = bisect.bisect_right(index, value) - 1
    position = min(max(position, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def lookup(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear inside the table, linear extrapolation outside it."""
    table = np.asarray(values, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise TableError(f"table of shape {table.shape} does not match indices {len(index_1)} by {len(index_2)}")
    i, u = _interval(list(index_1), x)
    j, v = _interval(list(index_2), y)
    i_next = i + 1 if len(index_1) > 1 else i
    j_next = j + 1 if len(index_2) > 1 else j
    return float(
        (1 - u) * (1 - v) * table[i, j]
        + u * (1 - v) * table[i_next, j]
        + (1 - u) * v * table[i, j_next]
        + u * v * table[i_next, j_next]
    )



def lookup_1d(index, values, x: float) -> float:
    """Linear interpolation on a one-index table, extended past its ends."""
    return lookup(index, [0.0], np.asarray(values, dtype=float).reshape(-1, 1), x, 0.0)

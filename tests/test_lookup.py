"""Table lookup against hand-computed values."""

import numpy as np
import pytest

from taprow.liberty.lookup import TableError, lookup, lookup_1d

# v = 1 + 2x + 3y + 5xy + x*x, whose x*x term is not bilinear
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 3.0]
VALUES = [
    [1.0, 7.0, 10.0],
    [4.0, 20.0, 28.0],
    [16.0, 52.0, 70.0],
]


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x


def test_table_is_the_surface():
    print("table entries are the surface at the grid points, all different")
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert VALUES[i][j] == surface(x, y)
    assert len({value for row in VALUES for value in row}) == 9


@pytest.mark.parametrize("x, y", [(x, y) for x in INDEX_1 for y in INDEX_2])
def test_on_grid_points(x, y):
    print(f"lookup on grid point ({x}, {y})")
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == surface(x, y)


# (x, y, expected), each worked by hand from the four corners of its cell
INSIDE = [
    (0.5, 1.0, 8.0),
    (2.0, 2.5, 42.5),
    (1.5, 2.5, 33.25),
    (2.0, 2.25, 39.25),
]


def test_interpolation_is_not_the_surface():
    print("the x*x term makes the interpolation differ from the surface")
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 2.5) != pytest.approx(surface(2.0, 2.5))


# linear extrapolation from the end interval of each axis, as OpenSTA does
OUTSIDE = [
    (-1.0, 0.0, -2.0),
    (5.0, 3.0, 112.0),
    (1.0, -2.0, -12.0),
    (3.0, 4.0, 88.0),
    (4.0, 5.0, 137.0),
    (-1.0, -1.0, 0.0),
]


@pytest.mark.parametrize("x, y, expected", INSIDE + OUTSIDE)
def test_lookup_points(x, y, expected):
    print(f"lookup at ({x}, {y}) gives {expected}")
    assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_one_dimensional():
    print("lookup_1d interpolates and extrapolates")
    assert lookup_1d([1.0, 2.0, 4.0], [10.0, 30.0, 40.0], 3.0) == pytest.approx(35.0)
    assert lookup_1d([1.0, 2.0, 4.0], [10.0, 30.0, 40.0], 0.0) == pytest.approx(-10.0)
    assert lookup_1d([1.0, 2.0, 4.0], [10.0, 30.0, 40.0], 6.0) == pytest.approx(50.0)


def test_shape_mismatch_fails():
    print("a 3 by 2 table on 3 by 3 indices fails")
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, np.array(VALUES)[:, :2], 1.0, 1.0)
    with pytest.raises(TableError):
        lookup(INDEX_1, INDEX_2, np.array(VALUES).T[:2], 1.0, 1.0)


@pytest.mark.parametrize("index", [[0.0, 1.0, 1.0], [0.0, 3.0, 1.0], [3.0, 1.0, 0.0]])
def test_non_increasing_index_fails(index):
    print(f"index {index} fails on either axis")
    with pytest.raises(TableError):
        lookup(index, INDEX_2, VALUES, 0.5, 0.5)
    with pytest.raises(TableError):
        lookup(INDEX_1, index, VALUES, 0.5, 0.5)

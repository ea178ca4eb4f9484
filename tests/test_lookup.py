"""Table lookup against hand-computed values."""

from pathlib import Path

import numpy as np
import pytest

from taprow.liberty.lookup import TableError, arc_table, lookup, lookup_1d, lookup_table
from taprow.liberty.model import LibertyError
from taprow.liberty.reader import read

TABLES = Path(__file__).resolve().parent / "cases" / "lookup_tables.lib"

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


# Tables of tests/cases/lookup_tables.lib

@pytest.fixture(scope="module")
def library():
    return read(TABLES)


SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.04]
CELL_RISE = [
    [10.0, 14.0, 21.0],
    [12.0, 17.0, 26.0],
    [15.0, 22.0, 35.0],
]


def point(slew, load):
    return {"input_net_transition": slew, "total_output_net_capacitance": load}


def test_case_table_is_not_bilinear(library):
    print("case table: four different corners, and a load slope that changes along each row")
    table = arc_table(library, "inv", "Y", "A", "cell_rise")
    assert np.array_equal(table.table.values, CELL_RISE)
    corners = {CELL_RISE[0][0], CELL_RISE[0][-1], CELL_RISE[-1][0], CELL_RISE[-1][-1]}
    assert len(corners) == 4
    for row in CELL_RISE:
        assert (row[1] - row[0]) / (LOADS[1] - LOADS[0]) != (row[2] - row[1]) / (LOADS[2] - LOADS[1])


# (slew, load, expected), worked by hand from the four cell_rise entries around the point.
# Each sum weighs the entries at (slew, load) low-low, high-low, low-high and high-high by
# (1 - u)(1 - v), u(1 - v), (1 - u)v and uv, where u and v are the fractions along the slew and load intervals.
TABLE_POINTS = [
    # first interval of both axes, u = 0.25, v = 0.75
    (0.125, 0.0175, 0.75 * 0.25 * 10 + 0.25 * 0.25 * 12 + 0.75 * 0.75 * 14 + 0.25 * 0.75 * 17),
    # last interval of both axes, u = 0.75, v = 0.5
    (0.35, 0.03, 0.25 * 0.5 * 17 + 0.75 * 0.5 * 22 + 0.25 * 0.5 * 26 + 0.75 * 0.5 * 35),
    # below the first slew, u = -0.5, v = 0.5
    (0.05, 0.015, 1.5 * 0.5 * 10 - 0.5 * 0.5 * 12 + 1.5 * 0.5 * 14 - 0.5 * 0.5 * 17),
    # above the last slew, u = 1.5, v = 0.5
    (0.5, 0.03, -0.5 * 0.5 * 17 + 1.5 * 0.5 * 22 - 0.5 * 0.5 * 26 + 1.5 * 0.5 * 35),
    # below the first load, u = 0.5, v = -0.5
    (0.15, 0.005, 0.5 * 1.5 * 10 + 0.5 * 1.5 * 12 - 0.5 * 0.5 * 14 - 0.5 * 0.5 * 17),
    # above the last load, u = 0.5, v = 1.5
    (0.3, 0.05, 0.5 * -0.5 * 17 + 0.5 * -0.5 * 22 + 0.5 * 1.5 * 26 + 0.5 * 1.5 * 35),
    # beyond both last entries, u = 2, v = 2
    (0.6, 0.06, -1 * -1 * 17 + 2 * -1 * 22 + -1 * 2 * 26 + 2 * 2 * 35),
    # before both first entries, u = -1, v = -1
    (0.0, 0.0, 2 * 2 * 10 + -1 * 2 * 12 + 2 * -1 * 14 + -1 * -1 * 17),
]


@pytest.mark.parametrize("cell", ["inv", "inv_load_first"])
@pytest.mark.parametrize("slew, load, expected", TABLE_POINTS)
def test_table_lookup(library, cell, slew, load, expected):
    print(f"{cell} cell_rise at slew {slew} and load {load} gives {expected}")
    table = arc_table(library, cell, "Y", "A", "cell_rise")
    assert lookup_table(library, table, point(slew, load)) == pytest.approx(expected, rel=1e-9)


def test_load_first_is_the_transpose(library):
    print("inv_load_first holds the inv table with load as index_1")
    slew_first = arc_table(library, "inv", "Y", "A", "cell_rise").table.values
    load_first = arc_table(library, "inv_load_first", "Y", "A", "cell_rise").table.values
    assert np.array_equal(load_first, slew_first.T)


@pytest.mark.parametrize("slew, expected", [
    (0.3, 0.7 + 0.5 * (1.3 - 0.7)),
    (0.05, 0.5 - 0.5 * (0.7 - 0.5)),
    (0.5, 1.3 + 0.5 * (1.3 - 0.7)),
])
def test_one_index_table(library, slew, expected):
    print(f"one-index rise_power at slew {slew} gives {expected}")
    table = library.child("cell", "inv").child("pin", "A").child("internal_power").child("rise_power")
    assert lookup_table(library, table, {"input_transition_time": slew}) == pytest.approx(expected, rel=1e-9)


def test_constraint_table(library):
    print("setup rise_constraint of dff at related slew 0.2 and constrained slew 0.4")
    table = arc_table(library, "dff", "D", "CLK", "rise_constraint", timing_type="setup_rising")
    found = lookup_table(library, table, {"related_pin_transition": 0.2, "constrained_pin_transition": 0.4})
    # u = 0.25, v = 0.75 on the 2 by 2 table
    expected = 0.75 * 0.25 * 0.05 + 0.25 * 0.25 * 0.02 + 0.75 * 0.75 * 0.09 + 0.25 * 0.75 * 0.07
    assert found == pytest.approx(expected, rel=1e-9)


def test_scalar_table(library):
    print("scalar tables give their value for an empty point and refuse a variable")
    power = library.child("cell", "inv").child("pin", "A").child("internal_power").child("fall_power")
    assert lookup_table(library, power, {}) == 0.25
    setup = arc_table(library, "dff", "D", "CLK", "fall_constraint")
    assert lookup_table(library, setup, {}) == 0.08
    with pytest.raises(TableError, match=r"fall_power\(scalar\): the table has no variable input_transition_time"):
        lookup_table(library, power, {"input_transition_time": 0.1})


def test_three_index_table_fails(library):
    print("a table of three indices fails, naming the table")
    table = arc_table(library, "and2", "X", "B", "cell_fall")
    with pytest.raises(TableError, match=r"cell\(and2\)/pin\(X\)/.*/cell_fall\(delay_three\): a table of 3 indices"):
        lookup_table(library, table, point(0.2, 0.02) | {"related_out_total_output_net_capacitance": 0.02})


def test_missing_variable_fails(library):
    print("a point without the load fails, naming the table and its variables")
    table = arc_table(library, "inv", "Y", "A", "cell_rise")
    expected = (r"cell_rise\(delay_slew_first\): the point lacks total_output_net_capacitance\. "
                r"Its variables are input_net_transition, total_output_net_capacitance$")
    with pytest.raises(TableError, match=expected):
        lookup_table(library, table, {"input_net_transition": 0.2})


def test_unknown_variable_fails(library):
    print("a point with a variable the table lacks fails, even beside both of its own")
    table = arc_table(library, "inv_load_first", "Y", "A", "cell_rise")
    with pytest.raises(TableError, match=r"inv_load_first.*has no variable input_transition_time"):
        lookup_table(library, table, point(0.2, 0.02) | {"input_transition_time": 0.2})


def test_missing_template_fails():
    print("a table whose template has gone from the library fails, naming the table and the template")
    library = read(TABLES)
    library.groups = [group for group in library.groups if group.name != "delay_slew_first"]
    table = arc_table(library, "inv", "Y", "A", "cell_rise")
    with pytest.raises(LibertyError, match=r"cell\(inv\)/.*/cell_rise\(delay_slew_first\): template delay_slew_first"):
        lookup_table(library, table, point(0.2, 0.02))


def test_table_with_non_increasing_index_fails(library):
    print("cell_fall of inv, whose own index_1 goes back, fails on lookup")
    table = arc_table(library, "inv", "Y", "A", "cell_fall")
    with pytest.raises(TableError, match=r"cell_fall\(delay_slew_first\): index_1 \(0.1, 0.4, 0.2\) is not strictly"):
        lookup_table(library, table, point(0.2, 0.02))


def test_arc_selection(library):
    print("timing_type and when pick one table among several on the same arc")
    hold = arc_table(library, "dff", "D", "CLK", "rise_constraint", timing_type="hold_rising")
    assert hold.table.values[0, 0] == -0.03
    assert lookup_table(library, arc_table(library, "and2", "X", "A", "cell_rise", when="!B"), {}) == 0.13
    assert lookup_table(library, arc_table(library, "and2", "X", "A", "cell_rise", when="B"), {}) == 0.11
    combinational = arc_table(library, "inv", "Y", "A", "cell_rise", timing_type="combinational")
    assert combinational is arc_table(library, "inv", "Y", "A", "cell_rise")


def test_arc_without_table_fails(library):
    print("an arc from B, which inv lacks, fails, listing the tables of Y")
    with pytest.raises(LibertyError, match=r"pin\(Y\) has 0 tables cell_rise from B, not one. "
                                           r"There are: timing\[related_pin=A.*\]/cell_rise, .*/cell_fall"):
        arc_table(library, "inv", "Y", "B", "cell_rise")


def test_arc_with_two_tables_fails(library):
    print("rise_constraint from CLK to D without timing_type matches setup and hold, and fails")
    with pytest.raises(LibertyError, match=r"has 2 tables rise_constraint from CLK, not one.*"
                                           r"setup_rising\]/rise_constraint.*hold_rising\]/rise_constraint"):
        arc_table(library, "dff", "D", "CLK", "rise_constraint")


@pytest.mark.parametrize("cell, pin, listed", [("nand2", "Y", "inv, inv_load_first, and2, dff"), ("inv", "Z", "A, Y")])
def test_missing_cell_or_pin_fails(library, cell, pin, listed):
    print(f"arc on {cell}/{pin} fails, listing {listed}")
    with pytest.raises(LibertyError, match=f"There are: {listed}$"):
        arc_table(library, cell, pin, "A", "cell_rise")

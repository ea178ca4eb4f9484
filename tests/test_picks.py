"""Worst-case tables, constraint judging, pin capacitance and constraint levels."""

import math

import numpy as np
import pytest

from taprow.characterise.capacitance import charges_to_capacitance
from taprow.characterise.constraints import (
    FLOP_KINDS, LATCH_KINDS, ConstraintError, Kind, judge, judge_hold, neighbour_guess,
)
from taprow.characterise.tables import TableError, worst
from taprow.spice.runner import SpiceError

VDD = 1.8

FIRST = [[1.0, 5.0, 3.0], [7.0, 2.0, 9.0]]
SECOND = [[4.0, 2.0, 3.5], [6.0, 8.0, 1.0]]
LARGER = [[4.0, 5.0, 3.5], [7.0, 8.0, 9.0]]


@pytest.mark.parametrize("tables", [[FIRST, SECOND], [SECOND, FIRST]])
def test_worst_entry_by_entry(tables):
    print("worst: the larger entry wins in either order")
    assert np.array_equal(worst(tables), np.array(LARGER))


def test_worst_of_one_and_three():
    print("worst: one table is its own worst, three tables take the largest")
    assert np.array_equal(worst([FIRST]), np.array(FIRST))
    third = [[0.0, 6.0, 0.0], [0.0, 0.0, 0.0]]
    assert np.array_equal(worst([FIRST, third, SECOND]), np.array([[4.0, 6.0, 3.5], [7.0, 8.0, 9.0]]))


def test_worst_of_different_shapes_fails():
    print("worst: tables of different shapes fail")
    with pytest.raises(TableError):
        worst([FIRST, [[1.0, 2.0], [3.0, 4.0]]])
    with pytest.raises(TableError):
        worst([FIRST, np.array(FIRST).T])


def test_worst_of_nothing_fails():
    print("worst: an empty list fails")
    with pytest.raises(TableError):
        worst([])


# a power of two keeps 110% of the reference exact
REFERENCE = 0.125
PUSHED = 0.1375


def test_judge_pushout():
    print("judge: CLK to Q pushed out exactly 10% passes, just past fails")
    assert PUSHED == 1.1 * REFERENCE
    assert judge(VDD, REFERENCE, REFERENCE, VDD, VDD)
    assert judge(VDD, PUSHED, REFERENCE, VDD, VDD)
    assert not judge(VDD, math.nextafter(PUSHED, 1.0), REFERENCE, VDD, VDD)
    assert not judge(VDD, 0.14, REFERENCE, VDD, VDD)


@pytest.mark.parametrize("captured", [VDD, 0.0])
def test_judge_wrong_level_fails(captured):
    print(f"judge: Q at the opposite rail to {captured} V fails")
    assert not judge(VDD - captured, REFERENCE, REFERENCE, captured, VDD)
    assert not judge(VDD - captured, None, REFERENCE, captured, VDD)


@pytest.mark.parametrize("captured, sign", [(VDD, -1.0), (0.0, 1.0)])
def test_judge_level_band(captured, sign):
    print(f"judge: Q just inside and just outside 10% of the rail at {captured} V")
    assert judge(captured + sign * 0.1799, REFERENCE, REFERENCE, captured, VDD)
    assert not judge(captured + sign * 0.1801, REFERENCE, REFERENCE, captured, VDD)


def test_judge_level_without_crossing_fails():
    print("judge: Q at the right level that never crossed its threshold is an error")
    with pytest.raises(ConstraintError):
        judge(VDD, None, REFERENCE, VDD, VDD)


def test_charges_to_capacitance():
    print("charges_to_capacitance: rise is -q_rise/vdd and fall is q_fall/vdd")
    rise, fall = charges_to_capacitance(-3.6e-15, 2.7e-15, VDD, "inv pin A")
    assert rise == pytest.approx(2.0e-15, rel=1e-12, abs=0)
    assert fall == pytest.approx(1.5e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("charge_rise, charge_fall", [(3.6e-15, 2.7e-15), (-3.6e-15, -2.7e-15),
                                                      (0.0, 2.7e-15), (-3.6e-15, 0.0)])
def test_charges_of_wrong_sign_fail(charge_rise, charge_fall):
    print(f"charges_to_capacitance: rise {charge_rise} C and fall {charge_fall} C fail")
    with pytest.raises(SpiceError, match="inv pin A"):
        charges_to_capacitance(charge_rise, charge_fall, VDD, "inv pin A")


# (timing_type, data edge): D before the first edge, D at the clock edge, D after the data edge, Q kept
LEVELS = {
    ("setup_rising", "rise"): (0.0, 0.0, VDD, VDD),
    ("setup_rising", "fall"): (VDD, VDD, 0.0, 0.0),
    ("hold_rising", "rise"): (VDD, 0.0, VDD, 0.0),
    ("hold_rising", "fall"): (0.0, VDD, 0.0, VDD),
    ("setup_falling", "rise"): (0.0, 0.0, VDD, VDD),
    ("setup_falling", "fall"): (VDD, VDD, 0.0, 0.0),
    ("hold_falling", "rise"): (0.0, 0.0, VDD, 0.0),
    ("hold_falling", "fall"): (VDD, VDD, 0.0, VDD),
}


@pytest.mark.parametrize("key", list(LEVELS))
def test_kind_levels(key):
    print(f"Kind {key[0]} {key[1]}: D levels and the Q level that must result")
    kind = Kind(*key)
    v0, v1, v2, captured = LEVELS[key]
    assert kind.levels(VDD) == (v0, v1, v2)
    assert kind.captured(VDD) == captured
    assert kind.captured(VDD) != v2 or kind.setup
    assert kind.table == f"{key[1]}_constraint"
    assert kind.latch == key[0].endswith("falling")
    assert kind.closing == ("fall" if kind.latch else "rise")
    assert kind.start(VDD) == (v1 if kind.latch else v0)


def test_four_kinds_each():
    print("FLOP_KINDS and LATCH_KINDS: setup and hold for each data edge, against the rising or falling edge")
    assert {(kind.timing_type, kind.data_edge) for kind in FLOP_KINDS} == {k for k in LEVELS if k[0].endswith("rising")}
    assert {(kind.timing_type, kind.data_edge) for kind in LATCH_KINDS} == {k for k in LEVELS
                                                                          if k[0].endswith("falling")}


@pytest.mark.parametrize("held", [0.0, VDD])
@pytest.mark.parametrize("stray, passes", [(0.17, True), (0.19, False)])
def test_judge_hold_band(held, stray, passes):
    print(f"judge_hold: Q held at {held} V strays {stray} V toward the other rail, the band is 0.18 V")
    toward = stray if held == 0.0 else -stray
    result = {"qend": held, "qmax": max(held, held + toward), "qmin": min(held, held + toward)}
    assert judge_hold(result, held, VDD) is passes


@pytest.mark.parametrize("name", ["qmax", "qmin", "qend"])
def test_judge_hold_each_measure(name):
    print(f"judge_hold: a stray seen only in {name} fails the hold")
    result = {"qend": 0.0, "qmax": 0.0, "qmin": 0.0}
    result[name] = 0.3 if name != "qmin" else -0.3
    assert not judge_hold(result, 0.0, VDD)


def test_neighbour_guess():
    print("neighbour_guess: none for the first point, the one neighbour on an edge, bilinear inside")
    # a 3 by 3 table, rows first, whose values all differ
    table = [10.0, 14.0, 30.0, 11.0, 17.0, 40.0, 25.0, 26.0, 70.0]
    assert neighbour_guess(table[:0], 0, 0, 3) is None
    assert neighbour_guess(table[:1], 0, 1, 3) == 10.0
    assert neighbour_guess(table[:2], 0, 2, 3) == 14.0
    assert neighbour_guess(table[:3], 1, 0, 3) == 10.0
    assert neighbour_guess(table[:4], 1, 1, 3) == 11.0 + 14.0 - 10.0
    assert neighbour_guess(table[:5], 1, 2, 3) == 17.0 + 30.0 - 14.0
    assert neighbour_guess(table[:6], 2, 0, 3) == 11.0
    assert neighbour_guess(table[:8], 2, 2, 3) == 26.0 + 40.0 - 17.0

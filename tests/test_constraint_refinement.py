"""Refined constraint tables and their place in the written library."""

import math

import numpy as np
import pytest

from taprow.characterise.bisection import RESOLUTION
from taprow.characterise.cells import cell_spec
from taprow.characterise.constraints import CONSTRAINT_SLEWS, Kind, refine_constraint
from taprow.characterise.grid import Miss, Refinement, arc_limit
from taprow.characterise.kitcells import assemble, checked_table
from taprow.liberty.lookup import lookup

VDD = 1.8
FLOP = "sky130_fd_sc_hd__dfxtp_1"
# a trial's label gives its skew to 0.01 ps
LABEL_ROUNDING = 0.005e-12


class SetupFlop:
    """Captures D's rise when it leads CLK by at least edge(clock slew, data slew), slews in ns."""

    def __init__(self, edge):
        self.edge = edge
        self.points = []

    def run(self, point, optional=()):
        label = point.label
        clock = float(label.split(" clock slew ")[1].split()[0])
        data = float(label.split(" data slew ")[1].split()[0])
        skew = float(label.split(" skew ")[1].split()[0]) * 1e-12
        if not self.points or self.points[-1] != (clock, data):
            self.points.append((clock, data))
        captured = skew >= self.edge(clock, data)
        return {"qstart": 0.0, "qend": VDD if captured else 0.0, "delay": 3e-10 if captured else None,
                "slew": None}


def plane(clock: float, data: float) -> float:
    return 40e-12 + 30e-12 * clock + 60e-12 * data


def bent(clock: float, data: float) -> float:
    """A setup that bends with both slews, as dfxtp_1's does."""
    return 40e-12 + 80e-12 * math.sqrt(clock / 1.5) + 120e-12 * math.sqrt(data / 1.5)


def quiet(text):
    pass


def test_plane_needs_no_refinement(setup):
    print("refine_constraint: a setup linear in both slews keeps the 5 by 5 grid, checked once")
    cell = SetupFlop(plane)
    refined = refine_constraint(cell, setup, cell_spec(FLOP), Kind("setup_rising", "rise"), progress=quiet)
    print(f"  grid {refined.slews} by {refined.loads}, {len(cell.points)} points bisected")
    assert refined.slews == list(CONSTRAINT_SLEWS) and refined.loads == list(CONSTRAINT_SLEWS)
    assert refined.rounds == 0 and refined.checked and not refined.misses
    labelled = (0.01, 0.0349964, 0.122475, 0.428616, 1.5)
    assert cell.points[:25] == [(clock, data) for clock in labelled for data in labelled]
    assert len(cell.points) == 25 + 4 * 5 * 2 + 4 * 4


def test_bent_setup_gains_points_on_both_axes(setup):
    print("refine_constraint: a setup that bends with both slews meets the bound off the grid")
    refined = refine_constraint(SetupFlop(bent), setup, cell_spec(FLOP), Kind("setup_rising", "rise"), progress=quiet)
    print(f"  clock slews {refined.slews}, data slews {refined.loads}, {refined.rounds} rounds")
    assert set(CONSTRAINT_SLEWS) < set(refined.slews) and set(CONSTRAINT_SLEWS) < set(refined.loads)
    assert refined.checked
    grid = np.array([[refined.values[(c, d)]["rise_constraint"] for d in refined.loads] for c in refined.slews])

    # off the grid in both axes, then in the last interval of both
    for clock, data in ((0.05, 0.6), (1.4, 1.45)):
        stated, direct = lookup(refined.slews, refined.loads, grid, clock, data), bent(clock, data)
        print(f"  clock {clock}, data {data}: table {stated * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps")
        assert abs(stated - direct) <= arc_limit(direct, 1.0)


def test_grid_values_are_the_bisected_edges(setup):
    print("refine_constraint: each value lies within the resolution above the cell's edge")
    refined = refine_constraint(SetupFlop(bent), setup, cell_spec(FLOP), Kind("setup_rising", "rise"), progress=quiet)
    for (clock, data), entry in refined.values.items():
        # The stand-in reads slews and skew from the trial's label, which rounds them.
        edge = bent(float(f"{clock:g}"), float(f"{data:g}"))
        assert edge - LABEL_ROUNDING <= entry["rise_constraint"] <= edge + RESOLUTION + LABEL_ROUNDING


def refinement(misses: list) -> Refinement:
    slews = [0.01, 1.5]
    values = {(s, d): {"rise_constraint": 100e-12 + 10e-12 * s + 20e-12 * d} for s in slews for d in slews}
    return Refinement(slews, list(slews), values, rounds=3, misses=misses, checked=True)


def test_table_inside_the_bound_is_written(setup):
    print("checked_table: a miss of half the bound and a little more stays in the library")
    kept, entry = checked_table(setup, refinement([Miss("rise_constraint", 0.755, 0.01, 100e-12, 104.9e-12)]),
                                "rise_constraint", "constraint_x", progress=quiet)
    assert kept is not None and entry["written"] and entry["past_the_bound"] == []
    assert np.allclose(kept.values * setup.time_scale, [[100.2e-12, 130.0e-12], [115.1e-12, 145.0e-12]])


@pytest.mark.parametrize("first, second", [(106.0, 110.0), (110.0, 106.0)])
def test_table_past_the_bound_is_left_out(setup, first, second):
    print(f"checked_table: misses of {first} and {second} ps against 100 ps leave the table out, naming the worse")
    said = []
    misses = [Miss("rise_constraint", 0.755, 0.01, 100e-12, first * 1e-12),
              Miss("rise_constraint", 0.755, 1.5, 100e-12, second * 1e-12)]
    kept, entry = checked_table(setup, refinement(misses), "rise_constraint", "constraint_x", said.append)
    print(f"  {said}")
    assert kept is None and not entry["written"] and len(entry["past_the_bound"]) == 2
    assert said == [f"constraint_x left out: interpolated 110.00 ps against 100.00 ps direct at 0.755, "
                    f"{0.01 if first == 110.0 else 1.5:g}"]


def test_unchecked_final_grid_fails(setup):
    print("checked_table: a table whose final grid was not checked cannot be written")
    unchecked = refinement([])
    unchecked.checked = False
    with pytest.raises(RuntimeError, match="not checked"):
        checked_table(setup, unchecked, "rise_constraint", "constraint_x", progress=quiet)


def test_timing_group_with_no_table_left_is_left_out(setup):
    print("assemble: dfxtp_1 with both setup tables past the bound writes hold_rising alone on D")
    spec = cell_spec(FLOP)
    past = [Miss("rise_constraint", 0.755, 0.01, 100e-12, 110e-12)]
    constraints = {}
    for timing_type in ("setup_rising", "hold_rising"):
        for name in ("rise_constraint", "fall_constraint"):
            grid = refinement(past if timing_type == "setup_rising" else [])
            grid.values = {point: {name: value["rise_constraint"]} for point, value in grid.values.items()}
            grid.misses = [Miss(name, m.slew, m.load, m.direct, m.interpolated) for m in grid.misses]
            constraints[(timing_type, name)] = grid
    result = {"spec": spec, "outputs": {}, "constraints": constraints, "widths": {},
              "capacitance": {"CLK": (1e-3, 1e-3), "D": (2e-3, 2e-3)}}
    said = []
    library, report = assemble(setup, {FLOP: result}, "test_library", "", said.append)
    pin = next(pin for pin in library.cells[0].pins if pin.name == "D")
    print(f"  D has {[(t.timing_type, [table.name for table in t.tables]) for t in pin.timings]}")
    assert [t.timing_type for t in pin.timings] == ["hold_rising"]
    assert [table.name for table in pin.timings[0].tables] == ["fall_constraint", "rise_constraint"]
    assert not report[FLOP]["setup_rising rise_constraint"]["written"]
    assert report[FLOP]["hold_rising fall_constraint"]["written"]
    assert len(said) == 2
    assert {template.name for template in library.templates} == {
        "constraint_dfxtp_1_hold_rising_fall_constraint", "constraint_dfxtp_1_hold_rising_rise_constraint"}


def test_pulse_table_is_written_on_one_axis(setup):
    print("checked_table: a table of one load is written over slew alone, and its entry has no second index")
    values = {(0.01, 0.002): {"rise_constraint": 100e-12}, (1.5, 0.002): {"rise_constraint": 140e-12}}
    refined = Refinement([0.01, 1.5], [0.002], values, checked=True)
    kept, entry = checked_table(setup, refined, "rise_constraint", "pulse_x", progress=quiet)
    assert kept.indices == ([0.01, 1.5],) and np.allclose(kept.values * setup.time_scale, [100e-12, 140e-12])
    assert "index_2" not in entry and entry["written"]

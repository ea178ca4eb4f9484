"""Index grids, miss limits and refinement."""

import math

import pytest

from taprow.characterise.grid import (
    REFINE_ROUNDS,
    Miss,
    Refinement,
    arc_limit,
    check_points,
    find_misses,
    geometric,
    inside,
    line_guess,
    midpoints,
    miss_limit,
    over_bound,
    quarter_points,
    refine,
    splits,
)

NS = 1e-9
PS = 1e-12


def test_geometric_spacing():
    print("geometric: 5 points from 0.01 to 1.5 with a constant ratio")
    index = geometric(0.01, 1.5, 5)
    assert len(index) == 5
    assert index[0] == 0.01 and index[-1] == 1.5
    assert index[2] == 0.1224745
    ratios = [high / low for low, high in zip(index, index[1:])]
    assert all(ratio == pytest.approx(150 ** 0.25, rel=1e-5) for ratio in ratios)


@pytest.mark.parametrize("low, high, count", [(0.01, 1.5, 1), (0.0, 1.5, 5), (-1.0, 1.5, 5), (1.5, 1.5, 5),
                                              (1.5, 0.01, 5)])
def test_geometric_rejects(low, high, count):
    print(f"geometric({low}, {high}, {count}) fails")
    with pytest.raises(ValueError):
        geometric(low, high, count)


def test_midpoints():
    print("midpoints of each interval")
    assert midpoints([1.0, 2.0, 4.0, 8.0]) == [1.5, 3.0, 6.0]
    assert midpoints([1.0]) == []


def test_check_points():
    print("check points: axis midpoints on each grid line and cell centres")
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0]
    points = check_points(slews, loads)
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1
    assert set(points) == {
        (1.5, 10.0), (3.0, 10.0), (1.5, 20.0), (3.0, 20.0),
        (1.0, 15.0), (2.0, 15.0), (4.0, 15.0),
        (1.5, 15.0), (3.0, 15.0),
    }
    five = geometric(0.01, 1.5, 5)
    assert len(check_points(five, five)) == 4 * 5 + 5 * 4 + 4 * 4


def test_miss_limit_values():
    print("miss_limit: 2.5% of the value above a floor of 1 ps")
    assert miss_limit(1.0, NS) == pytest.approx(0.025)
    assert miss_limit(-1.0, NS) == pytest.approx(0.025)
    assert miss_limit(0.01, NS) == pytest.approx(0.001)
    assert miss_limit(0.0, NS) == pytest.approx(0.001)
    assert miss_limit(0.04, NS) == pytest.approx(0.001)
    assert miss_limit(100.0, PS) == pytest.approx(2.5)
    assert miss_limit(10.0, PS) == pytest.approx(1.0)


def one_check(direct: float, interpolated: float):
    """A 2 by 2 grid whose interpolation is flat, with one check point off it."""
    slews, loads = [0.0, 1.0], [0.0, 1.0]
    values = {point: {"cell_rise": interpolated} for point in [(s, l) for s in slews for l in loads]}
    for point in check_points(slews, loads):
        values[point] = {"cell_rise": interpolated}
    values[(0.5, 0.0)] = {"cell_rise": direct}
    return find_misses(slews, loads, values, ["cell_rise"], NS)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("direct, bound", [(1.0, 0.025), (0.01, 0.001)], ids=["fraction", "floor"])
def test_miss_bound(sign, direct, bound):
    """Just inside the bound is no miss, just past it is one, with the interpolation on either side."""
    print(f"bound {bound * 1000:g} ps at {direct * 1000:g} ps, interpolation {'above' if sign > 0 else 'below'}")
    inside, _ = one_check(direct, direct + sign * bound * (1 - 1e-6))
    outside, worst = one_check(direct, direct + sign * bound * (1 + 1e-6))
    assert inside == []
    assert len(outside) == 1
    miss = outside[0]
    assert (miss.slew, miss.load, miss.direct) == (0.5, 0.0, direct)
    assert miss.error == pytest.approx(sign * bound / direct, rel=1e-4)
    assert worst["cell_rise"] == pytest.approx(bound / direct, rel=1e-4)


def test_miss_error_at_zero():
    print("a miss at a zero direct value has an infinite error")
    assert Miss("cell_rise", 0.5, 0.0, 0.0, 0.01).error == math.inf


def test_splits():
    print("splits: the interval of each miss is halved on the axes it lies between")
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    misses = [
        Miss("cell_rise", 1.5, 10.0, 1.0, 2.0),
        Miss("cell_rise", 3.0, 15.0, 1.0, 2.0),
        Miss("cell_fall", 2.0, 30.0, 1.0, 2.0),
    ]
    assert splits(slews, loads, misses) == ([1.0, 1.5, 2.0, 3.0, 4.0], [10.0, 15.0, 20.0, 30.0, 40.0])
    assert splits(slews, loads, []) == (slews, loads)


# a ramp of slope A starting at slew 1/3 on a flat 60 ns: the miss in the interval holding
# the kink is A/6, A/12, A/24, A/48, A/96 after 0 to 4 rounds, against a limit of about 1.5 ns
KINK = 1.0 / 3.0
BASE = 60.0


class Bench:
    """Fake measurement that counts what it is asked for."""

    def __init__(self, slope: float):
        self.slope = slope
        self.calls = 0
        self.seen = set()

    def value(self, slew, load):
        return {
            "cell_rise": BASE + self.slope * max(0.0, slew - KINK),
            "rise_transition": 1.0 + 2.0 * slew + 3.0 * load + 5.0 * slew * load,
        }

    def __call__(self, points):
        self.calls += 1
        assert not self.seen & set(points), "a point was measured twice"
        self.seen |= set(points)
        return {point: self.value(*point) for point in points}


NAMES = ["cell_rise", "rise_transition"]


def check_again(bench, result):
    """The misses of the final grid, from a direct measurement of its check points."""
    values = {**result.values, **{point: bench.value(*point) for point in check_points(result.slews, result.loads)}}
    misses, _ = find_misses(result.slews, result.loads, values, NAMES, NS)
    return misses


def test_refine_converges_in_two_rounds():
    print("refine: a kink that needs two rounds converges in two, and its final grid is checked")
    bench = Bench(24.0)
    result = refine(bench, [0.0, 1.0], [0.0, 1.0], NAMES, NS, progress=print)
    assert result.rounds == 2
    assert result.checked and result.misses == []
    assert result.slews == [0.0, 0.25, 0.5, 1.0]
    # Expect one call a round, because every split grid point was already a check point.
    assert bench.calls == 2 + 2


def test_refine_stops_after_three_rounds():
    print("refine: a kink that needs three rounds stops after the third split, with its final grid unchecked")
    bench = Bench(48.0)
    result = refine(bench, [0.0, 1.0], [0.0, 1.0], NAMES, NS, progress=print)
    assert REFINE_ROUNDS == 3
    assert result.rounds == 3
    assert not result.checked
    assert result.slews == [0.0, 0.25, 0.375, 0.5, 1.0]
    assert bench.calls == 2 + 2
    assert all((s, l) in result.values for s in result.slews for l in result.loads)
    assert check_again(bench, result) == []

    print("refine: the same kink with the final check converges, at one more call")
    checked_bench = Bench(48.0)
    checked = refine(checked_bench, [0.0, 1.0], [0.0, 1.0], NAMES, NS, final_check=True)
    assert checked.rounds == 3 and checked.checked and checked.misses == []
    assert (checked.slews, checked.loads) == (result.slews, result.loads)
    assert checked_bench.calls == bench.calls + 1


def test_refine_leaves_misses_after_three_rounds():
    print("refine: a kink that needs four rounds stops at three, and the final check reports the misses left")
    bench = Bench(96.0)
    result = refine(bench, [0.0, 1.0], [0.0, 1.0], NAMES, NS, final_check=True)
    assert result.rounds == 3 and result.checked
    assert {miss.table for miss in result.misses} == {"cell_rise"}
    assert result.slews == [0.0, 0.25, 0.375, 0.5, 1.0]
    assert {miss.slew for miss in result.misses} == {0.3125}
    assert all(abs(miss.interpolated - miss.direct) == pytest.approx(2.0) for miss in result.misses)
    assert check_again(Bench(96.0), refine(Bench(96.0), [0.0, 1.0], [0.0, 1.0], NAMES, NS))

    print("refine: the same kink with a fourth round allowed converges")
    more = refine(Bench(96.0), [0.0, 1.0], [0.0, 1.0], NAMES, NS, rounds=4, final_check=True)
    assert more.rounds == 4 and more.misses == []


def test_refine_bilinear_needs_no_round():
    print("refine: a bilinear surface converges with no round")
    bench = Bench(0.0)
    slews, loads = geometric(0.01, 1.5, 5), geometric(0.0005, 0.16, 5)
    result = refine(bench, slews, loads, NAMES, NS)
    assert result.rounds == 0
    assert result.checked and result.misses == []
    assert (result.slews, result.loads) == (slews, loads)
    assert bench.calls == 2
    assert len(result.values) == 25 + len(check_points(slews, loads))
    assert result.worst["rise_transition"] < 1e-12


def test_refine_rejects_wrong_points():
    print("refine: a measurement that answers other points fails")

    def measure(points):
        return {(0.7, 0.7): {"cell_rise": 1.0}}

    with pytest.raises(RuntimeError):
        refine(measure, [0.0, 1.0], [0.0, 1.0], ["cell_rise"], NS)


@pytest.mark.parametrize("value, expected", [(100.0 * PS, 5.0 * PS), (-100.0 * PS, 5.0 * PS), (30.0 * PS, 2.0 * PS),
                                             (0.0, 2.0 * PS)])
def test_arc_limit(value, expected):
    print(f"arc_limit: {value / PS:.0f} ps allows {expected / PS:.1f} ps, twice the refinement limit")
    assert arc_limit(value, 1.0) == pytest.approx(expected)
    assert arc_limit(value / NS, NS) == pytest.approx(expected / NS)
    assert arc_limit(value, 1.0) == pytest.approx(2.0 * miss_limit(value, 1.0))


@pytest.mark.parametrize("interpolated, past", [(105.01, True), (104.99, False), (94.99, True), (95.01, False)])
def test_over_bound_just_past_the_limit(interpolated, past):
    print(f"over_bound: {interpolated} ps interpolated against 100 ps direct is {'past' if past else 'inside'} 5%")
    result = Refinement([0.0, 1.0], [0.0, 1.0], misses=[Miss("rise_constraint", 0.5, 0.0, 100.0 * PS,
                                                            interpolated * PS)])
    assert bool(over_bound(result, 1.0)) is past


def test_over_bound_uses_the_floor_near_zero():
    print("over_bound: 1.9 ps off a 3 ps value is inside the 2 ps floor, 2.1 ps is past it")
    inside = Refinement([0.0, 1.0], [0.0], misses=[Miss("t", 0.5, 0.0, 3.0 * PS, 4.9 * PS)])
    past = Refinement([0.0, 1.0], [0.0], misses=[Miss("t", 0.5, 0.0, 3.0 * PS, 5.1 * PS)])
    assert over_bound(inside, 1.0) == [] and len(over_bound(past, 1.0)) == 1


def test_line_guess_between_neighbours_on_the_second_axis():
    print("line_guess: a point between two found on its first-axis value lies on their line")
    known = {(1.0, 0.0): 10.0, (1.0, 2.0): 30.0, (0.0, 1.0): 99.0, (2.0, 1.0): 77.0}
    assert line_guess(known, (1.0, 0.5)) == pytest.approx(15.0)
    assert line_guess(known, (1.0, 1.5)) == pytest.approx(25.0)


def test_line_guess_along_the_first_axis():
    print("line_guess: with no pair on the second axis, the pair on the first axis gives the line")
    known = {(0.0, 1.0): 40.0, (4.0, 1.0): 80.0, (1.0, 3.0): 5.0}
    assert line_guess(known, (1.0, 1.0)) == pytest.approx(50.0)
    assert line_guess(known, (3.0, 1.0)) == pytest.approx(70.0)


@pytest.mark.parametrize("known, expected", [
    ({(0.0, 2.0): 7.0, (0.0, 3.0): 9.0}, 7.0),
    ({(0.0, 3.0): 9.0, (0.0, 2.0): 7.0}, 7.0),
    ({(0.0, 2.0): 9.0, (0.0, 3.0): 7.0}, 9.0),
    ({(0.0, 3.0): 7.0, (0.0, 2.0): 9.0}, 9.0),
    ({(0.0, 2.0): 9.0, (0.5, 1.0): 4.0}, 4.0),
    ({(0.5, 1.0): 4.0, (0.0, 2.0): 9.0}, 4.0),
    ({(0.0, 1.5): 9.0, (-1.0, 1.0): 4.0}, 9.0),
])
def test_line_guess_nearest_alone(known, expected):
    print(f"line_guess: with neighbours on one side only, the nearest of {known} gives {expected}")
    assert line_guess(known, (0.0, 1.0)) == expected


def test_line_guess_with_nothing_found():
    print("line_guess: no point shares an axis value, so there is no guess")
    assert line_guess({}, (0.0, 1.0)) is None
    assert line_guess({(5.0, 5.0): 1.0}, (0.0, 1.0)) is None


def test_centre_miss_splits_both_axes_by_default():
    print("splits: a miss at a cell's centre splits both of its intervals")
    misses = [Miss("t", 1.5, 15.0, 1.0, 2.0), Miss("t", 1.5, 20.0, 1.0, 2.0)]
    assert splits([1.0, 2.0], [10.0, 20.0, 30.0], misses) == ([1.0, 1.5, 2.0], [10.0, 15.0, 20.0, 30.0])


@pytest.mark.parametrize("order", [1, -1])
def test_centre_miss_with_an_edge_miss_splits_only_that_axis(order):
    print("splits, edges first: a centre miss beside an edge miss splits only the edge's axis, in either order")
    misses = [Miss("t", 1.5, 15.0, 1.0, 2.0), Miss("t", 1.0, 15.0, 1.0, 2.0)][::order]
    assert splits([1.0, 2.0], [10.0, 20.0], misses, edges_first=True) == ([1.0, 2.0], [10.0, 15.0, 20.0])


def test_lone_centre_miss_splits_both_axes_edges_first():
    print("splits, edges first: a centre miss whose edges all pass splits both intervals")
    misses = [Miss("t", 1.5, 25.0, 1.0, 2.0), Miss("t", 1.0, 15.0, 1.0, 2.0)]
    assert splits([1.0, 2.0], [10.0, 20.0, 30.0], misses, edges_first=True) == \
        ([1.0, 1.5, 2.0], [10.0, 15.0, 20.0, 25.0, 30.0])


def test_quarter_points():
    print("quarter points: a quarter, a half and three quarters of each interval at the one load")
    assert quarter_points([1.0, 2.0, 4.0], [7.0]) == [(1.25, 7.0), (1.5, 7.0), (1.75, 7.0), (2.5, 7.0), (3.0, 7.0),
                                                     (3.5, 7.0)]
    assert [point for point, _ in quarter_points([1.0, 2.0, 4.0], [7.0])][1::3] == midpoints([1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        quarter_points([1.0, 2.0], [7.0, 8.0])


def test_inside():
    print("inside: the interval a value lies strictly inside, none on the grid or outside it")
    index = [1.0, 2.0, 4.0]
    assert [inside(index, value) for value in (1.5, 2.5, 3.99, 1.0, 2.0, 4.0, 0.5, 5.0)] == \
        [0, 1, 1, None, None, None, None, None]


def test_quarter_miss_splits_its_interval_at_the_midpoint():
    print("splits: a miss at a quarter of an interval adds that interval's midpoint")
    misses = [Miss("t", 3.5, 7.0, 1.0, 2.0)]
    assert splits([1.0, 2.0, 4.0], [7.0], misses) == ([1.0, 2.0, 3.0, 4.0], [7.0])


def test_refine_with_quarter_checks_finds_a_bend_the_midpoint_misses():
    print("refine: a bend that meets the chord at the midpoint is found only by the quarter checks")

    def bend(slew):
        return 100.0 * PS + 20.0 * PS * math.sin(2.0 * math.pi * slew)

    def measure(points):
        return {point: {"t": bend(point[0])} for point in points}

    plain = refine(measure, [0.0, 1.0], [0.0], ["t"], 1.0)
    quarters = refine(measure, [0.0, 1.0], [0.0], ["t"], 1.0, checks=quarter_points, final_check=True)
    print(f"  midpoints alone: {plain.slews}, quarters: {quarters.slews}")
    assert plain.slews == [0.0, 1.0] and plain.rounds == 0
    assert quarters.rounds > 0 and quarters.checked and not quarters.misses

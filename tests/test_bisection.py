"""Bracketed bisection on a step function."""

import pytest

from taprow.characterise.bisection import RESOLUTION, WIDENINGS, BisectionError, bisect, bisect_near


class Step:
    """passes(x) is true from the edge upward; counts its calls."""

    def __init__(self, edge: float):
        self.edge = edge
        self.calls = 0

    def __call__(self, x: float) -> bool:
        self.calls += 1
        return x >= self.edge


def check_found(found, step, resolution):
    assert step.edge <= found.value <= step.edge + resolution
    assert found.value == found.high
    assert found.low < step.edge
    assert found.high - found.low <= resolution
    assert found.trials == step.calls


def test_finds_edge_in_bracket():
    print("bisection: the constraint bracket finds an edge to within 0.5 ps")
    step = Step(0.3137e-9)
    found = bisect(step, -1.0e-9, 1.5e-9)
    check_found(found, step, RESOLUTION)
    # two ends, then 13 halvings of 2.5 ns down to 0.5 ps
    assert found.trials == 2 + 13


def test_returns_passing_side():
    print("bisection: the answer passes and the final low fails")
    step = Step(0.25)
    found = bisect(step, 0.0, 1.0, resolution=1e-3)
    assert step(found.value) and not step(found.low)


@pytest.mark.parametrize("edge, moves", [(1.5, 1), (2.5, 2), (3.5, 3), (-0.5, 1), (-1.5, 2), (-2.5, 3)])
def test_moves_within_limit(edge, moves):
    print(f"bisection: edge {edge} of bracket [0, 1] needs {moves} moves and is found")
    step = Step(edge)
    found = bisect(step, 0.0, 1.0, resolution=1e-3)
    check_found(found, step, 1e-3)
    assert found.trials == 2 + moves + 10


@pytest.mark.parametrize("edge, side", [(4.5, "upper end fails"), (-3.5, "lower end passes")])
def test_fourth_move_fails(edge, side):
    print(f"bisection: edge {edge} needs a fourth move and fails, {side}")
    step = Step(edge)
    with pytest.raises(BisectionError, match=side):
        bisect(step, 0.0, 1.0, resolution=1e-3)
    assert step.calls == 2 + WIDENINGS


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (1.0, 0.0)])
def test_empty_bracket_fails(low, high):
    print(f"bisection: bracket [{low}, {high}] is empty and fails before any trial")
    step = Step(0.5)
    with pytest.raises(BisectionError, match="empty"):
        bisect(step, low, high)
    assert step.calls == 0


def test_bad_resolution_fails():
    print("bisection: a resolution of zero fails")
    with pytest.raises(BisectionError):
        bisect(Step(0.5), 0.0, 1.0, resolution=0.0)


def test_near_guess_takes_fewer_trials():
    print("bisect_near: an edge 40 ps from the guess is found from a 120 ps bracket in 2 + 8 trials")
    step = Step(0.2137e-9)
    found = bisect_near(step, 0.1737e-9, 60e-12, -1.0e-9, 1.5e-9)
    check_found(found, step, RESOLUTION)
    assert found.trials == 2 + 8

    full = bisect(Step(0.2137e-9), -1.0e-9, 1.5e-9)
    assert abs(found.value - full.value) <= RESOLUTION
    assert full.trials == 2 + 13


@pytest.mark.parametrize("offset, moves", [(100e-12, 1), (-250e-12, 2), (-380e-12, 3)])
def test_near_guess_moves_the_bracket(offset, moves):
    print(f"bisect_near: an edge {offset * 1e12:.0f} ps from the guess needs {moves} move(s) of the bracket")
    step = Step(0.3e-9)
    found = bisect_near(step, 0.3e-9 + offset, 60e-12, -1.0e-9, 1.5e-9)
    check_found(found, step, RESOLUTION)
    assert found.trials == 2 + moves + 8


def test_far_guess_falls_back_to_full_bracket():
    print("bisect_near: an edge 1 ns from the guess falls back to the full bracket, counting every trial")
    step = Step(0.3e-9)
    found = bisect_near(step, -0.7e-9, 60e-12, -1.0e-9, 1.5e-9)
    assert step.edge <= found.value <= step.edge + RESOLUTION
    assert found.trials == step.calls == (2 + 3) + (2 + 13)


def test_no_guess_is_full_bracket():
    print("bisect_near: with no guess it is the plain bisection of the full bracket")
    step = Step(0.3e-9)
    found = bisect_near(step, None, 60e-12, -1.0e-9, 1.5e-9)
    assert found.trials == 2 + 13 and step.edge <= found.value <= step.edge + RESOLUTION


def test_edge_beyond_both_fails():
    print("bisect_near: an edge beyond the full bracket's reach fails after both attempts")
    step = Step(20.0e-9)
    with pytest.raises(BisectionError, match="upper end fails"):
        bisect_near(step, 0.0, 60e-12, -1.0e-9, 1.5e-9)
    assert step.calls == (2 + 3) + (2 + 3)


def test_bad_half_span_fails():
    print("bisect_near: a half span of zero fails before any trial")
    step = Step(0.3e-9)
    with pytest.raises(BisectionError, match="half span"):
        bisect_near(step, 0.3e-9, 0.0, -1.0e-9, 1.5e-9)
    assert step.calls == 0

"""Equivalence of the compact and subcircuit netlists."""

import math

import numpy
import pytest
from test_macro_bench import Q_DELAY, Q_RAMP, TT, synthetic

from taprow.kit import open_kit
from taprow.macro.bench import CLOCK_RAMP_S, BENCH_STEP_S, Outcome, judge_waves, read_plan
from taprow.macro.equivalence import LIMIT, EquivalenceError, compare, figures, output_slews, report, run_forms
from taprow.macro.netlist import Size
from taprow.macro.pattern import StoredPattern


@pytest.fixture(scope="module")
def run():
    pattern = StoredPattern.default(24, 4)
    plan = read_plan(Size(24, 4), TT, pattern, BENCH_STEP_S)
    point = plan.points[0]
    waves = synthetic(plan, point, pattern)
    return plan, Outcome(point, judge_waves(plan, point, pattern, waves), [], 100, 1.0, waves=waves)


def test_slew_by_hand(run):
    print("equivalence: the 20-80% slew of a straight 60 ps ramp is 36 ps, rising and falling")
    plan, outcome = run
    slews = output_slews(plan, outcome)
    assert len(slews) == 6
    assert {edge for _, _, edge in slews} == {"rise", "fall"}
    for key, slew in slews.items():
        assert slew == pytest.approx(0.6 * Q_RAMP, rel=1e-9, abs=0), key
    values = figures(plan, outcome)
    assert values[(0, 0, "fall access")] == pytest.approx(Q_DELAY + Q_RAMP / 2 - CLOCK_RAMP_S / 2, rel=1e-9, abs=0)
    assert {name for _, _, name in values} == {"fall access", "rise access", "fall slew", "rise slew"}


def test_slew_that_crosses_twice_fails(run):
    print("equivalence: an output that crosses a slew level twice in one read fails")
    plan, outcome = run
    waves = dict(outcome.waves)
    edge = plan.timing.edge(0)
    times = waves["time"]
    bump = (times > edge + 1.5e-9) & (times < edge + 1.6e-9)
    waves["v(q0)"] = numpy.where(bump, 0.5 * TT.vdd, waves["v(q0)"])
    broken = Outcome(outcome.point, outcome.reads, [], 100, 1.0, waves=waves)
    with pytest.raises(EquivalenceError, match="Q\\[0\\] crosses"):
        output_slews(plan, broken)


def _values(base: float, change: float) -> tuple[dict, dict]:
    subckt = {(0, 0, "fall access"): base, (0, 3, "fall slew"): 40e-12}
    compact = {(0, 0, "fall access"): base * (1 + change), (0, 3, "fall slew"): 40e-12}
    return subckt, compact


@pytest.mark.parametrize("change", [LIMIT * 0.999, -LIMIT * 0.999])
def test_just_inside_the_limit_passes(change):
    print(f"compare: a compact figure {change * 100:+.4f}% from the subcircuit form passes")
    assert compare("tt", *_values(700e-12, change)).passed


@pytest.mark.parametrize("change", [LIMIT * 1.001, -LIMIT * 1.001])
def test_just_past_the_limit_fails(change):
    print(f"compare: a compact figure {change * 100:+.4f}% from the subcircuit form fails")
    comparison = compare("tt", *_values(700e-12, change))
    assert not comparison.passed
    assert comparison.worst.key == (0, 0, "fall access")


def test_worst_is_the_largest_in_either_order():
    print("compare: the worst figure is found whichever of two unequal differences comes first")
    subckt = {(0, 0, "fall access"): 700e-12, (1, 0, "rise access"): 800e-12}
    for first, second in ((1.0002, 1.0005), (1.0005, 1.0002)):
        compact = {(0, 0, "fall access"): 700e-12 * first, (1, 0, "rise access"): 800e-12 * second}
        worst = compare("tt", subckt, compact).worst
        expected = (0, 0, "fall access") if first > second else (1, 0, "rise access")
        assert worst.key == expected
        assert worst.relative == pytest.approx(max(first, second) - 1, rel=1e-6)


def test_missing_or_garbled_figures_fail():
    print("compare: figures that only one form has, no figures, and a non-finite or zero figure fail")
    subckt, compact = _values(700e-12, 0.0)
    with pytest.raises(EquivalenceError, match="only the subcircuit form has"):
        compare("tt", subckt, {key: value for key, value in compact.items() if key[2] != "fall slew"})
    with pytest.raises(EquivalenceError, match="no figures"):
        compare("tt", {}, {})
    for bad in (math.nan, math.inf, 0.0, -1e-12, None):
        with pytest.raises(EquivalenceError, match="not a positive time"):
            compare("tt", subckt, {**compact, (0, 0, "fall access"): bad})


def test_report_names_the_worst():
    print("report: one row a corner with its worst figure")
    comparison = compare("ss", *_values(700e-12, 0.0004))
    text = report([comparison], 16, 4, "taprow macro equivalence", {"head": "a" * 40, "work_tree_changed": False})
    assert "| ss | 2 | 4.00e-02% | cycle 0, Q[0] fall access | 0.1% | pass |" in text


def test_tt_equivalence_at_r16_w4(tmp_path):
    print("equivalence: the all-zero read of R 16, W 4 at tt in both forms, one ngspice process each")
    comparison = run_forms(open_kit(), 16, 4, TT, tmp_path)
    worst = comparison.worst
    print(f"  {len(comparison.differences)} figures, worst {worst.relative * 100:.2e}% at {worst.key}")
    assert len(comparison.differences) == 12
    assert comparison.passed

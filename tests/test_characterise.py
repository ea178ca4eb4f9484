"""Characterisation steps with a stand-in for ngspice."""

from pathlib import Path

import pytest

from taprow.characterise import tables
from taprow.characterise.cells import cell_spec, combinational_arcs
from taprow.characterise.engine import Context
from taprow.characterise.tables import Candidate, characterise_output, comb_candidates
from taprow.corners import corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header
from taprow.spice.pool import Budget, BudgetError


class FakePool:
    def __init__(self, answer):
        self.answer = answer
        self.jobs = []

    def map(self, function, jobs, what=""):
        self.jobs += jobs
        return [[self.answer(job, point) for point in job["points"]] for job in jobs]


def make_context(pool, cap=100000):
    kit = open_kit()
    tt = corner("tt")
    return Context(kit, tt, read_header(kit.cell_liberty(tt.kit_header)), Path("build/runs/unit"), pool,
                   Budget("unit", cap), progress=lambda text: None)


def test_ramp_is_index_over_threshold_span():
    print("a 100 ps index at 20-80% thresholds and derate 1 is a 166.7 ps ramp")
    context = make_context(FakePool(None))
    assert context.ramp(0.1, "rise") == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert context.level("input_threshold_pct_rise") == pytest.approx(0.9)
    assert context.slew_levels("fall") == pytest.approx((1.44, 0.36))


@pytest.mark.parametrize("slow_first", [True, False])
def test_output_table_takes_slowest_candidate(slow_first):
    """Two ways to make each output edge, unequal, in both orders: the slower one is written."""
    print(f"two candidates an edge, slower one {'first' if slow_first else 'second'}")
    candidates = [Candidate("slow_rise", "rise", "rise", {}),
                  Candidate("fast_rise", "rise", "rise", {}),
                  Candidate("slow_fall", "fall", "fall", {}),
                  Candidate("fast_fall", "fall", "fall", {})]
    if not slow_first:
        candidates = candidates[1::-1] + candidates[:1:-1]

    def answer(job, point):
        slow = "slow" in point.label
        return {"delay": (3e-11 if slow else 2e-11), "slew": (1e-11 if slow else 4e-11)}

    context = make_context(FakePool(answer))
    refined = characterise_output(context, "fake", candidates, False, slews=[0.01, 0.1], loads=[0.001, 0.01])
    for entry in refined.values.values():
        assert entry["cell_rise"] == pytest.approx(0.03)
        assert entry["cell_fall"] == pytest.approx(0.03)
        assert entry["rise_transition"] == pytest.approx(0.04)
        assert entry["fall_transition"] == pytest.approx(0.04)


def test_nand2_has_one_side_state_an_arc():
    print("nand2_1: A needs B high, B needs A high")
    arcs = combinational_arcs(cell_spec("sky130_fd_sc_hd__nand2_1"))
    assert [(arc.pin, arc.states[0][0]) for arc in arcs] == [("A", {"B": True}), ("B", {"A": True})]
    context = make_context(FakePool(None))
    labels = [candidate.label for arc in arcs for candidate in comb_candidates(context, cell_spec(
        "sky130_fd_sc_hd__nand2_1"), arc)]
    assert labels == ["A_rise_B1", "A_fall_B1", "B_rise_A1", "B_fall_A1"]


@pytest.mark.parametrize("count, jobs", [(tables.POINTS_A_JOB, 1), (tables.POINTS_A_JOB + 1, 2)])
def test_points_a_job_limit(count, jobs):
    print(f"{count} points of one candidate make {jobs} ngspice process(es)")
    pool = FakePool(lambda job, point: {"delay": 1e-11, "slew": 1e-11})
    context = make_context(pool)
    candidate = Candidate("only", "rise", "rise", {})
    pairs = [(0.01 + 0.001 * number, 0.001) for number in range(count)]
    tables.measure_candidates(context, "fake", [candidate], pairs, False)
    assert len(pool.jobs) == jobs


def test_stage_cap_stops_measurement():
    print("a measurement one transient past the stage cap fails before any run")
    pool = FakePool(lambda job, point: {"delay": 1e-11, "slew": 1e-11})
    context = make_context(pool, cap=3)
    candidate = Candidate("only", "rise", "rise", {})
    tables.measure_candidates(context, "fake", [candidate], [(0.01, 0.001)] * 3, False)
    with pytest.raises(BudgetError):
        tables.measure_candidates(context, "fake", [candidate], [(0.02, 0.001)], False)
    assert len(pool.jobs) == 1

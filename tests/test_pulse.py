"""Pulse-width waves, judging and bisection with a stand-in for ngspice."""

import numpy as np
import pytest

from taprow.characterise.bisection import RESOLUTION
from taprow.characterise.cells import cell_spec
from taprow.characterise.constraints import CONSTRAINT_SLEWS, ConstraintError
from taprow.characterise.grid import arc_limit, over_bound
from taprow.characterise.pulse import (
    FLAT_TOP, LEAST_WIDTH, RETURN_AFTER, Pulse, PulseError, bisect_width, characterise_pulses, judge_pulse,
    pulse_point, pulse_shape, pulses, refine_pulse, relaxed_width, widest,
)
from taprow.liberty.lookup import lookup_1d
from taprow.characterise.tables import CLOCK_EDGE
from taprow.spice.runner import SpiceError

VDD = 1.8


def pwl(params: dict, pin: str) -> list:
    """(time, volts) corners of a pin's four-edge source from a point's .param values."""
    prefix = pin.lower()
    corners = [(0.0, params[f"{prefix}_v0"])]
    for number in range(1, 5):
        start = params[f"{prefix}_t{number}"]
        corners.append((start, params[f"{prefix}_v{number - 1}"]))
        corners.append((start + params[f"{prefix}_r{number}"], params[f"{prefix}_v{number}"]))
    return corners


def crossings(corners: list, level: float) -> list:
    """Times at which a piecewise-linear wave passes a level."""
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("width_ps, ramp_ps, peak, top_ps", [
    (250.0, 100.0, 1.0, 150.0),
    (40.0, 100.0, (40.0 - FLAT_TOP * 1e12 + 100.0) / 200.0, FLAT_TOP * 1e12),
])
def test_pulse_shape_by_hand(setup, level, width_ps, ramp_ps, peak, top_ps):
    print(f"pulse_shape: a {level} pulse of {width_ps} ps on a {ramp_ps} ps ramp peaks at {peak:.4f} of the swing")
    found_peak, edge, top = pulse_shape(setup, Pulse(level), ramp_ps * 1e-12, width_ps * 1e-12)
    assert found_peak == pytest.approx(peak, rel=1e-12)
    assert edge == pytest.approx(peak * ramp_ps * 1e-12, rel=1e-12)
    assert top == pytest.approx(top_ps * 1e-12, rel=1e-9)


@pytest.mark.parametrize("cell, level", [
    ("sky130_fd_sc_hd__dfxtp_1", "high"),
    ("sky130_fd_sc_hd__dfxtp_1", "low"),
    ("sky130_fd_sc_hd__dlxtp_1", "high"),
])
@pytest.mark.parametrize("width_ps", [12.0, 150.0, 900.0])
def test_pulse_point_width_at_thresholds(setup, cell, level, width_ps):
    """The clock source's two crossings of the 50% level after the pulse starts stand the width apart."""
    spec = cell_spec(cell)
    ramp = setup.ramp(CONSTRAINT_SLEWS[1], "rise")
    point = pulse_point(setup, spec, Pulse(level), ramp, width_ps * 1e-12, VDD, "trial")
    clock = pwl(point.params, spec.clock)
    after = [t for t in crossings(clock, 0.5 * VDD) if t >= CLOCK_EDGE]
    print(f"{cell} {level} pulse of {width_ps} ps: crossings at {[round(t * 1e12, 3) for t in after[:2]]} ps")
    assert len(after) == 2
    assert after[1] - after[0] == pytest.approx(width_ps * 1e-12, abs=1e-16)
    assert point.fields["tclock"] == CLOCK_EDGE
    assert point.block == ("clock_to_q" if spec.flip_flop else "gate_to_q")

    # D presents the new level before the pulse and returns once it is over
    data = pwl(point.params, spec.data)
    assert data[0][1] == 0.0 and point.params["d_v1"] == VDD and point.params["d_v2"] == 0.0
    assert point.params["d_t1"] < CLOCK_EDGE
    pulse_end = max(t for t, _ in clock if t < 1e-7)
    assert point.params["d_t2"] == pytest.approx(pulse_end + RETURN_AFTER, abs=1e-16)
    assert point.fields["stop"] > point.params["d_t2"]


def test_low_pulse_starts_from_a_high_clock(setup):
    print("pulse_point: a flip-flop's low pulse falls from the high clock that loaded Q")
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1")
    point = pulse_point(setup, spec, Pulse("low"), setup.ramp(0.01, "fall"), 100e-12, 0.0, "trial")
    assert point.params["clk_v1"] == VDD and point.params["clk_v2"] < VDD and point.params["clk_v3"] == VDD
    assert point.params["d_v0"] == VDD and point.params["d_v1"] == 0.0
    assert point.fields["output_edge"] == "fall"


def test_too_narrow_a_pulse_fails(setup):
    print("pulse_shape: a pulse that cannot cross both thresholds fails")
    with pytest.raises(PulseError, match="does not cross both thresholds"):
        pulse_shape(setup, Pulse("high"), 100e-12, 0.0)


def test_pulse_tables_of_each_cell():
    print("pulses: a flip-flop has a high and a low table, a latch a high one, an inverter none")
    assert [p.table for p in pulses(cell_spec("sky130_fd_sc_hd__dfxtp_1"))] == ["rise_constraint", "fall_constraint"]
    assert [p.table for p in pulses(cell_spec("sky130_fd_sc_hd__dlxtp_1"))] == ["rise_constraint"]
    assert pulses(cell_spec("sky130_fd_sc_hd__inv_1")) == ()


@pytest.mark.parametrize("qend, delay, expected", [
    (VDD - 0.179, 1.099e-10, True),
    (VDD - 0.181, 1.0e-10, False),
    (VDD, 1.101e-10, False),
    (VDD, 1.099e-10, True),
])
def test_judge_pulse_limits(qend, delay, expected):
    print(f"judge_pulse: Q at {qend:.3f} V, delay {delay * 1e12:.1f} ps against a 100 ps reference")
    assert judge_pulse({"qend": qend, "delay": delay}, 1e-10, VDD, VDD) is expected


def test_judge_pulse_without_a_crossing_fails():
    print("judge_pulse: Q at the captured level with no crossing is an error, not a pass")
    with pytest.raises(ConstraintError, match="never crossed"):
        judge_pulse({"qend": VDD, "delay": None}, 1e-10, VDD, VDD)


@pytest.mark.parametrize("first, second", [([1.0, 5.0, 2.0], [3.0, 4.0, 2.5]), ([3.0, 4.0, 2.5], [1.0, 5.0, 2.0])])
def test_widest_in_both_orders(first, second):
    print(f"widest: {first} and {second} give the larger at each point")
    assert widest(first, second) == [3.0, 5.0, 2.5]


def test_widest_of_unequal_lengths_fails():
    with pytest.raises(PulseError):
        widest([1.0], [1.0, 2.0])


class PulseCell:
    """Captures when the pulse is at least edge(slew) wide, slew in ns, with a fixed Q delay."""

    def __init__(self, edge, start_ok: bool = True, relaxed_ok: bool = True):
        self.edge = edge
        self.start_ok = start_ok
        self.relaxed_ok = relaxed_ok
        self.widths = []
        self.trials = []

    def run(self, point, optional=()):
        width = float(point.label.split(" width ")[1].split()[0]) * 1e-12
        self.widths.append(width)
        slew = float(point.label.split(" clock slew ")[1].split()[0])
        new = VDD if point.fields["output_edge"] == "rise" else 0.0
        self.trials.append((slew, new))
        old = VDD - new
        captured = width >= self.edge(slew, new) and (self.relaxed_ok or width < 1e-9)
        return {"qstart": old if self.start_ok else new, "qend": new if captured else old,
                "delay": 1e-10 if captured else None, "slew": None}


def bending(slew: float, new: float) -> float:
    """A width that bends with slew as the kit cells' do, in seconds."""
    return 100e-12 + 250e-12 * np.sqrt(slew / 1.5)


def quiet(text):
    pass


def test_bisection_finds_each_edge(setup):
    edges = {0.01: 97.3e-12, 0.1224745: 141.9e-12, 1.5: 612.4e-12}
    spec = cell_spec("sky130_fd_sc_hd__dlxtp_1")
    cell = PulseCell(lambda slew, new: edges[min(edges, key=lambda index: abs(index - slew))])
    found = [bisect_width(cell, setup, spec, Pulse("high"), VDD, slew, None) for slew in edges]
    print(f"bisect_width: edges {[e * 1e12 for e in edges.values()]} ps found as "
          f"{[round(v * 1e12, 2) for v in found]} ps in {len(cell.widths)} transients")
    for value, edge in zip(found, edges.values()):
        assert edge <= value <= edge + RESOLUTION
    assert min(cell.widths) >= LEAST_WIDTH


def test_relaxed_pulse_that_fails_is_an_error(setup):
    print("bisect_width: a relaxed pulse that does not capture stops the table")
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(SpiceError, match="relaxed pulse fails"):
        bisect_width(PulseCell(lambda slew, new: 1e-10, relaxed_ok=False), setup, spec, Pulse("low"), VDD, 0.01, None)


def test_q_that_does_not_start_old_is_an_error(setup):
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(SpiceError, match="Q starts at"):
        bisect_width(PulseCell(lambda slew, new: 1e-10, start_ok=False), setup, spec, Pulse("high"), VDD, 0.01, None)


@pytest.mark.parametrize("one, zero", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_table_takes_the_wider_level(setup, one, zero):
    print(f"characterise_pulses: capturing 1 needs {one * 1e12:.0f} ps and 0 needs {zero * 1e12:.0f} ps; "
          f"the table holds the wider")
    spec = cell_spec("sky130_fd_sc_hd__dlxtp_1")
    cell = PulseCell(lambda slew, new: one if new else zero)
    tables = characterise_pulses(cell, setup, spec, progress=quiet)
    assert list(tables) == ["rise_constraint"]
    refined = tables["rise_constraint"]
    print(f"  index {refined.slews}, rounds {refined.rounds}")
    assert refined.slews == list(CONSTRAINT_SLEWS) and refined.rounds == 0 and refined.checked
    widths = np.array([refined.values[(slew, load)]["rise_constraint"] for slew in refined.slews
                       for load in refined.loads])
    assert np.all((widths >= 150e-12) & (widths <= 150e-12 + RESOLUTION))


def test_bending_width_gains_points_and_holds_between_them(setup):
    print("refine_pulse: a width that bends with slew gains index points, and the table meets the bound off them")
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1")
    refined = refine_pulse(PulseCell(bending), setup, spec, Pulse("high"), progress=quiet)
    print(f"  index {refined.slews} after {refined.rounds} rounds, {len(refined.misses)} misses at the last check")
    assert set(CONSTRAINT_SLEWS) < set(refined.slews) and refined.checked and not refined.misses
    widths = [refined.values[(slew, refined.loads[0])]["rise_constraint"] for slew in refined.slews]
    for slew in (0.05, 0.6, 1.4):
        stated, direct = lookup_1d(refined.slews, widths, slew), bending(slew, VDD)
        print(f"  slew {slew} ns: table {stated * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps")
        assert abs(stated - direct) <= arc_limit(direct, 1.0)


def chord_crossing(slew: float, new: float) -> float:
    """A width that meets the straight line from 0.4286161 ns to 1.5 ns at its midpoint and leaves it
    by 5 ps at its quarters, as dlxtp_1's high pulse does at ff, in seconds."""
    low, high = 0.4286161, 1.5
    line = 76e-12 + (2.4e-12 - 76e-12) * (slew - low) / (high - low) if slew > low else 76e-12
    bend = 5e-12 * np.sin(2.0 * np.pi * (slew - low) / (high - low)) if slew > low else 0.0
    return line + bend


def test_width_that_crosses_its_chord_at_the_midpoint_is_refined(setup):
    print("refine_pulse: a width that meets the chord at the midpoint of the last interval is split at its quarters")
    spec = cell_spec("sky130_fd_sc_hd__dlxtp_1")
    refined = refine_pulse(PulseCell(chord_crossing), setup, spec, Pulse("high"), progress=quiet)
    print(f"  index {refined.slews} after {refined.rounds} rounds")
    assert 0.96430805 in refined.slews and refined.checked and not over_bound(refined, 1.0)
    widths = [refined.values[(slew, refined.loads[0])]["rise_constraint"] for slew in refined.slews]
    for slew in (0.6, 1.3):
        stated, direct = lookup_1d(refined.slews, widths, slew), chord_crossing(slew, VDD)
        print(f"  slew {slew} ns: table {stated * 1e12:.2f} ps, direct {direct * 1e12:.2f} ps")
        assert abs(stated - direct) <= arc_limit(direct, 1.0)


def test_pulse_refinement_starts_on_the_constraint_grid(setup):
    print("refine_pulse: the first points are bisected on the constraint grid, capturing 1 and then 0")
    spec = cell_spec("sky130_fd_sc_hd__dlxtp_1")
    cell = PulseCell(lambda slew, new: 120e-12 + 40e-12 * slew)
    refine_pulse(cell, setup, spec, Pulse("high"), progress=quiet)
    order = []
    for trial in cell.trials:
        if not order or order[-1] != trial:
            order.append(trial)
    print(f"  bisected in the order {order}")
    labelled = (0.01, 0.0349964, 0.122475, 0.428616, 1.5)
    assert order[:10] == [(slew, VDD) for slew in labelled] + [(slew, 0.0) for slew in labelled]
    assert {slew for slew, _ in order[10:]} == {0.0162491, 0.0224982, 0.0287473, 0.0568659, 0.0787354, 0.100605,
                                                0.19901, 0.275545, 0.352081, 0.696462, 0.964308, 1.23215}


def test_relaxed_width_covers_the_ramp(setup):
    ramp = setup.ramp(1.5, "rise")
    assert relaxed_width(ramp) > ramp + 1e-9

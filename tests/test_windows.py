"""Settling windows sized from the measured drive, with a stand-in for ngspice."""

import math

import pytest

from taprow.characterise.cells import cell_spec, combinational_arcs
from taprow.characterise.engine import Setup, cell_circuit
from taprow.characterise.tables import (
    DRIVE_RETRIES, FIRST_OHMS, INPUT_START, SETTLE, WINDOW_CONSTANTS, TableError, candidate_point, comb_candidates,
    level_misses, measure_drive, settling, time_constant,
)
from taprow.corners import corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header
from taprow.spice.runner import Session

VDD = 1.8
LOAD = 0.16
# the settling resistance of every table point before windows were sized from the drive
OLD_OHMS = 40e3


class RcOutput:
    """An output that settles as one exponential of its own drive resistance into the point's load.

    A run reports delay, slew and the end level as ngspice would: the slew measure fails unless the
    window holds the upper slew threshold, and the end level is what the exponential has reached.
    """

    deck = "fake/combinational.sp"

    def __init__(self, drives: dict):
        self.drives = drives
        self.stops = []

    def run(self, point, optional=()):
        self.stops.append(point.fields["stop"])
        label = point.label.split()[0]
        tau = self.drives[label] * point.params["load_y"]
        window = point.fields["tend"] - INPUT_START - point.params[f"{point.fields['input'].lower()}_r1"]
        reached = 1.0 - math.exp(-window / tau)
        rise = point.fields["output_edge"] == "rise"
        slew = tau * math.log(4.0) if reached > 0.8 else None
        return {"delay": tau * math.log(2.0) if reached > 0.5 else None, "slew": slew,
                "qend": VDD * reached if rise else VDD * (1.0 - reached)}


def nor2_candidates(setup):
    spec = cell_spec("sky130_fd_sc_hd__nor2_1")
    return spec, comb_candidates(setup, spec, combinational_arcs(spec)[0])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_time_constant_by_hand(setup, edge):
    print(f"time_constant: a {edge} of 138.63 ps between 20% and 80% is 100 ps of one exponential")
    assert time_constant(setup, edge, 100e-12 * math.log(4.0)) == pytest.approx(100e-12, rel=1e-12)


@pytest.mark.parametrize("order", [(30e3, 12e3), (12e3, 30e3)])
def test_drive_is_the_weakest_candidate(setup, order):
    spec, candidates = nor2_candidates(setup)
    drives = dict(zip((candidate.label for candidate in candidates), order))
    print(f"measure_drive: candidates of {drives} ohms give the larger")
    drive = measure_drive(RcOutput(drives), setup, spec, candidates, 0.01, LOAD, progress=lambda text: None)
    assert drive == pytest.approx(30e3, rel=1e-9)


def test_weak_output_settles_on_a_retry(setup):
    spec, candidates = nor2_candidates(setup)
    weak = {candidates[0].label: 150e3, candidates[1].label: 10e3}
    output = RcOutput(weak)
    drive = measure_drive(output, setup, spec, candidates, 0.01, LOAD, progress=lambda text: None)
    print(f"measure_drive: a 150 kohm output settles on its third run, {len(output.stops)} runs in all")
    assert drive == pytest.approx(150e3, rel=1e-9)
    assert len(output.stops) == 4


def test_output_that_never_settles_fails(setup):
    spec, candidates = nor2_candidates(setup)
    output = RcOutput({candidates[0].label: 5e6, candidates[1].label: 10e3})
    with pytest.raises(TableError, match=r"fake/combinational\.sp, point A_rise_B0 slew 0\.01 load 0\.16: "
                                         r"the output has not settled after 4 runs"):
        measure_drive(output, setup, spec, candidates, 0.01, LOAD, progress=lambda text: None)
    print(f"measure_drive: a 5 Mohm output fails after {len(output.stops)} runs")
    assert len(output.stops) == DRIVE_RETRIES + 1


def test_window_grows_with_drive_and_load(setup):
    spec, candidates = nor2_candidates(setup)
    point = candidate_point(setup, spec, candidates[0], 0.01, LOAD, 20e3)
    ramp = setup.ramp(0.01, "rise")
    expected = INPUT_START + ramp + SETTLE + WINDOW_CONSTANTS * 20e3 * LOAD * 1e-12
    print(f"candidate_point: 20 kohm into 0.16 pF stops at {point.fields['stop'] * 1e9:.3f} ns")
    assert point.fields["stop"] == pytest.approx(expected, rel=1e-12)
    assert settling(LOAD * 1e-12, 2 * 20e3) - SETTLE == pytest.approx(2 * (settling(LOAD * 1e-12, 20e3) - SETTLE))
    assert FIRST_OHMS > 0


@pytest.mark.parametrize("qend, misses", [(VDD - 0.179, 0), (VDD - 0.181, 1), (0.179, 1)])
def test_end_level_limit(setup, qend, misses):
    spec, candidates = nor2_candidates(setup)
    falling_input = candidates[1]
    print(f"level_misses: a rising output at {qend:.3f} V misses {misses} time(s)")
    assert falling_input.output_edge == "rise"
    assert len(level_misses(falling_input, {"qend": qend}, VDD)) == misses


@pytest.fixture(scope="module")
def slow_corner(tmp_path_factory) -> Setup:
    """nor2_1's weakest corner of the kit, ss at -40 C and 1.28 V, outside CI's three."""
    kit = open_kit()
    slow = corner("ss_n40C_1v28", kit)
    return Setup(kit, slow, read_header(kit.cell_liberty(slow.kit_header)), tmp_path_factory.mktemp("slow"))


def test_slow_point_passes_where_the_old_window_failed(slow_corner):
    spec = cell_spec("sky130_fd_sc_hd__nor2_1")
    rising = [c for c in comb_candidates(slow_corner, spec, combinational_arcs(spec)[0]) if c.output_edge == "rise"]
    vdd = slow_corner.corner.vdd
    with Session(cell_circuit(slow_corner, spec, "combinational"), slow_corner.run_root / "nor2_1",
                 slow_corner.kit.spinit) as session:
        # the fixed window of 40 kohm times the load
        old = session.run(candidate_point(slow_corner, spec, rising[0], 0.01, LOAD, OLD_OHMS / WINDOW_CONSTANTS),
                          optional=("delay", "slew"))
        drive = measure_drive(session, slow_corner, spec, rising, 0.01, LOAD, progress=print)
        new = session.run(candidate_point(slow_corner, spec, rising[0], 0.01, LOAD, drive))
    print(f"nor2_1 at ss_n40C_1v28, 0.16 pF: the old window ends with Y at {old['qend']:.3f} V and slew "
          f"{old['slew']}; the drive is {drive / 1e3:.1f} kohm, and Y ends at {new['qend']:.3f} V with a slew of "
          f"{new['slew'] * 1e9:.3f} ns")
    assert old["slew"] is None or level_misses(rising[0], old, vdd)
    assert drive > OLD_OHMS
    assert not level_misses(rising[0], new, vdd)


def test_output_past_the_retries_fails_naming_deck_and_point(slow_corner, cases, tmp_path):
    setup = Setup(slow_corner.kit, slow_corner.corner, slow_corner.header, tmp_path,
                  cases / "weak_output")
    spec = cell_spec("sky130_fd_sc_hd__inv_1")
    candidates = comb_candidates(setup, spec, combinational_arcs(spec)[0])
    with Session(cell_circuit(setup, spec, "combinational"), tmp_path / "inv_1", setup.kit.spinit) as session:
        with pytest.raises(TableError, match=r"combinational\.sp, point A_rise_none slew 0\.01 load 0\.16: "
                                             r"the output has not settled after 4 runs") as error:
            measure_drive(session, setup, spec, candidates, 0.01, LOAD, progress=print)
        print(f"weak inverter: {error.value}")
        assert session.count == DRIVE_RETRIES + 1

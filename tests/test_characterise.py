"""Characterisation steps with a stand-in for ngspice."""

from pathlib import Path

import pytest

from taprow.characterise.cells import CellError, cell_spec, combinational_arcs
from taprow.characterise.constraints import BRACKET, CONSTRAINT_SLEWS, DATA_MARGIN, Kind, trial_clock, trial_point
from taprow.characterise.engine import IDLE_EDGE, Wave, cell_circuit, source_line, steady
from taprow.characterise.kitcells import build_kit_cells, run_folder_lock
from taprow.characterise.tables import (
    CLOCK_EDGE, DATA_EDGE, Candidate, candidate_point, characterise_output, comb_candidates,
)
from taprow.spice.runner import SpiceError


class FakeSession:
    """Answers each point from its label, as an open ngspice session would from the circuit."""

    def __init__(self, answer):
        self.answer = answer
        self.points = []

    def run(self, point, optional=()):
        self.points.append(point)
        return self.answer(point)


def test_ramp_is_index_over_threshold_span(setup):
    print("a 100 ps index at 20-80% thresholds and derate 1 is a 166.7 ps ramp")
    assert setup.ramp(0.1, "rise") == pytest.approx(0.1e-9 / 0.6, rel=1e-12, abs=0)
    assert setup.level("input_threshold_pct_rise") == pytest.approx(0.9)
    assert setup.slew_levels("fall") == pytest.approx((1.44, 0.36))
    assert setup.crossing("rise") == pytest.approx(0.5) and setup.crossing("fall") == pytest.approx(0.5)


def test_wave_params():
    print("Wave: one used edge, and the three unused edges far past every stop time")
    params = Wave(0.0, ((1e-10, 2e-10, 1.8),)).params("A")
    assert params["a_v0"] == 0.0 and params["a_t1"] == 1e-10 and params["a_r1"] == 2e-10 and params["a_v1"] == 1.8
    assert params["a_t2"] == 2 * IDLE_EDGE and params["a_v2"] == 1.8
    assert params["a_t3"] == 3 * IDLE_EDGE and params["a_v3"] == 1.8
    assert params["a_t4"] == 4 * IDLE_EDGE and params["a_v4"] == 1.8
    assert steady(1.8).params("B")["b_v3"] == 1.8


@pytest.mark.parametrize("edges", [
    ((1e-9, 1e-10, 1.8), (1.05e-9, 1e-10, 0.0)),
    ((1e-9, 0.0, 1.8),),
    ((1e-9, 1e-11, 1.8), (2e-9, 1e-11, 0.0), (3e-9, 1e-11, 1.8), (4e-9, 1e-11, 0.0), (5e-9, 1e-11, 1.8)),
])
def test_bad_wave_fails(edges):
    print(f"Wave: edges {edges} overlap, have no ramp or are too many, and fail")
    with pytest.raises(SpiceError):
        Wave(0.0, edges).params("A")


def test_source_line():
    print("source_line: a four-edge pwl on .param values of the pin")
    line = source_line("GATE")
    assert line.startswith("Vin_GATE in_GATE 0 pwl(0 'gate_v0' 'gate_t1' 'gate_v0' 'gate_t1+gate_r1' 'gate_v1'")
    assert line.endswith("'gate_t4' 'gate_v3' 'gate_t4+gate_r4' 'gate_v4')")


def test_cell_circuit_holds_every_pin(setup):
    print("cell_circuit: dlxtp_1 has a source on D and GATE, a load on Q and their parameters")
    circuit = cell_circuit(setup, cell_spec("sky130_fd_sc_hd__dlxtp_1"), "latch")
    assert "Xdut in_D in_GATE 0 0 vdd vdd out_Q sky130_fd_sc_hd__dlxtp_1" in circuit.text
    assert "Cload_Q out_Q 0 'load_q'" in circuit.text
    assert {"d_v0", "gate_t4", "load_q"} <= set(circuit.parameters)
    assert set(circuit.bench.blocks) == {"gate_to_q", "d_to_q", "setup", "hold", "capacitance"}


@pytest.mark.parametrize("slow_first", [True, False])
def test_output_table_takes_slowest_candidate(setup, slow_first):
    """Two ways to make each output edge, unequal, in both orders: the slower one is written."""
    print(f"two candidates an edge, slower one {'first' if slow_first else 'second'}")
    spec = cell_spec("sky130_fd_sc_hd__inv_1")
    fields = {"input": "A", "output": "Y"}
    candidates = [Candidate(label, "arc", "Y", edge, edge, fields, pin="A", levels=(0.0, 1.8))
                  for label, edge in (("slow_rise", "rise"), ("fast_rise", "rise"),
                                      ("slow_fall", "fall"), ("fast_fall", "fall"))]
    if not slow_first:
        candidates = candidates[1::-1] + candidates[:1:-1]

    def answer(point):
        slow = point.label.startswith("slow")
        return {"delay": (3e-11 if slow else 2e-11), "slew": (1e-11 if slow else 4e-11),
                "qend": 1.8 if "_rise" in point.label else 0.0}

    refined = characterise_output(FakeSession(answer), setup, spec, "fake", candidates, slews=[0.01, 0.1],
                                  loads=[0.001, 0.01], progress=lambda text: None)
    for entry in refined.values.values():
        assert entry["cell_rise"] == pytest.approx(0.03)
        assert entry["cell_fall"] == pytest.approx(0.03)
        assert entry["rise_transition"] == pytest.approx(0.04)
        assert entry["fall_transition"] == pytest.approx(0.04)


@pytest.mark.parametrize("cell, expected, sense", [
    ("sky130_fd_sc_hd__inv_4", [("A", {})], "negative_unate"),
    ("sky130_fd_sc_hd__nand2_1", [("A", {"B": True}), ("B", {"A": True})], "negative_unate"),
    ("sky130_fd_sc_hd__nor2_1", [("A", {"B": False}), ("B", {"A": False})], "negative_unate"),
    ("sky130_fd_sc_hd__buf_2", [("A", {})], "positive_unate"),
    ("sky130_fd_sc_hd__dlxtp_1", [("D", {"GATE": True})], "positive_unate"),
    ("sky130_fd_sc_hd__dfxtp_1", [], None),
])
def test_side_states(setup, cell, expected, sense):
    print(f"{cell}: each arc's pin, the side state that lets it through, and its sense")
    arcs = combinational_arcs(cell_spec(cell))
    assert [(arc.pin, arc.states[0][0]) for arc in arcs] == expected
    assert all(arc.sense == sense for arc in arcs)


def test_nand2_candidate_labels(setup):
    print("nand2_1: a rising and a falling input edge for each arc")
    spec = cell_spec("sky130_fd_sc_hd__nand2_1")
    labels = [candidate.label for arc in combinational_arcs(spec) for candidate in comb_candidates(setup, spec, arc)]
    assert labels == ["A_rise_B1", "A_fall_B1", "B_rise_A1", "B_fall_A1"]


def test_arc_point_sets_pin_and_sides(setup):
    print("candidate_point: nor2_1 A rising with B held low, ramp from the slew and load in farads")
    spec = cell_spec("sky130_fd_sc_hd__nor2_1")
    arc = combinational_arcs(spec)[0]
    candidate = comb_candidates(setup, spec, arc)[0]
    point = candidate_point(setup, spec, candidate, 0.06, 0.01, 10e3)
    assert point.block == "arc"
    assert point.params["a_v0"] == 0.0 and point.params["a_v1"] == pytest.approx(1.8)
    assert point.params["a_r1"] == pytest.approx(0.1e-9)
    assert point.params["b_v0"] == 0.0 and point.params["b_v3"] == 0.0
    assert point.params["load_y"] == pytest.approx(1e-14, abs=0)
    assert point.fields["output_edge"] == "fall"


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising", "setup_falling", "hold_falling"])
def test_trial_clock(setup, timing_type):
    """The clock edge stands at CLOCK_EDGE until the data edge would start too early, then moves with the skew."""
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1" if timing_type.endswith("rising") else "sky130_fd_sc_hd__dlxtp_1")
    kind = Kind(timing_type, "fall")
    clock_ramp = setup.ramp(CONSTRAINT_SLEWS[0], "fall" if kind.latch else "rise")
    data_ramp = setup.ramp(CONSTRAINT_SLEWS[-1], "fall")
    earliest = DATA_EDGE + 2 * setup.ramp(0.01, "rise") + DATA_MARGIN

    # a skew at the bracket's near end keeps the usual clock edge
    near = 0.0
    assert trial_clock(setup, kind, clock_ramp, data_ramp, near) == CLOCK_EDGE

    # a skew three bracket moves out puts the data edge exactly at the window
    span = BRACKET[1] - BRACKET[0]
    far = BRACKET[1] + 3 * span if kind.setup else BRACKET[0] - 3 * span
    clock = trial_clock(setup, kind, clock_ramp, data_ramp, far)
    point = trial_point(setup, spec, kind, clock_ramp, data_ramp, far, "far")
    data_start = point.params["d_t2"]
    print(f"{timing_type}: skew {far * 1e9:.1f} ns puts the clock edge at {clock * 1e9:.4f} ns and the data edge "
          f"at {data_start * 1e9:.4f} ns, the window opening at {earliest * 1e9:.4f} ns")
    assert clock > CLOCK_EDGE
    assert data_start == pytest.approx(earliest, abs=1e-15)

    # one picosecond further out moves the clock edge by one picosecond
    further = far + (1e-12 if kind.setup else -1e-12)
    assert trial_clock(setup, kind, clock_ramp, data_ramp, further) == pytest.approx(clock + 1e-12, abs=1e-16)


@pytest.mark.parametrize("cells, message", [
    (("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1"), "more than once"),
    (("sky130_fd_sc_hd__nokit_1",), "no description"),
])
def test_bad_cell_list_fails_before_any_run(tmp_path, cells, message):
    print(f"build_kit_cells: {cells} fails before any ngspice run, and nothing is written")
    out = tmp_path / "kit_cells.lib"
    with pytest.raises(CellError, match=message):
        build_kit_cells("tt", out, tmp_path / "runs", cells=cells, progress=lambda text: None)
    assert not out.exists() and not (tmp_path / "runs").exists()


def test_run_folder_in_use_fails(tmp_path):
    print("build_kit_cells: a run folder that another run holds fails before any ngspice run")
    out = tmp_path / "kit_cells.lib"
    with run_folder_lock(tmp_path / "runs" / "tt"):
        with pytest.raises(RuntimeError, match="in use by another taprow run"):
            build_kit_cells("tt", out, tmp_path / "runs", cells=("sky130_fd_sc_hd__inv_1",), progress=lambda text: None)
    assert not out.exists()
    assert not list((tmp_path / "runs" / "tt").glob("inv_1"))

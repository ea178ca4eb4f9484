"""One ngspice process a circuit: the open session against the batch runner."""

import math
import time
from pathlib import Path

import pytest

from taprow.characterise.cells import cell_spec, combinational_arcs
from taprow.characterise.engine import cell_circuit
from taprow.characterise.grid import geometric
from taprow.characterise.tables import DEFAULT_COUNT, DEFAULT_LOADS, DEFAULT_SLEWS, candidate_point, comb_candidates
from taprow.spice.pool import Budget, BudgetError
from taprow.spice.runner import Circuit, Point, Session, SpiceError, load_bench, processes_started, run_batch

# Size the windows for a drive of 10 kohm, more than inv_1's about 7 kohm at tt.
INVERTER_OHMS = 10e3

INV = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def inverter(setup):
    spec = cell_spec(INV)
    circuit = cell_circuit(setup, spec, "combinational")
    rise = comb_candidates(setup, spec, combinational_arcs(spec)[0])[0]
    return spec, circuit, rise


@pytest.fixture(scope="module")
def table_points(setup, inverter):
    spec, circuit, rise = inverter
    return [candidate_point(setup, spec, rise, slew, load, INVERTER_OHMS)
            for slew in geometric(*DEFAULT_SLEWS, DEFAULT_COUNT) for load in geometric(*DEFAULT_LOADS, DEFAULT_COUNT)]


@pytest.fixture(scope="module")
def batch(setup, inverter, table_points):
    print("batch runner: the 5 by 5 table of inv_1 A rising in one ngspice batch process")
    spec, circuit, rise = inverter
    return run_batch(circuit, table_points, setup.run_root / "batch", setup.kit.spinit)


@pytest.fixture(scope="module")
def session(setup, inverter):
    spec, circuit, rise = inverter
    with Session(circuit, setup.run_root / "session", setup.kit.spinit) as opened:
        yield opened


# Hold end levels to ngspice's default vntol of 1 uV. They lie within microvolts of a rail, where
# two runs of one point agree only to the solver's voltage tolerance, while the timing figures
# agree to the last printed digit.
VNTOL = 1e-6


def same_figures(got: dict, want: dict) -> bool:
    if got.keys() != want.keys():
        return False
    for name, value in got.items():
        if name == "qend":
            if abs(value - want[name]) > VNTOL:
                return False
        elif value != want[name]:
            return False
    return True


def impossible(point):
    """The same point asking for a rising output of an inverter on a rising input, which never comes."""
    fields = {**point.fields, "output_edge": "rise", "output_level": 0.9}
    return type(point)(f"impossible {point.label}", point.params, fields, point.block)


def test_session_matches_batch_to_last_digit(batch, session, table_points):
    print("session: the same 25 points on one open circuit give the batch runner's delay and slew to the last digit")
    results = [session.run(point) for point in table_points]
    differing = [(point.label, got, want) for point, got, want in zip(table_points, results, batch)
                 if not same_figures(got, want)]
    assert not differing, differing[:3]


def test_same_figures_bounds():
    print("session: end levels agree within 1 uV, and delay and slew to the last digit")
    want = {"qend": 1.0e-6, "delay": 1.0264e-11, "slew": 4.52391e-12}
    assert same_figures({**want, "qend": 1.9e-6}, want)
    assert not same_figures({**want, "qend": 2.1e-6}, want)
    assert not same_figures(want, {**want, "qend": 2.1e-6})
    assert not same_figures({**want, "delay": 1.0265e-11}, want)
    assert not same_figures({"delay": 1.0264e-11, "slew": 4.52391e-12}, want)


def test_second_point_costs_under_a_second(session, table_points):
    session.run(table_points[0])
    start = time.monotonic()
    session.run(table_points[-1])
    seconds = time.monotonic() - start
    print(f"session: a further point on the open circuit took {seconds:.3f} s")
    assert seconds < 1.0


def test_failed_point_does_not_poison_next(batch, session, table_points):
    print("session: a failed measure names its deck and point, and the next point is as in the batch run")
    with pytest.raises(SpiceError) as failure:
        session.run(impossible(table_points[7]))
    message = str(failure.value)
    assert "combinational.sp" in message and "impossible A_rise_none" in message and "measure delay failed" in message
    assert same_figures(session.run(table_points[12]), batch[12])


def test_second_netlist_refused(setup, session, inverter, table_points, batch):
    print("session: loading a second netlist into the open process is refused, and the circuit stays usable")
    spec, circuit, rise = inverter
    other = Circuit(circuit.bench, {**circuit.fields, "temp": 100.0})
    started = processes_started()
    with pytest.raises(SpiceError, match="second netlist"):
        session.load(other)
    assert processes_started() == started
    assert same_figures(session.run(table_points[3]), batch[3])




def test_budget_stops_session(setup, cases):
    print("session: with a budget of 2 transients the third point fails before it runs")
    budget = Budget("session test", 2)
    circuit = Circuit(load_bench("rc_step", cases), {})
    with Session(circuit, setup.run_root / "budget", setup.kit.spinit, budget=budget) as capped:
        first = capped.run(Point("r 1k", {"r": 1000.0}))
        second = capped.run(Point("r 2k", {"r": 2000.0}))
        with pytest.raises(BudgetError, match="session test"):
            capped.run(Point("r 3k", {"r": 3000.0}))
        assert capped.count == 2
    assert budget.used == 2
    print(f"  v(out) at 1 ns: {first['level']:.4f} V at 1 kohm, {second['level']:.4f} V at 2 kohm")
    assert first["level"] == pytest.approx(1 - math.exp(-1.0), rel=1e-3)
    assert second["level"] == pytest.approx(1 - math.exp(-0.5), rel=1e-3)

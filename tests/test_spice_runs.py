"""ngspice-backed checks of the characterisation figures."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from taprow.characterise.cells import cell_spec
from taprow.characterise.constraints import CONSTRAINT_SLEWS, Kind, _trial_point, constraint_job, judge
from taprow.characterise.engine import Context, open_session
from taprow.corners import corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header
from taprow.spice.pool import Budget
from taprow.spice.runner import Point, Session, SpiceError, load_bench, parse_bench, run_batch

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "kit_cells_tt.lib"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    kit = open_kit()
    tt = corner("tt")
    header = read_header(kit.cell_liberty(tt.kit_header))
    return Context(kit, tt, header, tmp_path_factory.mktemp("runs"), None, Budget("tests", 200))


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text())


def sample_cell(library, name):
    return next(group for group in library.get_groups("cell") if group.args[0] == name)


def sample_pin(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


def impossible_arc(context):
    """The arc bench of inv_1 asked for a rising output on a rising input, which never comes."""
    fields = {
        **context.deck_fields(),
        **context.cell_fields("sky130_fd_sc_hd__inv_1", {"A": "in", "Y": "out"}),
        "side_sources": "", "start_level": 0.0, "end_level": 1.8, "tstart": 1e-10,
        "input_level": 0.9, "input_edge": "rise", "output_level": 0.9, "output_edge": "rise",
        "slew_first": 0.36, "slew_second": 1.44,
    }
    return load_bench("arc"), fields


def test_failed_measure_names_deck_and_point(context, tmp_path):
    print("inv_1 bench asking for a rising output on a rising input")
    bench, fields = impossible_arc(context)
    kit = context.kit
    points = [Point("slew 0.1 load 0.002", {"ramp": 1.667e-10, "load": 2e-15}, {"stop": 3e-9})]
    with pytest.raises(SpiceError, match=r"arc\.sp, point slew 0\.1 load 0\.002: measure delay failed"):
        run_batch(bench, fields, points, tmp_path, kit.spinit)


def test_session_failed_measure_names_deck_and_point(context, tmp_path):
    print("the interactive runner on the same impossible measure")
    bench, fields = impossible_arc(context)
    kit = context.kit
    with Session(bench, fields, tmp_path, kit.spinit) as session:
        with pytest.raises(SpiceError, match=r"arc\.sp, point second: measure delay failed"):
            session.run(Point("second", {"ramp": 1.667e-10, "load": 2e-15}, {"stop": 3e-9}))
        result = session.run(Point("third", {"ramp": 1.667e-10, "load": 2e-15}, {"stop": 3e-9}),
                             optional=("delay", "slew"))
    assert result["delay"] is None and result["slew"] is None


def test_unknown_subcircuit_fails(context, tmp_path):
    print("a deck that instantiates a cell the kit does not have")
    bench = parse_bench("broken", "* broken\n.lib \"${models}\" ${process}\nXbad a b nosuchcell\n"
                                  ".control\ntran 1p 1n\nmeas tran v1 find v(a) at=0.5n\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="broken"):
        run_batch(bench, context.deck_fields(), [Point("only", {}, {})], tmp_path, context.kit.spinit)


def test_missing_deck_fails():
    print("a bench template that does not exist")
    with pytest.raises(SpiceError, match="no template"):
        load_bench("no_such_bench")


def constraint_value(sample, timing_type, table, clock_slew, data_slew):
    pin = sample_pin(sample_cell(sample, "sky130_fd_sc_hd__dfxtp_1"), "D")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == timing_type)
    group = timing.get_groups(table)[0]
    values = group.get_array("values")
    index_1 = [float(x) for x in group.get_array("index_1")[0]]
    index_2 = [float(x) for x in group.get_array("index_2")[0]]
    return float(values[index_1.index(clock_slew), index_2.index(data_slew)])


@pytest.mark.parametrize("timing_type, data_edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_constraint_at_stated_value(context, sample, timing_type, data_edge):
    """A second simulation passes at the stated value and fails 1 ps toward less margin."""
    clock_slew, data_slew = CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1]
    stated = constraint_value(sample, timing_type, f"{data_edge}_constraint", clock_slew, data_slew)
    print(f"{timing_type} {data_edge}: stated {stated * 1000:.2f} ps at clock slew {clock_slew}, data slew {data_slew}")
    spec = cell_spec("sky130_fd_sc_hd__dfxtp_1")
    job = constraint_job(context, spec, Kind(timing_type, data_edge), "Q")
    clock_ramp = context.ramp(clock_slew, "rise")
    data_ramp = context.ramp(data_slew, data_edge)
    vdd = context.corner.vdd
    with open_session(job) as session:
        def trial(skew_ps):
            point = _trial_point(job, clock_ramp, data_ramp, skew_ps * 1e-12, f"skew {skew_ps:.2f} ps")
            return session.run(point, optional=("delay", "slew"))

        relaxed = trial(2000.0)
        outcomes = {}
        for offset in (+1.0, 0.0, -1.0):
            result = trial(stated * 1000 + offset)
            outcomes[offset] = judge(result["qend"], result["delay"], relaxed["delay"], job["captured"], vdd)
            print(f"  skew {stated * 1000 + offset:.2f} ps: {'passes' if outcomes[offset] else 'fails'}")
    assert outcomes[+1.0] and outcomes[0.0]
    assert not outcomes[-1.0]


def test_pin_capacitance_against_ac(context, sample):
    """Charge over swing against the small-signal capacitance averaged over the swing."""
    kit = context.kit
    stated = float(sample_pin(sample_cell(sample, "sky130_fd_sc_hd__inv_1"), "A")["capacitance"])
    bench = load_bench("capacitance_ac", CASES)
    fields = {
        **context.deck_fields(),
        "side_sources": "",
        **context.cell_fields("sky130_fd_sc_hd__inv_1", {"A": "pin", "Y": "out_Y"}),
        "loads": "Cload_Y out_Y 0 2e-15",
    }
    biases = np.linspace(0.0, context.corner.vdd, 37)
    points = [Point(f"bias {bias:.3f} V", {"vbias": float(bias)}, {}) for bias in biases]
    results = run_batch(bench, fields, points, context.run_root / "capacitance_ac", kit.spinit)
    capacitance = np.array([result["capacitance"] for result in results])
    average = np.trapezoid(capacitance, biases) / context.corner.vdd / context.capacitance_scale
    print(f"inv_1 A: Liberty {stated * 1000:.4f} fF, small-signal average {average * 1000:.4f} fF")
    assert abs(average - stated) <= 0.05 * stated

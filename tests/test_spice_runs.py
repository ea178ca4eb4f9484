"""ngspice-backed checks of the characterisation figures."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from taprow.characterise.cells import cell_spec, combinational_arcs, instance_line
from taprow.characterise.constraints import CONSTRAINT_SLEWS, Kind, judge, judge_hold, trial_point
from taprow.characterise.engine import cell_circuit
from taprow.characterise.pulse import Pulse, judge_pulse, pulse_point, relaxed_width
from taprow.characterise.tables import candidate_point, comb_candidates
from taprow.spice.runner import Circuit, Point, Session, SpiceError, load_bench, parse_bench, run_batch

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "kit_cells_tt.lib"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text())


def sample_cell(library, name):
    return next(group for group in library.get_groups("cell") if group.args[0] == name)


def sample_pin(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


def test_failed_measure_names_deck_and_point(setup, tmp_path):
    print("batch runner: inv_1 asked for a rising output on a rising input")
    spec = cell_spec("sky130_fd_sc_hd__inv_1")
    rise = comb_candidates(setup, spec, combinational_arcs(spec)[0])[0]
    point = candidate_point(setup, spec, rise, 0.1, 0.002, 10e3)
    point.fields.update(output_edge="rise", output_level=0.9)
    with pytest.raises(SpiceError, match=r"combinational\.sp, point A_rise_none slew 0\.1 load 0\.002: measure delay"):
        run_batch(cell_circuit(setup, spec, "combinational"), [point], tmp_path, setup.kit.spinit)


def test_unknown_subcircuit_fails(setup, tmp_path):
    print("a deck that instantiates a cell the kit does not have")
    bench = parse_bench("broken", "* broken\n.lib \"${models}\" ${process}\nXbad a b nosuchcell\n"
                                  ".control\ntran 1p 1n\nmeas tran v1 find v(a) at=0.5n\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="broken"):
        run_batch(Circuit(bench, setup.deck_fields()), [Point("only")], tmp_path, setup.kit.spinit)


def test_missing_deck_fails():
    print("a bench template that does not exist")
    with pytest.raises(SpiceError, match="no template"):
        load_bench("no_such_bench")


def constraint_value(sample, cell, timing_type, table, clock_slew, data_slew):
    pin = sample_pin(sample_cell(sample, cell), "D")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == timing_type)
    group = timing.get_groups(table)[0]
    values = group.get_array("values")
    index_1 = [float(x) for x in group.get_array("index_1")[0]]
    index_2 = [float(x) for x in group.get_array("index_2")[0]]
    return float(values[index_1.index(clock_slew), index_2.index(data_slew)])


@pytest.mark.parametrize("cell, bench, timing_type, data_edge", [
    ("sky130_fd_sc_hd__dfxtp_1", "flop", "setup_rising", "rise"),
    ("sky130_fd_sc_hd__dfxtp_1", "flop", "hold_rising", "fall"),
    ("sky130_fd_sc_hd__dlxtp_1", "latch", "setup_falling", "rise"),
    ("sky130_fd_sc_hd__dlxtp_1", "latch", "hold_falling", "fall"),
])
def test_constraint_at_stated_value(setup, sample, cell, bench, timing_type, data_edge):
    """A second simulation passes at the stated value and 1 ps past it, and fails 1 ps toward less margin."""
    clock_slew, data_slew = CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1]
    stated = constraint_value(sample, cell, timing_type, f"{data_edge}_constraint", clock_slew, data_slew)
    print(f"{cell} {timing_type} {data_edge}: stated {stated * 1000:.2f} ps at clock slew {clock_slew}, "
          f"data slew {data_slew}")
    spec = cell_spec(cell)
    kind = Kind(timing_type, data_edge)
    clock_ramp = setup.ramp(clock_slew, "fall" if kind.latch else "rise")
    data_ramp = setup.ramp(data_slew, data_edge)
    vdd = setup.corner.vdd
    captured = kind.captured(vdd)
    folder = setup.run_root / f"{cell}_{timing_type}"
    with Session(cell_circuit(setup, spec, bench), folder, setup.kit.spinit) as session:
        def trial(skew_ps):
            point = trial_point(setup, spec, kind, clock_ramp, data_ramp, skew_ps * 1e-12, f"skew {skew_ps:.2f} ps")
            return session.run(point, optional=("delay", "slew"))

        relaxed = trial(2000.0)
        outcomes = {}
        for offset in (+1.0, 0.0, -1.0):
            result = trial(stated * 1000 + offset)
            if kind.latch and not kind.setup:
                outcomes[offset] = judge_hold(result, captured, vdd)
            else:
                outcomes[offset] = judge(result["qend"], result["delay"], relaxed["delay"], captured, vdd)
            print(f"  skew {stated * 1000 + offset:.2f} ps: {'passes' if outcomes[offset] else 'fails'}")
    assert outcomes[+1.0] and outcomes[0.0]
    assert not outcomes[-1.0]


def test_pin_capacitance_against_ac(setup, sample):
    """Charge over swing against the small-signal capacitance averaged over the swing."""
    kit = setup.kit
    stated = float(sample_pin(sample_cell(sample, "sky130_fd_sc_hd__inv_1"), "A")["capacitance"])
    bench = load_bench("capacitance_ac", CASES)
    fields = {
        **setup.deck_fields(),
        "netlist": str(kit.cell_netlist),
        "instance": instance_line(kit.cell_netlist, "sky130_fd_sc_hd__inv_1", {"A": "pin", "Y": "out_Y"}),
        "side_sources": "",
        "loads": "Cload_Y out_Y 0 2e-15",
    }
    biases = np.linspace(0.0, setup.corner.vdd, 37)
    points = [Point(f"bias {bias:.3f} V", {"vbias": float(bias)}) for bias in biases]
    results = run_batch(Circuit(bench, fields), points, setup.run_root / "capacitance_ac", kit.spinit)
    capacitance = np.array([result["capacitance"] for result in results])
    average = np.trapezoid(capacitance, biases) / setup.corner.vdd / setup.capacitance_scale
    print(f"inv_1 A: Liberty {stated * 1000:.4f} fF, small-signal average {average * 1000:.4f} fF")
    assert abs(average - stated) <= 0.05 * stated


def pulse_value(sample, cell, table):
    clock = "CLK" if cell.endswith("dfxtp_1") else "GATE"
    pin = sample_pin(sample_cell(sample, cell), clock)
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == "min_pulse_width")
    group = timing.get_groups(table)[0]
    index = [float(x) for x in group.get_array("index_1")[0]]
    return float(np.ravel(group.get_array("values"))[index.index(CONSTRAINT_SLEWS[0])])


@pytest.mark.parametrize("cell, bench, level", [
    ("sky130_fd_sc_hd__dfxtp_1", "flop", "high"),
    ("sky130_fd_sc_hd__dfxtp_1", "flop", "low"),
    ("sky130_fd_sc_hd__dlxtp_1", "latch", "high"),
])
def test_pulse_width_at_stated_value(setup, sample, cell, bench, level):
    """A second simulation captures both levels at the stated width and 1 ps past it, and misses one 1 ps short."""
    pulse = Pulse(level)
    stated = pulse_value(sample, cell, pulse.table) * 1e-9
    print(f"{cell} {level} pulse: stated {stated * 1e12:.2f} ps at clock slew {CONSTRAINT_SLEWS[0]}")
    spec = cell_spec(cell)
    vdd = setup.corner.vdd
    ramp = setup.ramp(CONSTRAINT_SLEWS[0], pulse.leading)
    with Session(cell_circuit(setup, spec, bench), setup.run_root / f"{cell}_{level}_pulse", setup.kit.spinit) as session:
        def works(width, new):
            point = pulse_point(setup, spec, pulse, ramp, width, new, f"width {width * 1e12:.2f} ps")
            return session.run(point, optional=("delay", "slew"))

        outcomes = {}
        for new in (vdd, 0.0):
            reference = works(relaxed_width(ramp), new)["delay"]
            for offset in (+1e-12, 0.0, -1e-12):
                outcomes[new, offset] = judge_pulse(works(stated + offset, new), reference, new, vdd)
        print("  " + ", ".join(f"capturing {'1' if new else '0'} at {offset * 1e12:+.0f} ps: "
                               f"{'works' if passed else 'fails'}" for (new, offset), passed in outcomes.items()))
    assert all(outcomes[new, offset] for new in (vdd, 0.0) for offset in (+1e-12, 0.0))
    assert not (outcomes[vdd, -1e-12] and outcomes[0.0, -1e-12])

"""Extraction of the strips and the per-unit fit."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taprow import cli
from taprow.wire import extraction
from taprow.wire.extraction import (
    ext_coupling,
    read_couplings,
    ExtractionError,
    FitError,
    NetlistError,
    fit,
    line_capacitance,
    line_resistance,
    read_netlist,
    run_magic,
    terminal_resistances,
)
from taprow.wire.tile import COUPLINGS, FAMILIES, LINES, ROOT, STRIP_LENGTHS, read_pitch, strip_cells, strip_name

CASES = Path(__file__).resolve().parent / "cases" / "extraction"
OPEN_CASE = CASES / "bitcell_row_bare_2_open.spice"
DRAW = ROOT / "layout" / "draw.tcl"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
MAGICRC = TECH.with_name("sky130A.magicrc")

FEMTO = 1e-15


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtofarad value."""
    return pytest.approx(expected, rel=rel, abs=0)

# ohms from the port to the far end, summed along the resistor path in each case file
HAND_RESISTANCE = {
    ("bitcell_row_bare_1", "WL"): 451.163 + 440.228,
    ("bitcell_row_bare_2", "WL"): 451.163 + 440.228 + 263.493 + 440.228,
    ("bitcell_column_1", "BL"): 253.022,
    ("bitcell_column_1", "BLB"): 253.022,
    ("bitcell_column_2", "BL"): 0.149957 + 255.317,
    ("bitcell_column_2", "BLB"): 0.149957 + 255.317,
    ("driver_column_1", "PA"): 429.024 + 449.868,
    ("driver_column_1", "PB"): 589.931 + 449.868,
    ("driver_column_1", "EN"): 750.837 + 449.868,
    ("driver_column_1", "ENR"): 302.397,
    ("driver_column_2", "PA"): 0.481269 + 430.707 + 449.868,
    ("driver_column_2", "PB"): 0.721654 + 591.372 + 449.868,
    ("driver_column_2", "EN"): 0.962038 + 752.039 + 449.868,
    ("driver_column_2", "ENR"): 304.562,
}

# femtofarads of every capacitor with one end on the net, in the order of each capacitance-only case file
HAND_CAPACITANCE = {
    ("bitcell_row_bare_1", "WL"): [0.02976, 0.00469, 0.01024, 0.00936, 0.01231, 0.41083],
    ("bitcell_row_bare_2", "WL"): [0.00846, 0.00466, 0.02976, 0.01046, 0.01023, 0.0057, 0.00569, 0.01865, 0.01231,
                                   0.60016],
    ("bitcell_column_1", "BL"): [0.09173, 0, 0.01099, 0.02976, 0.05538, 0.7059],
    ("bitcell_column_1", "BLB"): [0.01099, 0.09185, 0, 0.00469, 0.49905, 0.27774],
    ("bitcell_column_2", "BL"): [0.09532, 0.02976, 0, 0.01099, 0.09178, 0.02976, 0.11284, 0.01099, 1.39382],
    ("bitcell_column_2", "BLB"): [1.00019, 0.09192, 0, 0.01099, 0.00469, 0.09533, 0.01099, 0.00469, 0.53749],
    ("driver_column_1", "PA"): [0.00558, 0.00425, 0.18048, 0, 0.02791, 0.48443, 0.01406, 0.37562],
    ("driver_column_1", "PB"): [0.50587, 0, 0.48443, 0, 0.08752, 0.00125, 0.03761, 0.2884],
    ("driver_column_1", "EN"): [0.0939, 0.40725, 0.05538, 0.50587, 0.01406, 0, 0.3827],
    ("driver_column_1", "ENR"): [0.40725, 0, 0.44882, 0, 0.00125, 0.4233],
    ("driver_column_2", "PA"): [0.02791, 0.00425, 0.00558, 0.36509, 0.00425, 0.00131, 0.00558, 0.03214, 0.96888,
                                0.0321, 0.72341],
    ("driver_column_2", "PB"): [1.01427, 0.03761, 0, 0, 0.17555, 0, 0.00249, 0, 0.96888, 0.03765, 0.55777],
    ("driver_column_2", "EN"): [0.05541, 1.01427, 0.05538, 0, 0.18828, 0, 0.81449, 0.0321, 0.73922],
    ("driver_column_2", "ENR"): [0.89775, 0.00131, 0, 0.00249, 0.81449, 0, 0.52781],
}

# The hand checks must fail when the extraction is off by a factor of 2 either way.
RESISTANCE_BOUND = (0.95, 1.05)
CAPACITANCE_BOUND = (0.8, 1.25)


def write_case(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def network(folder: Path, name: str, resistors, terminals, ports="P") -> Path:
    """A hand-made subcircuit: resistors as (first, second, ohms), one gate on each terminal."""
    lines = [f"* {name}", f".subckt {name} {ports} VGND"]
    for number, terminal in enumerate(terminals):
        lines.append(f"X{number} VGND {terminal} VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    for number, (first, second, ohms) in enumerate(resistors):
        lines.append(f"R{number} {first} {second} {ohms}")
    lines.append("C0 P VGND 1f")
    lines.append(".ends")
    return write_case(folder, f"{name}.spice", "\n".join(lines) + "\n")


# Reading the committed cases

def test_committed_cases_parse():
    for family in FAMILIES.values():
        for length in (1, 2):
            path = CASES / f"{family.prefix}_{length}.spice"
            print(f"extraction: reading {path.name}")
            netlist = read_netlist(path)
            text = path.read_text().splitlines()
            assert netlist.cell == f"{family.prefix}_{length}"
            assert netlist.ports == tuple(next(line for line in text if line.startswith(".subckt")).split()[2:])
            assert len(netlist.devices) == sum(line.startswith("X") for line in text)
            assert len(netlist.resistors) == sum(line.startswith("R") for line in text)
            assert len(netlist.capacitors) == sum(line.startswith("C") for line in text)

    # check single elements against their lines
    netlist = read_netlist(CASES / "bitcell_row_bare_2.spice")
    assert netlist.ports == ("WL", "BL_0", "BLB_0", "BL_1", "BLB_1", "VGND", "VPWR")
    assert netlist.devices[3].terminals == ("a_111_212.t2", "WL.t2", "BLB_0.t0", "VGND.t9")
    assert netlist.devices[3].model == "sky130_fd_pr__nfet_01v8"
    resistor = netlist.resistors[7]
    assert (resistor.name, resistor.first, resistor.second, resistor.value) == ("R7", "WL.t2", "WL.t1", 263.493)
    assert netlist.capacitors[16].value == approx(0.62858 * FEMTO)
    assert netlist.capacitors[9].value == approx(0.0057 * FEMTO)


def test_continued_lines_and_suffixes(tmp_path):
    print("extraction: a .subckt line continued over two lines, values with SPICE suffixes")
    path = write_case(tmp_path, "continued.spice", "* continued\n\n.subckt continued A B\n+ C VGND\n"
                                                   "X0 A B C VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                                   "R0 A A.t0 1.5k\nC0 A VGND 2e-15\nC1 B VGND 3p\n.ends continued\n")
    netlist = read_netlist(path)
    assert netlist.ports == ("A", "B", "C", "VGND")
    assert netlist.resistors[0].value == 1500.0
    assert [capacitor.value for capacitor in netlist.capacitors] == approx([2e-15, 3e-12])


@pytest.mark.parametrize("cell, net", sorted(HAND_RESISTANCE))
def test_line_values_of_committed_cases(cell, net):
    resistance = line_resistance(read_netlist(CASES / f"{cell}.spice"), net)
    capacitance = line_capacitance(read_netlist(CASES / f"{cell}.c.spice"), net)
    print(f"extraction: {cell} {net} R {resistance:.3f} ohm, C {capacitance / FEMTO:.5f} fF")
    assert resistance == approx(HAND_RESISTANCE[cell, net], rel=1e-9)
    assert capacitance == approx(sum(HAND_CAPACITANCE[cell, net]) * FEMTO, rel=1e-9)


def test_far_end_of_the_wordline_is_the_last_gate():
    print("extraction: every gate of WL in bitcell_row_bare_2, the last one farthest")
    values = terminal_resistances(read_netlist(CASES / "bitcell_row_bare_2.spice"), "WL")
    assert list(values) == ["WL.t0", "WL.t1", "WL.t2", "WL.t3"]
    assert values["WL.t3"] == approx(451.163)
    assert values["WL.t0"] == approx(HAND_RESISTANCE["bitcell_row_bare_2", "WL"])


# Faulty netlists

def damaged_copy(folder: Path, old: str, new: str) -> tuple[Path, int]:
    """A copy of bitcell_row_bare_1 with one line changed; returns the copy and the changed line's number."""
    lines = (CASES / "bitcell_row_bare_1.spice").read_text().splitlines()
    number = lines.index(old) + 1
    lines[number - 1] = new
    return write_case(folder, "damaged.spice", "\n".join(lines) + "\n"), number


@pytest.mark.parametrize("old, new, message", [
    ("R3 WL.t1 WL.t0 440.228", "R3 WL.t1 WL.t0 440,228", "not a number"),
    ("C8 WL VGND 0.43915f", "C8 WL VGND 0.43915fF", "not a number"),
    ("R3 WL.t1 WL.t0 440.228", "R3 WL.t1 440.228", "two nodes and a value"),
    ("R3 WL.t1 WL.t0 440.228", "L3 WL.t1 WL.t0 1n", "unexpected line"),
    ("C8 WL VGND 0.43915f", "WL VGND 0.43915f garbled", "unexpected line"),
    ("X5 a_40_126.t0 WL.t1 BL_0.t0 VGND.t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15",
     "X5 a_40_126.t0 WL.t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "four terminals"),
    ("X5 a_40_126.t0 WL.t1 BL_0.t0 VGND.t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.147 ps=1.54 w=0.42 l=0.15",
     "X5 a_40_126.t0 WL.t1 BL_0.t0 VGND.t2 sky130_fd_pr__nfet_01v8 w=wide l=0.15", "not a number"),
])
def test_damaged_line_is_named(tmp_path, old, new, message):
    path, number = damaged_copy(tmp_path, old, new)
    print(f"extraction: line {number} changed to '{new}'")
    with pytest.raises(NetlistError, match=message) as caught:
        read_netlist(path)
    assert f"{path}:{number}:" in str(caught.value)


def test_truncated_netlist_fails(tmp_path):
    lines = (CASES / "bitcell_row_bare_1.spice").read_text().splitlines()
    path = write_case(tmp_path, "truncated.spice", "\n".join(lines[:40]) + "\n")
    print(f"extraction: {path.name} cut after 40 lines, with no .ends")
    with pytest.raises(NetlistError, match="truncated") as caught:
        read_netlist(path)
    assert str(path) in str(caught.value)


def test_missing_netlist_fails(tmp_path):
    print("extraction: a netlist that does not exist")
    with pytest.raises(NetlistError, match="missing"):
        read_netlist(tmp_path / "bitcell_row_4.spice")


def test_open_line_names_the_node():
    print(f"extraction: {OPEN_CASE.name}, {OPEN_CASE.read_text().splitlines()[0][2:]}")
    netlist = read_netlist(OPEN_CASE)
    with pytest.raises(ExtractionError, match=r"open line, WL\.t0 of WL"):
        line_resistance(netlist, "WL")


def test_net_that_is_no_port_fails():
    print("extraction: WL_0 asked of a row strip, whose wordline port is WL")
    with pytest.raises(ExtractionError, match="WL_0 is not a port of bitcell_row_bare_1"):
        line_resistance(read_netlist(CASES / "bitcell_row_bare_1.spice"), "WL_0")
    with pytest.raises(ExtractionError, match="not a port"):
        line_capacitance(read_netlist(CASES / "bitcell_row_bare_1.spice"), "WL_0")


# Capacitance to ground and couplings kept apart

def test_ground_capacitance_leaves_out_the_named_neighbours(tmp_path):
    print("extraction: P with 1, 2 and 4 fF to VGND, A and B, ground C with A, with B and with both left out")
    path = write_case(tmp_path, "pair.spice", ".subckt pair P A B VGND\nC0 P VGND 1f\nC1 A P 2f\nC2 P.n0 B.t1 4f\n"
                                              "C3 A B 8f\n.ends\n")
    netlist = read_netlist(path)
    assert line_capacitance(netlist, "P") == approx(7 * FEMTO)
    assert line_capacitance(netlist, "P", ("A",)) == approx(5 * FEMTO)
    assert line_capacitance(netlist, "P", ("B",)) == approx(3 * FEMTO)
    assert line_capacitance(netlist, "P", ("A", "B")) == approx(1 * FEMTO)
    assert line_capacitance(netlist, "P", ("B", "A")) == approx(1 * FEMTO)


def test_neighbour_that_is_no_port_fails(tmp_path):
    print("extraction: a neighbour that is not a port, and the line itself as its own neighbour")
    netlist = read_netlist(write_case(tmp_path, "pair.spice", ".subckt pair P A VGND\nC0 P A 1f\n.ends\n"))
    with pytest.raises(ExtractionError, match="B is not a port of pair"):
        line_capacitance(netlist, "P", ("B",))
    with pytest.raises(ExtractionError, match="P cannot be kept apart from itself"):
        line_capacitance(netlist, "P", ("P",))


@pytest.mark.parametrize("line_name", ["BL", "BLB"])
def test_ground_and_couplings_make_up_the_whole_line(line_name):
    # Read the capacitors between the middle column's line and its neighbours straight from the case file.
    line = next(line for line in LINES if line.name == line_name)
    path = CASES / "bitcell_column3_2.c.spice"
    netlist = read_netlist(path)
    partners = line.partners()
    coupled = 0.0
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split()
        if words and words[0].startswith("C") and line.net in words[1:3]:
            other = words[2] if words[1] == line.net else words[1]
            if other in partners:
                coupled += extraction.parse_value(words[3])
    ground = line_capacitance(netlist, line.net, partners)
    total = line_capacitance(netlist, line.net)
    print(f"extraction: {line.net} of {path.name}, ground {ground / FEMTO:.5f} fF and couplings to "
          f"{' and '.join(partners)} {coupled / FEMTO:.5f} fF make {total / FEMTO:.5f} fF")
    assert coupled > 0.2 * total
    assert ground + coupled == approx(total, rel=1e-12)


# Effective resistance

def test_series_and_parallel(tmp_path):
    print("extraction: 100 and 200 ohm in series, 100 and 300 ohm in parallel")
    series = read_netlist(network(tmp_path, "series", [("P", "P.n0", 100), ("P.n0", "P.t0", 200)], ["P.t0"]))
    assert line_resistance(series, "P") == approx(300.0)
    parallel = read_netlist(network(tmp_path, "parallel", [("P", "P.t0", 100), ("P.t0", "P", 300)], ["P.t0"]))
    assert line_resistance(parallel, "P") == approx(75.0)


def test_bridge(tmp_path):
    # Turn the triangle P, a, b (1, 2 and 3 ohm) into a star: arms of 1*2/6, 1*3/6 and 2*3/6 ohm.
    # The port arm then meets (1/2 + 4) in parallel with (1 + 5), so R = 1/3 + 27/10.5 = 61/21 ohm.
    print("extraction: an unbalanced bridge of 1 to 5 ohm, 61/21 ohm by hand")
    resistors = [("P", "P.a", 1), ("P", "P.b", 2), ("P.a", "P.b", 3), ("P.a", "P.t0", 4), ("P.b", "P.t0", 5)]
    bridge = read_netlist(network(tmp_path, "bridge", resistors, ["P.t0"]))
    assert line_resistance(bridge, "P") == approx(61 / 21)

    # check that a balanced bridge carries nothing across
    resistors = [("P", "P.a", 100), ("P", "P.b", 100), ("P.a", "P.b", 7), ("P.a", "P.t0", 200), ("P.b", "P.t0", 200)]
    balanced = read_netlist(network(tmp_path, "balanced", resistors, ["P.t0"]))
    assert line_resistance(balanced, "P") == approx(150.0)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_far_end_is_picked_in_either_order(tmp_path, order):
    print(f"extraction: terminals at 120 and 450 ohm, {order}")
    resistors = [("P", "P.t0", 120), ("P", "P.n0", 300), ("P.n0", "P.t1", 150)]
    terminals = ["P.t0", "P.t1"]
    if order == "far first":
        resistors.reverse()
        terminals.reverse()
    netlist = read_netlist(network(tmp_path, "branches", resistors, terminals))
    assert terminal_resistances(netlist, "P") == approx({"P.t0": 120.0, "P.t1": 450.0})
    assert line_resistance(netlist, "P") == approx(450.0)


def test_terminal_on_the_port_node_is_zero(tmp_path):
    print("extraction: one gate on the port node itself and one at 80 ohm")
    netlist = read_netlist(network(tmp_path, "at_port", [("P", "P.t0", 80)], ["P", "P.t0"]))
    assert terminal_resistances(netlist, "P") == approx({"P": 0.0, "P.t0": 80.0})


def test_net_without_terminal_or_resistors_fails(tmp_path):
    print("extraction: a net with resistors but no gate, and one with a gate but no resistor")
    no_gate = read_netlist(network(tmp_path, "no_gate", [("P", "P.n0", 50)], ["VGND"]))
    with pytest.raises(ExtractionError, match="P has no device terminal"):
        line_resistance(no_gate, "P")
    no_resistor = read_netlist(network(tmp_path, "no_resistor", [], ["P.t0"]))
    with pytest.raises(ExtractionError, match="P has no resistor network"):
        line_resistance(no_resistor, "P")


# Fit

def test_fit_recovers_slope_and_end():
    print("extraction: 2.5 per unit and 40 of end effect over 1 to 16 units")
    result = fit(STRIP_LENGTHS, [2.5 * length + 40 for length in STRIP_LENGTHS])
    assert result.slope == approx(2.5)
    assert result.intercept == approx(40)
    assert result.residual == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
def test_fit_limit_is_one_percent_of_the_own_part(scale, fails):
    # An offset d on the 4-unit point leaves (1 - h) d in that point's residual, h being its leverage, and
    # moves the slope by d (4 - mean) / spread. Solve (1 - h) d = scale * 0.01 * 16 * slope for d.
    lengths = list(STRIP_LENGTHS)
    mean = sum(lengths) / len(lengths)
    spread = sum((length - mean) ** 2 for length in lengths)
    kept = 1 - 1 / len(lengths) - (4 - mean) ** 2 / spread
    tilt = (4 - mean) / spread
    offset = scale * 0.16 * 10.0 / (kept - scale * 0.16 * tilt)
    values = [10.0 * length + 500 for length in lengths]
    values[lengths.index(4)] += offset
    limit = 0.16 * (10.0 + offset * tilt)
    print(f"extraction: 4-unit value moved by {offset:.4f} over an end of 500, residual {scale:g} of the limit "
          f"{limit:.4f}")
    if fails:
        with pytest.raises(FitError, match=r"residual [0-9.]+ is over the limit [0-9.]+, 1% of the line's own "
                                           r"part at 16 units") as caught:
            fit(lengths, values, "test line")
        assert "test line" in str(caught.value)
    else:
        result = fit(lengths, values)
        assert result.limit == approx(limit)
        assert result.residual == approx(0.999 * limit)
        assert result.residual_ratio == approx(0.999 * 0.01)


@pytest.mark.parametrize("name, slope, end, added", [
    ("EN", 2.164, 1199.0, 39.0),
    ("BL", 2.446, 250.6, 9.3),
])
def test_end_effect_cannot_hide_a_wrong_strip(name, slope, end, added):
    # Values of the extracted lines, with ohms added to the port of the 16-unit strip: 39 ohm makes the EN
    # slope 119% high and 9.3 ohm makes the BL slope 25% high. Both stayed under 1% of the 16-unit total.
    values = [slope * length + end for length in STRIP_LENGTHS]
    values[-1] += added
    fitted_slope, fitted_end = _least_squares(values)
    residual = max(abs(value - fitted_slope * length - fitted_end) for value, length in zip(values, STRIP_LENGTHS))
    print(f"extraction: {name} with {added:g} ohm on the 16-unit strip, residual {residual:.3f} ohm against "
          f"1% of the 16-unit total {0.01 * values[-1]:.3f} ohm")
    assert residual < 0.01 * values[-1]
    with pytest.raises(FitError, match=f"{name} resistance: fit residual"):
        fit(STRIP_LENGTHS, values, f"{name} resistance")


def _least_squares(values) -> tuple[float, float]:
    import numpy as np

    design = np.column_stack([np.array(STRIP_LENGTHS, dtype=float), np.ones(len(STRIP_LENGTHS))])
    (slope, end), *_ = np.linalg.lstsq(design, np.array(values, dtype=float), rcond=None)
    return float(slope), float(end)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_fit_residual_is_the_largest_in_either_order(first, second):
    import numpy as np

    lengths = np.array(STRIP_LENGTHS, dtype=float)
    values = 10.0 * lengths + 5
    values[1] += first
    values[3] -= second
    design = np.column_stack([lengths, np.ones_like(lengths)])
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    largest = float(np.max(np.abs(design @ coefficients - values)))
    result = fit(lengths, values)
    print(f"extraction: offsets {first} at 2 units and {-second} at 8 units, residual {result.residual:.4f}")
    assert result.residual == approx(largest)
    assert result.residual > min(abs(design @ coefficients - values))


def test_fit_needs_three_lengths():
    print("extraction: fits over two lengths, and over four points of two lengths")
    with pytest.raises(FitError, match="at least 3 distinct lengths"):
        fit([1, 2], [3.0, 5.0])
    with pytest.raises(FitError, match="at least 3 distinct lengths"):
        fit([1, 1, 2, 2], [3.0, 3.0, 5.0, 5.0])


# Magic runs

def stand_in_script(tmp_path: Path, monkeypatch, text: str):
    script = write_case(tmp_path, "extract.tcl", text + "\nquit -noprompt\n")
    monkeypatch.setattr(extraction, "EXTRACT_SCRIPT", script)


def test_magic_stops_on_a_missing_cell(tmp_path):
    print("extraction: Magic asked for a cell that the layout folder does not hold")
    with pytest.raises(ExtractionError, match="exited with code 1") as caught:
        run_magic(["no_such_cell"], tmp_path, tmp_path / "extract")
    assert "no_such_cell.mag is not in" in str(caught.value)
    assert (tmp_path / "extract" / extraction.LOG_NAME).is_file()


def test_magic_without_written_line_fails(tmp_path, monkeypatch):
    print("extraction: a script that writes nothing and says nothing")
    stand_in_script(tmp_path, monkeypatch, "puts {extract: nothing done}")
    with pytest.raises(ExtractionError, match="no 'extract: bitcell_row_1 written' line"):
        run_magic(["bitcell_row_1"], tmp_path, tmp_path / "extract")


def test_magic_without_netlist_fails(tmp_path, monkeypatch):
    print("extraction: a script that says bitcell_row_1 is written but writes no netlist")
    stand_in_script(tmp_path, monkeypatch, "puts {extract: bitcell_row_1 written}")
    extract = tmp_path / "extract"
    extract.mkdir()
    shutil.copy(CASES / "bitcell_row_1.spice", extract)
    with pytest.raises(ExtractionError, match="bitcell_row_1.spice is missing"):
        run_magic(["bitcell_row_1"], tmp_path, extract)


def test_magic_time_out_fails(tmp_path, monkeypatch):
    print("extraction: a script that outlasts a 3 s limit")
    stand_in_script(tmp_path, monkeypatch, "after 60000")
    monkeypatch.setattr(extraction, "TIME_LIMIT", 3.0)
    with pytest.raises(ExtractionError, match="longer than 3 s"):
        run_magic(["bitcell_row_1"], tmp_path, tmp_path / "extract")


# Full run

@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    """Draw every cell and run `taprow wire extract` on a fresh folder; returns the folder and the exit code."""
    assert shutil.which("magic"), "magic must be on PATH"
    folder = tmp_path_factory.mktemp("wire")
    layout = folder / "layout"
    print("\nextraction: drawing every cell with Magic")
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                            str(ROOT / "layout" / "generate.tcl")],
                           cwd=ROOT, env={**os.environ, "LAYOUT_OUT": str(layout)}, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stderr[-2000:]
    print(f"extraction: extracting {len(strip_cells())} strips and fitting")
    code = cli.main(["wire", "extract", "--layout", str(layout), "--extract", str(folder / "extract"),
                     "--out", str(folder / "extraction.json")])
    return folder, code


def fresh_fit(folder: Path, name: str, measure, suffix: str = ".spice"):
    """Fit one line's values over the freshly extracted strips, read from CELL.spice or CELL.c.spice."""
    line = next(line for line in LINES if line.name == name)
    netlists = [read_netlist(folder / "extract" / f"{strip_name(line.family, length)}{suffix}")
                for length in STRIP_LENGTHS]
    return fit(STRIP_LENGTHS, [measure(netlist, line.net) for netlist in netlists], name)


def test_full_run_writes_every_fit(full_run):
    folder, code = full_run
    assert code == 0, "taprow wire extract failed; its message is printed above"
    result = json.loads((folder / "extraction.json").read_text())
    pitch = read_pitch(folder / "layout")
    print(f"extraction: checking {folder / 'extraction.json'}")

    # check the record of the run
    assert result["command"].startswith("taprow wire extract --layout")
    assert re.fullmatch(r"[0-9a-f]{40}", result["commit"]["head"])
    assert isinstance(result["commit"]["work_tree_changed"], bool)
    assert result["magic"].startswith("8.3")
    assert result["pitch_um"] == pitch

    # check each line against its netlists and its pitch
    assert set(result["lines"]) == {line.name for line in LINES}
    for line in LINES:
        entry = result["lines"][line.name]
        unit_pitch = pitch[FAMILIES[line.family].pitch]
        print(f"extraction: {line.name} {entry['r_per_unit_ohm']:.3f} ohm and "
              f"{entry['c_ground_per_unit_f'] / FEMTO:.4f} fF to ground a unit, pitch {unit_pitch} um")
        assert entry["strips"] == [strip_name(line.family, length) for length in STRIP_LENGTHS]
        assert entry["lengths"] == list(STRIP_LENGTHS)
        assert entry["pitch_um"] == unit_pitch
        first = read_netlist(folder / "extract" / f"{entry['strips'][0]}.spice")
        assert entry["resistance_ohm"][0] == approx(line_resistance(first, line.net))
        capacitance_only = read_netlist(folder / "extract" / f"{entry['strips'][0]}.c.spice")
        assert entry["c_ground_leaves_out"] == list(line.partners())
        assert entry["capacitance_f"][0] == approx(line_capacitance(capacitance_only, line.net,
                                                                           line.partners()))
        assert entry["r_per_unit_ohm"] > 0 and entry["c_ground_per_unit_f"] > 0
        assert entry["r_residual_ratio"] <= 0.01 and entry["c_residual_ratio"] <= 0.01
        assert entry["r_per_um_ohm"] == approx(entry["r_per_unit_ohm"] / unit_pitch)
        assert entry["c_ground_per_um_f"] == approx(entry["c_ground_per_unit_f"] / unit_pitch)
        assert entry["r_end_kind"] == line.r_end.kind and entry["c_end_about"] == line.c_end.about

    # check each coupling
    assert list(result["couplings"]) == [coupling.name for coupling in COUPLINGS]
    for coupling in COUPLINGS:
        entry = result["couplings"][coupling.name]
        assert entry["family"] == coupling.family and entry["nets"] == [coupling.net, coupling.other]
        assert len(entry["capacitance_f"]) == len(STRIP_LENGTHS)
        assert entry["per_um_f"] == approx(entry["per_unit_f"] / pitch[FAMILIES[coupling.family].pitch])

    # check the dummy pitch against the two row fits
    dummy = result["dummy_pitch"]
    assert dummy["r_ohm"] == approx(result["lines"]["WL"]["r_end_ohm"] - result["lines"]["WL bare"]["r_end_ohm"])
    assert dummy["c_ground_f"] == approx(result["lines"]["WL"]["c_end_f"] - result["lines"]["WL bare"]["c_end_f"])


@pytest.mark.parametrize("strip, net, added, line", [
    ("bitcell_row_8", "WL", 500.0, "WL"),
    ("driver_column_16", "EN", 39.0, "EN"),
    ("bitcell_column3_16", "BL_1", 9.3, "BL"),
])
def test_failed_fit_writes_nothing(full_run, tmp_path, capsys, strip, net, added, line):
    folder, _ = full_run
    extract = tmp_path / "extract"
    shutil.copytree(folder / "extract", extract)

    # raise the port resistor of the line in one strip
    path = extract / f"{strip}.spice"
    text = path.read_text()
    port = re.search(rf"^(R\d+ {net} {net}\.\S+ )(\S+)$", text, re.MULTILINE)
    assert port, f"{path} has no resistor from the port {net}"
    path.write_text(text.replace(port.group(0), f"{port.group(1)}{float(port.group(2)) + added}"))

    # run the fit on the copy and show what it printed
    out = tmp_path / "extraction.json"
    code = cli.main(["wire", "extract", "--skip-magic", "--layout", str(folder / "layout"),
                     "--extract", str(extract), "--out", str(out)])
    printed = capsys.readouterr()
    message = printed.err
    print(f"extraction: {port.group(0)} raised by {added:g} ohm in a copy of {strip}")
    print(printed.out + message, end="")
    assert code == 1
    assert f"{line} resistance: fit residual" in message and "over the limit" in message
    assert not out.exists()


# Hand checks against the technology file and the drawing

def extract_statements():
    """Word lists of the statements of the ngspice() extract style in the technology file."""
    text = TECH.read_text()
    section = text[text.index("\nextract\n"):]
    section = section[:section.index("\nend\n")]
    chosen = True
    for raw in section.splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            chosen = words[1] == "*" or "()" in words[1].split(",")
        elif chosen:
            yield words


def tech_values() -> dict:
    """Resistance and capacitance statements of the ngspice() extract style, by their words before the value."""
    values = {tuple(words[:-1]): words[-1] for words in extract_statements()
              if words[0] in ("resist", "defaultareacap", "defaultperimeter", "defaultoverlap",
                              "defaultsideoverlap", "units")}
    assert values[("units",)] == "microns"
    return values


def drawn(proc: str) -> tuple[dict, list]:
    """The sizes set in draw.tcl and the rectangles that one of its procedures paints."""
    text = DRAW.read_text()
    sizes = {name: float(value) for name, value in re.findall(r"^set (\w+) ([\d.]+)$", text, re.MULTILINE)}
    body = text[text.index(f"proc {proc} {{"):]
    body = body[:body.index("\n}\n")]
    rectangles = []
    for layer, *corners in re.findall(r"^\s*rect (\w+) (\S+) (\S+) (\S+) (\S+)$", body, re.MULTILINE):
        rectangles.append((layer, *(sizes[word[3:]] if word.startswith("$::") else float(word) for word in corners)))
    return sizes, rectangles


def wordline(rectangles, width) -> tuple:
    spans = [rectangle for rectangle in rectangles if rectangle[0] == "poly" and rectangle[1] == 0.0
             and rectangle[3] == width]
    assert len(spans) == 1, "draw.tcl must hold one poly wordline across the tile"
    return spans[0]


@pytest.mark.parametrize("name, layer, proc, left, resist", [
    ("WL", "poly", "bitcell_core", None, "(allpolynonres)/active"),
    ("BL", "metal1", "bitcell_core", 0.295, "(allm1)/metal1"),
])
def test_resistance_from_sheet_and_squares(full_run, name, layer, proc, left, resist):
    folder, _ = full_run
    sizes, rectangles = drawn(proc)
    sheet = float(tech_values()[("resist", resist)]) / 1000

    # count the squares of one unit of the line
    if layer == "poly":
        _, x1, y1, x2, y2 = wordline(rectangles, sizes["tile_width"])
        squares = (x2 - x1) / (y2 - y1)
    else:
        _, x1, y1, x2, y2 = next(rectangle for rectangle in rectangles
                                 if rectangle[0] == layer and rectangle[1] == left)
        squares = (y2 - y1) / (x2 - x1)

    hand = squares * sheet
    fitted = fresh_fit(folder, name, line_resistance).slope
    ratio = fitted / hand
    print(f"extraction: {name} {squares:.3f} squares of {layer} at {sheet:g} ohm is {hand:.3f} ohm a unit, "
          f"fitted {fitted:.3f} ohm, ratio {ratio:.4f} within {RESISTANCE_BOUND}")
    assert RESISTANCE_BOUND[0] <= ratio <= RESISTANCE_BOUND[1]


def poly_wordline_estimate(proc: str, gates_expected: int) -> tuple[float, float, int]:
    """Hand C to ground of the wordline across one unit that a draw.tcl procedure paints.

    Returns farads, the length of poly wire outside the gates, and the number of crossings counted.
    """
    sizes, rectangles = drawn(proc)
    tech = tech_values()
    _, left, bottom, right, top = wordline(rectangles, sizes["tile_width"])

    # cut the access gates out of the wordline
    gates = sorted((max(x1, left), min(x2, right)) for layer, x1, y1, x2, y2 in rectangles
                   if layer == "ndiff" and x1 < right and x2 > left and y1 <= bottom and y2 >= top)
    assert len(gates) == gates_expected, f"the wordline of {proc} must cross {gates_expected} access transistors"
    wires, start = [], left
    for gate_left, gate_right in gates:
        wires.append((start, gate_left))
        start = gate_right
    wires.append((start, right))
    length = sum(x2 - x1 for x1, x2 in wires)

    # add the area and the two long edges to substrate
    height = top - bottom
    estimate = (length * height * float(tech[("defaultareacap", "*poly", "active")])
                + 2 * length * float(tech[("defaultperimeter", "*poly", "active")]))

    # add local interconnect and metal 1 that cross the wire, by their area and their edges over the poly
    crossings = []
    for layer, plane, key in (("li", "locali", "allli"), ("metal1", "metal1", "allm1")):
        area = float(tech[("defaultoverlap", key, plane, "allpolynonres", "active")])
        edge = float(tech[("defaultsideoverlap", key, plane, "allpolynonres", "active")])
        for shape, x1, y1, x2, y2 in rectangles:
            if shape != layer:
                continue
            for wire_left, wire_right in wires:
                width = min(x2, wire_right) - max(x1, wire_left)
                overlap = min(y2, top) - max(y1, bottom)
                if width <= 0 or overlap <= 0:
                    continue
                edges = (overlap * ((wire_left < x1 < wire_right) + (wire_left < x2 < wire_right))
                         + width * ((bottom < y1 < top) + (bottom < y2 < top)))
                estimate += width * overlap * area + edges * edge
                crossings.append((layer, max(x1, wire_left), min(x2, wire_right)))

    # The estimate holds only while no metal 1 crossing lies over local interconnect, which would shield the poly.
    for layer, x1, x2 in crossings:
        if layer == "metal1":
            assert not any(other == "li" and x1 < right_edge and x2 > left_edge
                           for other, left_edge, right_edge in crossings)
    return estimate * 1e-18, length, len(crossings)


def test_wordline_capacitance_from_area_and_perimeter(full_run):
    # The wordline is chosen because no other poly runs beside it, so Magic's sidewall coupling, which the
    # bitlines and the driver's metal 1 lines carry to their close neighbours, plays no part. The estimate
    # leaves out fringe to the cell's storage nodes, so the extracted value is expected somewhat above it.
    folder, _ = full_run
    hand, length, crossings = poly_wordline_estimate("bitcell_core", 2)
    fitted = fresh_fit(folder, "WL", line_capacitance, ".c.spice").slope
    ratio = fitted / hand
    print(f"extraction: WL {length:.2f} um of poly wire and {crossings} crossings give "
          f"{hand / FEMTO:.4f} fF a unit, fitted {fitted / FEMTO:.4f} fF, ratio {ratio:.3f} within "
          f"{CAPACITANCE_BOUND}")
    assert CAPACITANCE_BOUND[0] <= ratio <= CAPACITANCE_BOUND[1]


def test_dummy_pitch_capacitance_from_area_and_perimeter(full_run):
    # The dummy pitch has no gate, so the whole of its poly is wire, crossed by the two dummy lines.
    folder, code = full_run
    assert code == 0
    hand, length, crossings = poly_wordline_estimate("dummy_pitch", 0)
    measured = json.loads((folder / "extraction.json").read_text())["dummy_pitch"]["c_ground_f"]
    ratio = measured / hand
    print(f"extraction: dummy pitch {length:.2f} um of poly wire and {crossings} crossings give "
          f"{hand / FEMTO:.4f} fF, extracted {measured / FEMTO:.4f} fF, ratio {ratio:.3f} within "
          f"{CAPACITANCE_BOUND}")
    assert CAPACITANCE_BOUND[0] <= ratio <= CAPACITANCE_BOUND[1]


# Couplings from Magic's .ext record

def test_coupling_below_the_netlist_resolution_is_read_from_the_ext_file():
    one = ext_coupling(CASES / "bitcell_column_1.ext", "BL", "BLB")
    two = ext_coupling(CASES / "bitcell_column_2.ext", "BLB", "BL")
    print(f"BL to BLB: {one * 1e18:.4f} aF in one tile, {two * 1e18:.4f} aF in two")
    assert one == approx(0.193935e-18)
    assert two == approx(2 * one, rel=1e-4)


def test_garbled_cap_line_fails(tmp_path):
    text = (CASES / "bitcell_column_1.ext").read_text()
    assert 'cap "BL" "BLB" 0.193935' in text
    path = tmp_path / "damaged.ext"
    path.write_text(text.replace('cap "BL" "BLB" 0.193935', 'cap "BL" "BLB" 0.19x'))
    with pytest.raises(extraction.NetlistError, match="not a number"):
        read_couplings(path)
    path.write_text(text.replace('cap "BL" "BLB" 0.193935', 'cap "BL" 0.193935'))
    with pytest.raises(extraction.NetlistError, match="cannot read the cap line"):
        read_couplings(path)


def test_missing_or_foreign_ext_file_fails(tmp_path):
    with pytest.raises(extraction.NetlistError, match="missing"):
        read_couplings(tmp_path / "absent.ext")
    path = tmp_path / "netlist.ext"
    path.write_text((CASES / "bitcell_column_1.spice").read_text())
    with pytest.raises(extraction.NetlistError, match="tech line"):
        read_couplings(path)


def test_coupling_of_an_unknown_net_fails():
    with pytest.raises(extraction.NetlistError, match="ENR"):
        ext_coupling(CASES / "bitcell_column_1.ext", "BL", "ENR")



def sidewall_coefficient(layer: str) -> tuple[float, float]:
    """Magic's sidewall coupling of a metal to itself in the ngspice() style: aF a micron, and the offset."""
    for words in extract_statements():
        if words[0] == "defaultsidewall" and words[2] == layer:
            return float(words[3]), float(words[4])
    raise AssertionError(f"no defaultsidewall statement for {layer}")


def full_height_tracks(proc: str) -> tuple[dict, list]:
    """Left and right edges of the metal 1 lines that run a unit's whole height, from the left."""
    sizes, rectangles = drawn(proc)
    tracks = sorted((left, right) for layer, left, bottom, right, top in rectangles
                    if layer == "metal1" and bottom == 0.0 and top == sizes["tile_height"])
    return sizes, tracks


def spacing_of(coupling: str) -> float:
    """Drawn spacing between the two lines of a coupling, read from draw.tcl."""
    if coupling.startswith("BLB-BL"):
        # Take BL and BLB as the first and last full-height line of the tile; the next tile starts one width on.
        sizes, tracks = full_height_tracks("bitcell_core")
        assert len(tracks) == 4, tracks
        return sizes["tile_width"] - tracks[-1][1] + tracks[0][0]
    if coupling == "EN-ENR":
        # Take ENR and EN as the third and fourth full-height metal 1 lines, counted from VGND at the left.
        _, tracks = full_height_tracks("slice_core")
        assert len(tracks) == 6, tracks
        return tracks[3][0] - tracks[2][1]

    # Take P_LEFT, P and P_RIGHT as the first three full-height lines of a bus row.
    _, tracks = full_height_tracks("bus_row")
    assert len(tracks) == 5, tracks
    return tracks[1][0] - tracks[0][1] if coupling.endswith("left") else tracks[2][0] - tracks[1][1]


@pytest.mark.parametrize("coupling", ["BLB-BL left", "BLB-BL right", "EN-ENR", "tapped left", "tapped right",
                                      "passing left", "passing right"])
def test_coupling_against_the_sidewall_coefficient(full_run, coupling):
    folder, code = full_run
    assert code == 0
    result = json.loads((folder / "extraction.json").read_text())
    sizes, _ = drawn("bitcell_core")
    spacing = spacing_of(coupling)
    coefficient, offset = sidewall_coefficient("metal1")
    hand = coefficient * sizes["tile_height"] / (spacing + offset) * 1e-18
    fitted = result["couplings"][coupling]["per_unit_f"]
    ratio = fitted / hand
    print(f"{coupling} coupling: {coefficient} aF/um over {sizes['tile_height']} um at {spacing:.2f} um spacing "
          f"and offset {offset}: hand {hand * 1e18:.1f} aF, fitted {fitted * 1e18:.1f} aF, ratio {ratio:.3f}, "
          f"bound 0.8 to 1.25")
    assert 0.8 <= ratio <= 1.25


def test_dummy_pitch_resistance_from_sheet_and_squares(full_run):
    folder, code = full_run
    assert code == 0
    result = json.loads((folder / "extraction.json").read_text())
    sizes, rectangles = drawn("dummy_pitch")
    _, x1, y1, x2, y2 = wordline(rectangles, sizes["tile_width"])
    sheet = float(tech_values()[("resist", "(allpolynonres)/active")]) / 1000
    hand = (x2 - x1) / (y2 - y1) * sheet
    measured = result["dummy_pitch"]["r_ohm"]
    ratio = measured / hand
    print(f"extraction: dummy pitch {(x2 - x1) / (y2 - y1):.2f} squares of poly at {sheet:g} ohm is {hand:.1f} ohm, "
          f"extracted {measured:.1f} ohm, ratio {ratio:.4f} within {RESISTANCE_BOUND}")
    assert RESISTANCE_BOUND[0] <= ratio <= RESISTANCE_BOUND[1]


@pytest.mark.parametrize("net", ["BL", "BLB"])
def test_capacitance_only_netlist_agrees_with_the_ext_record(net):
    # Sum the net's substrate capacitance and every coupling in Magic's own record.
    text = (CASES / "bitcell_column_1.ext").read_text()
    substrate = float(re.search(rf'^node "{net}" \S+ (\S+) ', text, re.MULTILINE).group(1)) * 1e-18
    couplings = sum(value for pair, value in read_couplings(CASES / "bitcell_column_1.ext").items() if net in pair)
    record = substrate + couplings
    netlist = line_capacitance(read_netlist(CASES / "bitcell_column_1.c.spice"), net)
    resistive = line_capacitance(read_netlist(CASES / "bitcell_column_1.spice"), net)
    print(f"{net}: .ext record {record / FEMTO:.4f} fF, capacitance-only netlist {netlist / FEMTO:.4f} fF, "
          f"netlist with resistor networks {resistive / FEMTO:.4f} fF")
    assert netlist == approx(record, rel=0.005)

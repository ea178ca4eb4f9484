"""Table lookup against OpenSTA."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taprow.liberty.lookup import arc_table, lookup_table
from taprow.liberty.reader import read

KIT_CELLS = Path(__file__).resolve().parents[1] / "lib" / "kit_cells_tt.lib"
CELL = "sky130_fd_sc_hd__inv_1"
INSTANCE = "inverter"

# report_dcalc -digits 6 prints ns and pF with six decimals, so its rounding of 5e-7 stays below
# the 1e-4 relative tolerance for any value above SMALLEST_VALUE ns.
DIGITS = 6
RELATIVE = 1e-4
SMALLEST_VALUE = 0.005

# (input slew in ns, load in pF), off the grid in both axes and then in the last interval of both
POINTS = [(0.3, 0.02), (1.45, 0.13)]

# output edge as report_dcalc marks it, and the tables that give its delay and slew
EDGES = {
    "^": ("rise", "cell_rise", "rise_transition"),
    "v": ("fall", "cell_fall", "fall_transition"),
}

NETLIST = f"""module top (in, out);
  input in;
  output out;
  {CELL} {INSTANCE} (.A(in), .Y(out));
endmodule
"""

SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
set_input_transition {slew} [get_ports in]
set_load {load} [get_ports out]
report_units
report_dcalc -from {instance}/A -to {instance}/Y -digits {digits}
"""


@pytest.fixture(scope="module")
def library():
    return read(KIT_CELLS)


def run_sta(folder: Path, slew: float, load: float) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA must be on PATH as sta"
    netlist = folder / "inverter.v"
    netlist.write_text(NETLIST)
    script = folder / f"dcalc_{slew}_{load}.tcl"
    script.write_text(SCRIPT.format(liberty=KIT_CELLS, netlist=netlist, slew=slew, load=load,
                                    instance=INSTANCE, digits=DIGITS))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60, cwd=folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in output, f"OpenSTA failed on {script}:\n{output}"
    return output


def numbers(text: str, label: str, where: str, output: str) -> list:
    found = re.findall(rf"^[-|\s]*{label} = (\S+)$", text, flags=re.MULTILINE)
    if not found:
        raise AssertionError(f"OpenSTA printed no '{label} =' line for {where}:\n{output}")
    return [float(value) for value in found]


def one(text: str, label: str, where: str, output: str) -> float:
    found = numbers(text, label, where, output)
    if len(found) != 1:
        raise AssertionError(f"OpenSTA printed {len(found)} '{label} =' lines for {where}, not one:\n{output}")
    return found[0]


def parse_dcalc(output: str) -> dict:
    """Delay, slew and lookup point of each output edge, keyed rise or fall."""
    # check the units, which must be the library's because values are compared bare
    for unit in ("time 1ns", "capacitance 1pF"):
        if not re.search(rf"^\s*{unit}$", output, flags=re.MULTILINE):
            raise AssertionError(f"OpenSTA did not report {unit}:\n{output}")

    # split the report at each arc heading
    parts = re.split(r"^A ([\^v]) -> Y ([\^v])$", output, flags=re.MULTILINE)
    arcs = {}
    for output_edge, text in zip(parts[2::3], parts[3::3]):
        edge = EDGES[output_edge][0]
        where = f"the {edge} output"
        arcs[edge] = {
            "slews": numbers(text, "input_net_transition", where, output),
            "loads": numbers(text, "total_output_net_capacitance", where, output),
            "tables": numbers(text, "Table value", where, output),
            "scales": numbers(text, "PVT scale factor", where, output),
            "delay": one(text, "Delay", where, output),
            "slew": one(text, "Slew", where, output),
        }
    if sorted(arcs) != ["fall", "rise"]:
        raise AssertionError(f"OpenSTA reported output edges {sorted(arcs)}, not rise and fall:\n{output}")
    return arcs


def test_library_slews_need_no_conversion(library):
    print(f"{KIT_CELLS.name}: slew derate 1 and the same slew thresholds for rise and fall")
    assert float(library.get("slew_derate_from_library")) == 1.0
    for bound in ("lower", "upper"):
        assert library.get(f"slew_{bound}_threshold_pct_rise") == library.get(f"slew_{bound}_threshold_pct_fall")


def test_load_is_the_set_load(library):
    print(f"{KIT_CELLS.name}: no wire load model, and {CELL} Y adds no pin capacitance")
    assert not any(group.kind.startswith("wire_load") for group in library.groups)
    assert library.get("default_wire_load") is None
    output_pin = library.child("cell", CELL).child("pin", "Y")
    assert output_pin.get("capacitance") is None


def test_parse_fails_on_a_short_report():
    print("a report that lacks the Slew line of an edge fails to parse")
    report = "\n".join([" time 1ns", " capacitance 1pF",
                        "A ^ -> Y v", "------- input_net_transition = 0.300000",
                        "|       total_output_net_capacitance = 0.020000", "Table value = 0.1",
                        "PVT scale factor = 1.000000", "Delay = 0.1"])
    with pytest.raises(AssertionError, match="no 'Slew =' line for the fall output"):
        parse_dcalc(report)


@pytest.mark.parametrize("slew, load", POINTS)
def test_lookup_matches_opensta(library, tmp_path, slew, load):
    print(f"{CELL} A to Y at slew {slew} ns and load {load} pF, OpenSTA against lookup_table")
    arcs = parse_dcalc(run_sta(tmp_path, slew, load))
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    for edge, delay_kind, slew_kind in EDGES.values():
        arc = arcs[edge]

        # check that OpenSTA looked up the point it was given, unscaled
        assert arc["slews"] == [slew, slew] and arc["loads"] == [load, load], arc
        assert arc["scales"] == [1.0, 1.0], arc
        assert arc["tables"] == [arc["delay"], arc["slew"]], arc

        # compare the delay and the output slew with the tables
        for name, kind in (("delay", delay_kind), ("slew", slew_kind)):
            expected = lookup_table(library, arc_table(library, CELL, "Y", "A", kind), point)
            print(f"  {edge} {name}: OpenSTA {arc[name]:.6f}, {kind} {expected:.6f}")
            assert abs(expected) > SMALLEST_VALUE
            assert arc[name] == pytest.approx(expected, rel=RELATIVE)

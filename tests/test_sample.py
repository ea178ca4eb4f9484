"""Committed kit-cell samples."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
# a table left out of a sample stands in the pending list as taprow:kit_cells:CELL/TIMING_TYPE/TABLE/CORNER
LEFT_OUT = "taprow:kit_cells:"
CORNERS = ("tt", "ss", "ff")
CELLS = ("inv_1", "inv_4", "buf_2", "nand2_1", "nor2_1", "dfxtp_1", "dlxtp_1")


def sample(corner: str) -> Path:
    return LIB / f"kit_cells_{corner}.lib"


@pytest.fixture(scope="module", params=CORNERS)
def library(request):
    return request.param, parse_liberty(sample(request.param).read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_sample_names_its_command(corner):
    print(f"the {corner} sample's first line names the command that made it")
    first = sample(corner).read_text().splitlines()[0]
    assert f"taprow kit-cells --corner {corner} --out lib/kit_cells_{corner}.lib" in first


def test_sample_holds_seven_cells(library):
    corner, lib = library
    names = [str(cell.args[0]).strip('"') for cell in lib.get_groups("cell")]
    print(f"{corner}: {len(names)} cells")
    assert names == [f"sky130_fd_sc_hd__{name}" for name in CELLS]


def test_max_capacitance_is_largest_load(library):
    """max_capacitance of each output is the largest load of its delay tables, by hand from the indices."""
    corner, lib = library
    outputs = 0
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "output":
                continue
            outputs += 1
            loads = [max(float(x) for x in table.get_array("index_2")[0])
                     for timing in pin.get_groups("timing") for table in timing.get_groups("cell_rise")]
            print(f"{corner} {cell.args[0]} {pin.args[0]}: max_capacitance {pin['max_capacitance']}, "
                  f"largest load {max(loads)}")
            assert float(pin["max_capacitance"]) == pytest.approx(max(loads), rel=1e-9)
    assert outputs == 7


def left_out(corner: str) -> set:
    """(cell, timing_type, table) of each table that the pending list names as left out of a corner's sample."""
    found = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key[len(LEFT_OUT):].split("/") if key.startswith(LEFT_OUT) else []
        if len(parts) == 4 and parts[3] == corner:
            found.add((f"sky130_fd_sc_hd__{parts[0]}", parts[1], parts[2]))
    return found


def test_tables_match_their_templates(library):
    corner, lib = library
    print(f"{corner}: every table carries the index of the template it names")
    templates = {group.args[0]: group for group in lib.get_groups("lu_table_template")}
    count, constraints = 0, set()
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                             "rise_constraint", "fall_constraint"):
                    for table in timing.get_groups(name):
                        template = templates[table.args[0]]
                        axes = [axis for axis in ("index_1", "index_2") if template.get(axis) is not None]
                        assert axes, f"template {table.args[0]} has no index"
                        for axis in axes:
                            assert list(table.get_array(axis)[0]) == list(template.get_array(axis)[0])
                        count += 1
                        if name.endswith("_constraint"):
                            constraints.add((str(cell.args[0]).strip('"'), str(timing["timing_type"]), name))

    # ten delay arcs of four tables, four constraint timings of two tables, and three pulse-width tables
    missing = left_out(corner)
    print(f"  {count} tables, left out by the pending list: {sorted(missing) or 'none'}")
    assert not missing & constraints, f"{sorted(missing & constraints)} are listed as left out but written"
    assert count == 10 * 4 + 4 * 2 + 3 - len(missing)

"""Committed kit-cell sample."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

SAMPLE = Path(__file__).resolve().parents[1] / "lib" / "kit_cells_tt.lib"


@pytest.fixture(scope="module")
def library():
    return parse_liberty(SAMPLE.read_text())


def test_sample_names_its_command():
    print("the sample's first line names the command that made it")
    first = SAMPLE.read_text().splitlines()[0]
    assert "taprow kit-cells --corner tt --out lib/kit_cells_tt.lib" in first


def test_max_capacitance_is_largest_load(library):
    """max_capacitance of each output is the largest load of its delay tables, by hand from the indices."""
    outputs = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "output":
                continue
            outputs += 1
            loads = [max(float(x) for x in table.get_array("index_2")[0])
                     for timing in pin.get_groups("timing") for table in timing.get_groups("cell_rise")]
            print(f"{cell.args[0]} {pin.args[0]}: max_capacitance {pin['max_capacitance']}, largest load {max(loads)}")
            assert float(pin["max_capacitance"]) == pytest.approx(max(loads), rel=1e-9)
    assert outputs == 3


def test_tables_match_their_templates(library):
    print("every table carries the index of the template it names")
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    count = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                             "rise_constraint", "fall_constraint"):
                    for table in timing.get_groups(name):
                        template = templates[table.args[0]]
                        for axis in ("index_1", "index_2"):
                            assert list(table.get_array(axis)[0]) == list(template.get_array(axis)[0])
                        count += 1
    assert count == 4 * 4 + 2 * 2

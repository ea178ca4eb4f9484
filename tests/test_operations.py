"""Liberty edit, merge and subset."""

import copy

import pytest

from taprow.checks.readers import check_liberty
from taprow.liberty.model import LibertyError, difference
from taprow.liberty.operations import (EditError, arcs, edited, merge, path_segments, put_groups, remove,
                                       set_attribute, subset)
from taprow.liberty.reader import parse_groups, read
from taprow.liberty.references import missing_references
from taprow.liberty.writer import WriterError, render, write

INVERTERS = ("ops_inv_1", "ops_inv_2")


@pytest.fixture
def library(cases):
    return read(cases / "operations_bus.lib")


def kinds_and_names(library) -> list:
    return [(group.kind, group.name) for group in library.groups if group.kind != "operating_conditions"]


def test_subset_keeps_what_its_cells_use(library, tmp_path):
    print("subset: the register keeps its bus type and both templates it uses, and drops the rest")
    part = subset(library, ["ops_reg_4"])
    assert kinds_and_names(part) == [("type", "bus4"), ("lu_table_template", "delay_2x2"),
                                     ("lu_table_template", "constraint_2"), ("cell", "ops_reg_4")]
    assert arcs(part) == {key: count for key, count in arcs(library).items() if key[0] == "ops_reg_4"}
    assert len(part.children("operating_conditions")) == 1
    print("subset: the inverters keep only the delay template")
    part = subset(library, INVERTERS)
    assert kinds_and_names(part) == [("lu_table_template", "delay_2x2"), ("cell", "ops_inv_1"),
                                     ("cell", "ops_inv_2")]
    check_liberty(write(part, tmp_path / "inverters.lib"))


def test_subset_of_an_unknown_cell_fails(library):
    print("subset: an unknown cell fails and names it")
    with pytest.raises(LibertyError, match="has no cell ops_nand2"):
        subset(library, ["ops_inv_1", "ops_nand2"])
    with pytest.raises(LibertyError, match="at least one cell"):
        subset(library, [])


def test_merge_joins_cells_and_keeps_every_arc(library, tmp_path):
    print("merge: two subsets join to the library less its unused template, with every arc")
    first, second = subset(library, ["ops_reg_4"]), subset(library, INVERTERS)
    for order in ((first, second), (second, first)):
        merged = merge(list(order))
        assert arcs(merged) == arcs(library)
        assert difference(merged, subset(library, ["ops_reg_4", *INVERTERS])) is None
    path = write(merge([first, second]), tmp_path / "merged.lib")
    check_liberty(path)
    assert difference(read(path), subset(library, [*INVERTERS, "ops_reg_4"])) is None


def test_merge_keeps_an_equal_cell_once(library):
    print("merge: a cell in both inputs with the same content is kept once")
    merged = merge([subset(library, INVERTERS), subset(library, ["ops_inv_2", "ops_reg_4"])])
    assert [cell.name for cell in merged.children("cell")] == ["ops_inv_1", "ops_inv_2", "ops_reg_4"]
    assert arcs(merged) == arcs(library)


def test_merge_of_a_changed_cell_fails(library):
    print("merge: a cell with other content in the second input fails, in either order")
    changed = edited(library)
    set_attribute(changed, "cell(ops_inv_2)/pin(A)/capacitance", "0.0035")
    for order, sources in (((library, changed), ("a.lib", "b.lib")), ((changed, library), ("b.lib", "a.lib"))):
        with pytest.raises(LibertyError, match=r"cell ops_inv_1 is in|cell ops_inv_2 is in") as caught:
            merge([subset(order[0], INVERTERS), subset(order[1], ["ops_inv_2"])], list(sources))
        assert "ops_inv_2" in str(caught.value) and "capacitance" in str(caught.value)


def test_merge_of_a_changed_template_fails(library):
    print("merge: a template of one name with other indices fails")
    changed = edited(library)
    changed.child("lu_table_template", "delay_2x2").table.indices[1][1] = 0.02
    with pytest.raises(LibertyError, match="lu_table_template delay_2x2 is in"):
        merge([subset(library, ["ops_inv_1"]), subset(changed, ["ops_inv_2"])])


@pytest.mark.parametrize("path, value", [
    ("nom_voltage", "1.6"),
    ("time_unit", '"1ps"'),
    ("operating_conditions(tt_025C_1v80)/temperature", "100"),
])
def test_merge_of_unequal_headers_fails(library, path, value):
    print(f"merge: headers that differ in {path} fail, in either order")
    changed = edited(library)
    set_attribute(changed, path, value)
    for order in ((library, changed), (changed, library)):
        with pytest.raises(LibertyError, match=f"headers of .* differ: .*{path.split('/')[-1]}"):
            merge([subset(order[0], ["ops_inv_1"]), subset(order[1], ["ops_inv_2"])])


def test_merge_of_nothing_fails():
    print("merge: no input fails")
    with pytest.raises(LibertyError):
        merge([])


def test_set_and_remove_by_path(library, tmp_path):
    print("edit: set a pin capacitance, add an attribute to a timing group, and remove a cell")
    changed = edited(library)
    assert set_attribute(changed, "cell(ops_inv_1)/pin(A)/capacitance", "0.0021") == 1
    assert set_attribute(changed, "cell(ops_inv_1)/pin(Y)/timing[related_pin=A]/sdf_cond", '"A"') == 1
    assert set_attribute(changed, "cell(ops_reg_4)/bus(D)/timing[timing_type=setup_rising]/sdf_cond", '"D"') == 1
    assert remove(changed, "cell(ops_inv_2)") == 1
    assert changed.child("cell", "ops_inv_1").child("pin", "A").get("capacitance") == 0.0021
    assert library.child("cell", "ops_inv_1").child("pin", "A").get("capacitance") == 0.0017
    assert "ops_inv_2" not in {key[0] for key in arcs(changed)}
    check_liberty(write(changed, tmp_path / "edited.lib"))


def test_wildcards_set_many_and_plain_steps_must_be_unique(library):
    print("edit: cell(*) sets every area, and a bare timing step on two groups fails")
    changed = edited(library)
    assert set_attribute(changed, "cell(*)/dont_use", "true") == 3
    assert set_attribute(changed, "cell(ops_inv_?)/pin(Y)/timing[*]/sdf_cond", '"A"') == 2
    assert all(cell.get("dont_use") == "true" for cell in changed.children("cell"))
    two = edited(library)
    put_groups(two, "cell(ops_inv_1)/pin(Y)", 'timing () {\n related_pin : "A";\n timing_type : min_pulse_width;\n}\n',
               "fragment")
    with pytest.raises(EditError, match=r"timing matches 2 groups .* add a selector"):
        set_attribute(two, "cell(ops_inv_1)/pin(Y)/timing/sdf_cond", '"A"')


def test_remove_of_an_attribute(library):
    print("edit: a bare last step removes the attribute of that name")
    changed = edited(library)
    assert remove(changed, "cell(ops_inv_1)/pin(A)/capacitance") == 1
    assert changed.child("cell", "ops_inv_1").child("pin", "A").get("capacitance") is None
    assert remove(changed, "cell(*)/area") == 3


def test_put_replaces_or_adds_groups(library):
    print("edit: a fragment's pin replaces the pin of that name, and a new pin is added")
    changed = edited(library)
    fragment = 'pin ("A") {\n  direction : input;\n  capacitance : 0.004;\n}\npin ("B") {\n  direction : input;\n}\n'
    assert put_groups(changed, "cell(ops_inv_1)", fragment, "fragment") == 2
    pins = changed.child("cell", "ops_inv_1").children("pin")
    assert [pin.name for pin in pins] == ["A", "Y", "B"]
    assert pins[0].get("capacitance") == 0.004


@pytest.mark.parametrize("path, words", [
    ("cell(ops_nand2)/area", "matches no group; there is cell"),
    ("cell(ops_inv_1)/pin(Z)/capacitance", "pin\\(Z\\) matches no group; there is pin\\(A\\), pin\\(Y\\)"),
    ("cell(ops_inv_1)/pin(A)", "must end in an attribute name"),
    ("cell(ops_inv_1)//area", "empty segment"),
    ("cell(ops_inv_1/area", "is not a path segment"),
    ("cell(ops_inv_1)/pin(Y)/timing[related_pin]/x", "is not NAME=VALUE"),
    ("cell(ops_inv_1)/pin(Y)/timing[related_pin=A]/cell_rise(delay_2x2)/values", "table data"),
])
def test_bad_paths_fail(library, path, words):
    print(f"edit: path {path} fails")
    with pytest.raises(EditError, match=words):
        set_attribute(edited(library), path, "1")


@pytest.mark.parametrize("value", ["", '"open', "(1, 2", "a b c"])
def test_bad_values_fail(library, value):
    print(f"edit: value '{value}' fails")
    with pytest.raises(EditError):
        set_attribute(edited(library), "cell(ops_inv_1)/area", value)


def test_failed_edit_leaves_the_library(library):
    print("edit: edits work on a copy, so that a failure leaves the library as it was")
    before = copy.deepcopy(library)
    changed = edited(library)
    set_attribute(changed, "cell(ops_inv_1)/area", "4")
    with pytest.raises(EditError):
        remove(changed, "cell(ops_missing)")
    assert difference(library, before) is None


def test_path_segments():
    print("edit: a path splits at slashes outside selectors and quotes")
    steps = path_segments('cell("a/b")/pin(Y)/timing[related_pin=A,when="B&!C"]/sdf_cond')
    assert [step.kind for step in steps] == ["cell", "pin", "timing", "sdf_cond"]
    assert steps[0].args == ("a/b",)
    assert steps[2].filters == (("related_pin", "A"), ("when", "B&!C"))


def test_plain_step_with_one_match_under_each_parent_takes_them_all(library):
    print("edit: pin(Y) names one pin under each of two inverters, and both are set")
    changed = edited(library)
    assert set_attribute(changed, "cell(ops_inv_?)/pin(Y)/max_capacitance", "0.2") == 2
    assert [cell.child("pin", "Y").get("max_capacitance") for cell in changed.children("cell")
            if cell.name in INVERTERS] == [0.2, 0.2]


@pytest.mark.parametrize("path, name", [
    ("cell(ops_inv_1)/pin(A)", "A"),
    ("cell(ops_reg_4)/pin(CLK)", "CLK"),
    ("cell(ops_reg_4)/bus(D)", "D"),
    ("cell(ops_reg_4)/ff_bank(IQ)", "IQ"),
])
def test_write_refuses_a_reference_to_a_missing_pin(library, tmp_path, path, name):
    print(f"write: removing {path} leaves a reference to {name}, and nothing is written")
    changed = edited(library)
    assert remove(changed, path) == 1
    out = tmp_path / "out.lib"
    out.write_text("existing output\n")
    with pytest.raises(WriterError, match=f"names {name}, which cell ops_[a-z_0-9]+ does not have"):
        write(changed, out)
    assert out.read_text() == "existing output\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["out.lib"]


@pytest.mark.parametrize("path, value, passes", [
    ("cell(ops_reg_4)/bus(Q)/function", '"IQ"', True),
    ("cell(ops_reg_4)/bus(Q)/function", '"IQ_N"', True),
    ("cell(ops_reg_4)/bus(Q)/function", '"IQ_X"', False),
    ("cell(ops_reg_4)/bus(Q)/timing[*]/when", '"D[2]&!CLK"', True),
    ("cell(ops_reg_4)/bus(Q)/timing[*]/when", '"E[2]&!CLK"', False),
    ("cell(ops_reg_4)/bus(Q)/timing[*]/related_pin", '"CLK D"', True),
    ("cell(ops_reg_4)/bus(Q)/timing[*]/related_pin", '"CLK D CLK2"', False),
    ("cell(ops_inv_1)/pin(Y)/function", '"(A\')"', True),
    ("cell(ops_inv_1)/pin(Y)/function", '"1"', True),
    ("cell(ops_inv_1)/pin(Y)/function", '"B"', False),
    ("cell(ops_inv_1)/pin(Y)/related_power_pin", '"VPWR"', False),
])
def test_references_by_kind(library, path, value, passes):
    print(f"write: {path} = {value} is {'written' if passes else 'refused'}")
    changed = edited(library)
    set_attribute(changed, path, value)
    if passes:
        render(changed)
    else:
        with pytest.raises(WriterError, match="does not have"):
            render(changed)


def test_power_pins_are_references_too(library):
    print("write: related_power_pin names a pg_pin, and a signal pin of that name does not do")
    changed = edited(library)
    put_groups(changed, "cell(ops_inv_1)", 'pg_pin ("VPWR") {\n  pg_type : primary_power;\n'
               '  voltage_name : "VPWR";\n}\n', "fragment")
    set_attribute(changed, "cell(ops_inv_1)/pin(Y)/related_power_pin", '"VPWR"')
    render(changed)
    set_attribute(changed, "cell(ops_inv_1)/pin(Y)/related_ground_pin", '"A"')
    with pytest.raises(WriterError, match="related_ground_pin 'A' names A"):
        render(changed)


def test_every_kit_cell_names_only_its_own_pins(kit_library):
    print("write: no reference of the kit's 428 tt cells is refused")
    assert [found for cell in kit_library.children("cell") for found in missing_references(cell)] == []


def test_power_down_function_names_power_pins(library):
    print("write: power_down_function names pg_pins, and one the cell lacks is refused")
    put_groups(library, "cell(ops_inv_1)", 'pg_pin ("VPWR") {\n  pg_type : primary_power;\n'
               '  voltage_name : "VPWR";\n}\n', "fragment")
    set_attribute(library, "cell(ops_inv_1)/pin(Y)/power_down_function", '"(!VPWR + VGND)"')
    with pytest.raises(WriterError, match=r"power_down_function '\(!VPWR \+ VGND\)' names VGND"):
        render(library)
    put_groups(library, "cell(ops_inv_1)", 'pg_pin ("VGND") {\n  pg_type : primary_ground;\n'
               '  voltage_name : "VGND";\n}\n', "fragment")
    render(library)


def test_related_pin_is_a_list_not_a_function(library):
    print("write: related_pin 'CLK&D' is one name the cell lacks, not a function of CLK and D")
    set_attribute(library, "cell(ops_reg_4)/bus(Q)/timing[*]/related_pin", '"CLK&D"')
    with pytest.raises(WriterError, match="related_pin 'CLK&D' names CLK&D"):
        render(library)


def test_more_missing_references_are_counted(library):
    print("write: removing the inverter's input leaves two references, and the message counts the second")
    assert remove(library, "cell(ops_inv_1)/pin(A)") == 1
    with pytest.raises(WriterError) as caught:
        render(library)
    assert str(caught.value).endswith("which cell ops_inv_1 does not have, and 1 more reference to missing pins")


GATE = '''cell ("gate") {
  pin ("CLK") {
    direction : input;
  }
  pin ("GATE") {
    direction : input;
  }
  pin ("GCLK") {
    direction : output;
    state_function : "(CLK*M0)";
    internal_node : "M0";
  }
  statetable ("CLK GATE", "M0") {
    table : "L L : - : L, L H : - : H, H - : - : N";
  }
}
'''


@pytest.mark.parametrize("what, old, new, missing", [
    ("the kit's clock gate", "", "", []),
    ("a statetable input the cell lacks", '"CLK GATE"', '"CLK GATE SCE"', [("statetable inputs", "SCE")]),
    ("a statetable output without internal_node", '    internal_node : "M0";\n', "", []),
    ("an internal_node the statetable does not list", '"CLK GATE", "M0"', '"CLK GATE", "M1"', []),
    ("a state function of a node nothing defines", "(CLK*M0)", "(CLK*M2)", [("state_function", "M2")]),
])
def test_statetable_names(what, old, new, missing):
    print(f"write: references of a clock gate cell with {what}")
    cell = parse_groups(GATE.replace(old, new) if old else GATE, "gate.lib")[0]
    assert [(attribute, name) for _, attribute, _, name in missing_references(cell)] == missing

"""Semantic equality of Liberty models."""

import numpy as np
import pytest

from taprow.liberty.model import (Attribute, Group, Table, Word, arrays_equal, difference, equal, numbers_close,
                                  values_equal)


def timing(related: str, rise: float) -> Group:
    table = Group("cell_rise", ("delay_2x2",), table=Table([np.array([0.01, 0.1]), np.array([0.001, 0.01])],
                                                           np.array([[0.02, 0.05], [0.04, rise]])))
    return Group("timing", (), [Attribute("related_pin", related), Attribute("timing_type", Word("combinational"))],
                 [table])


def cell(rise: float = 0.08, order: int = 1) -> Group:
    attributes = [Attribute("area", 3.75), Attribute("cell_footprint", "nand2")]
    arcs = [timing("A", rise), timing("B", 0.09)]
    pins = [Group("pin", ("Y",), [Attribute("direction", Word("output")), Attribute("function", "!(A&B)")], arcs),
            Group("pin", ("A",), [Attribute("direction", Word("input")), Attribute("capacitance", 0.0017)]),
            Group("pin", ("B",), [Attribute("direction", Word("input")), Attribute("capacitance", 0.0018)])]
    if order < 0:
        attributes.reverse()
        pins.reverse()
        pins[0].groups.reverse()
        pins[0].attributes.reverse()
    return Group("cell", ("nand2",), attributes, pins)


@pytest.mark.parametrize("first, second, same", [
    (1.0, 1.0 + 0.9e-9, True),
    (1.0, 1.0 + 1.1e-9, False),
    (-2.5e-12, -2.5e-12 * (1 + 0.9e-9), True),
    (-2.5e-12, -2.5e-12 * (1 + 1.1e-9), False),
    (0.0, 1e-300, False),
    (0.0, -0.0, True),
    (3, 3.0, True),
])
def test_numbers_to_one_part_in_a_billion(first, second, same):
    print(f"model: {first!r} and {second!r} are {'equal' if same else 'different'} in both orders")
    assert numbers_close(first, second) is same
    assert numbers_close(second, first) is same
    assert values_equal(first, second) is same
    assert values_equal(second, first) is same


def test_quoting_is_not_compared():
    print("model: a quoted and an unquoted name are the same value, a number and its text are not")
    assert values_equal("combinational", Word("combinational"))
    assert not values_equal("combinational", Word("rising_edge"))
    assert not values_equal("1.0", 1.0)
    assert values_equal(("VPWR", 1.8), (Word("VPWR"), 1.8 * (1 + 1e-10)))
    assert not values_equal(("VPWR", 1.8), ("VPWR", 1.8, 0))


def test_arrays_to_one_part_in_a_billion():
    print("model: arrays compare element by element to 1e-9 relative, and by shape")
    values = np.array([[0.02, 0.05], [0.04, 0.08]])
    assert arrays_equal(values, values * (1 + 0.9e-9))
    assert not arrays_equal(values, values * (1 + 1.1e-9))
    assert not arrays_equal(values * (1 + 1.1e-9), values)
    assert not arrays_equal(values, values.T.reshape(4))


def test_order_is_not_compared():
    print("model: sibling groups and attributes in reverse order are the same cell")
    assert difference(cell(), cell(order=-1)) is None
    assert difference(cell(order=-1), cell()) is None


def test_table_value_is_compared():
    print("model: one table value off by 1.1e-9 relative is found, with its path, in both orders")
    changed = 0.08 * (1 + 1.1e-9)
    for first, second in ((cell(), cell(changed, order=-1)), (cell(changed, order=-1), cell())):
        reason = difference(first, second)
        assert reason is not None
        assert "cell(nand2)/pin(Y)/timing[related_pin=A,timing_type=combinational]/cell_rise(delay_2x2)" in reason
        assert "values at (1, 1)" in reason
    assert equal(cell(0.08 * (1 + 0.9e-9)), cell())


def test_missing_attribute_is_found_in_both_orders():
    print("model: an attribute in one cell only is found whichever cell comes first")
    extra = cell()
    extra.groups[1].attributes.append(Attribute("max_transition", 1.5))
    assert "max_transition is only in the second" in difference(cell(), extra)
    assert "max_transition is only in the first" in difference(extra, cell())


def test_repeated_attributes_are_a_multiset():
    print("model: repeated voltage_map attributes compare as a multiset")
    first = Group("library", ("x",), [Attribute("voltage_map", ("VPWR", 1.8), True),
                                      Attribute("voltage_map", ("VGND", 0.0), True)])
    second = Group("library", ("x",), [Attribute("voltage_map", ("VGND", 0.0), True),
                                       Attribute("voltage_map", ("VPWR", 1.8), True)])
    assert equal(first, second)
    second.attributes[1] = Attribute("voltage_map", ("VPWR", 1.6), True)
    assert "voltage_map" in difference(first, second)
    assert "voltage_map" in difference(second, first)


def test_unnamed_groups_pair_by_content():
    print("model: two timing groups of one related pin pair by content, in either order")
    one, other = timing("A", 0.08), timing("A", 0.07)
    for group in (one, other):
        group.attributes.append(Attribute("when", "B"))
    first = Group("pin", ("Y",), [], [one, other])
    second = Group("pin", ("Y",), [], [timing("A", 0.07), timing("A", 0.08)])
    for group in second.groups:
        group.attributes.append(Attribute("when", "B"))
    assert equal(first, second)
    second.groups[0].groups[0].table.values[1, 1] = 0.06
    assert difference(first, second) is not None
    assert difference(second, first) is not None


def test_group_count_and_kind_are_compared():
    print("model: a missing pin, another argument and another index are found")
    fewer = cell()
    fewer.groups.pop()
    assert "1 groups pin(B) against 0" in difference(cell(), fewer)
    renamed = cell()
    renamed.args = ("nand2b",)
    assert "arguments" in difference(cell(), renamed)
    moved = cell()
    moved.groups[0].groups[0].groups[0].table.indices[1] = np.array([0.001, 0.02])
    assert "index_2" in difference(cell(), moved)


def test_defines_and_tables_are_compared():
    print("model: defines compare as a set, and a template against a table differs")
    first = Group("library", ("x",), defines=[("a", "library", "string"), ("b", "timing", "string")])
    second = Group("library", ("x",), defines=[("b", "timing", "string"), ("a", "library", "string")])
    assert equal(first, second)
    second.defines.pop()
    assert "defines" in difference(first, second)
    template = Group("lu_table_template", ("t",), table=Table([np.array([1.0, 2.0])]))
    table = Group("lu_table_template", ("t",), table=Table([np.array([1.0, 2.0])], np.array([3.0, 4.0])))
    assert "values are given in one table only" in difference(template, table)

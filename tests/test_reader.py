"""Liberty reader: syntax, units, table sizes and names."""

import numpy as np
import pytest

from taprow.liberty.model import LibertyError, difference
from taprow.liberty.reader import LibertySyntaxError, parse, parse_groups, read


@pytest.fixture
def small(cases) -> str:
    return (cases / "reader_small.lib").read_text()


def test_small_library(small):
    print("reader: tables take their shape from their own indices and their template's")
    library = parse(small, "reader_small.lib")
    assert library.comment.startswith("A small library for the reader")
    timing = library.child("cell", "small_inv").child("pin", "Y").child("timing")
    rise = timing.child("cell_rise")
    assert rise.table.indices == []
    assert rise.table.values.shape == (2, 3)
    assert rise.table.values[1, 2] == 0.269
    transition = timing.child("rise_transition")
    assert list(transition.table.indices[0]) == [0.02, 0.2] and len(transition.table.indices) == 1
    assert transition.table.values.shape == (2, 3)
    assert timing.child("cell_fall").table.values.shape == ()
    assert timing.child("cell_fall").table.values == 0.031
    assert library.get("capacitive_load_unit") == (1, "pf")


@pytest.mark.parametrize("old, new, line", [
    ('    area : 3.75;', '    area : : 3.75;', 25),
    ('      direction : input;', '      direction ; input;', 27),
    ('    pin ("A") {', '    pin ("A" "B") {', 26),
])
def test_syntax_error_names_its_line(small, old, new, line):
    print(f"reader: '{new.strip()}' is a syntax error on line {line}")
    assert small.count(old) == 1
    with pytest.raises(LibertySyntaxError) as caught:
        parse(small.replace(old, new), "broken.lib")
    assert caught.value.line == line
    assert str(caught.value).startswith(f"broken.lib:{line}: syntax error")


def test_unclosed_library_names_its_first_line(small):
    print("reader: a library that never closes fails on its first line")
    text = small.rstrip().removesuffix("}")
    with pytest.raises(LibertySyntaxError, match="a group opened on this line is not closed") as caught:
        parse(text, "open.lib")
    assert caught.value.line == 2


@pytest.mark.parametrize("old, new, line, words", [
    ('      capacitance : 0.0017;', '      capacitance : "0.0017;', 28, "string opened on this line is not closed"),
    ('    area : 3.75;', '    area : 3.75; /* area', 25, "comment opened on this line is not closed"),
    ('  cell ("small_inv") {', '  }\n  cell ("small_inv") {', 24, "library group closes on this line, and text follows"),
])
def test_errors_found_at_the_end_name_their_line(small, old, new, line, words):
    print(f"reader: '{new.strip()}' fails on line {line}, not at the end of the file")
    assert small.count(old) == 1
    with pytest.raises(LibertySyntaxError, match=words) as caught:
        parse(small.replace(old, new), "broken.lib")
    assert caught.value.line == line


def test_group_without_its_closing_brace_names_its_line(small):
    print("reader: a pin group that misses its closing brace fails on the pin's line, found by indentation")
    old = '      capacitance : 0.0017;\n    }\n'
    assert small.count(old) == 1
    with pytest.raises(LibertySyntaxError) as caught:
        parse(small.replace(old, '      capacitance : 0.0017;\n'), "brace.lib")
    assert caught.value.line == 26 and "by the indentation" in str(caught.value)


def test_unindented_text_names_the_open_group(small):
    print("reader: with no indentation to go by, a missing brace is reported on the group left open")
    flat = "\n".join(line.strip() for line in small.splitlines())
    old = 'capacitance : 0.0017;\n}\n'
    assert flat.count(old) == 1
    with pytest.raises(LibertySyntaxError, match="a group opened on this line is not closed$") as caught:
        parse(flat.replace(old, 'capacitance : 0.0017;\n'), "flat.lib")
    assert caught.value.line == 2


@pytest.mark.parametrize("old, new, words", [
    ('"0.035, 0.058, 0.269"', '"0.035, 0.058"', "5 values do not fill indices of 2 by 3"),
    ('"0.035, 0.058, 0.269"', '"0.035, 0.058, 0.269, 0.3"', "7 values do not fill indices of 2 by 3"),
    ('"0.021, 0.043, 0.251", \\\n                  "0.035, 0.058, 0.269"', '"0.021, 0.043, 0.251, 0.035, 0.058, 0.269"',
     "must be 2 rows of 3"),
    ('values ("0.031");', 'values ("0.031, 0.032");', "2 values do not fill indices of a scalar"),
    ('index_1 ("0.02, 0.2");', 'index_1 ("0.02, 0.2, 0.3");', "6 values do not fill indices of 3 by 3"),
])
def test_value_count_must_fill_indices(small, old, new, words):
    print(f"reader: a table with {new} fails")
    assert small.count(old) == 1
    with pytest.raises(LibertyError, match=words):
        parse(small.replace(old, new), "count.lib")


def test_rows_must_follow_the_first_index(small):
    print("reader: six values in three rows of two fail on a 2 by 3 table")
    old = 'values ("0.009, 0.041, 0.352", \\\n                  "0.021, 0.050, 0.366");'
    assert small.count(old) == 1
    with pytest.raises(LibertyError, match="must be 2 rows of 3"):
        parse(small.replace(old, 'values ("0.009, 0.041", "0.352, 0.021", "0.050, 0.366");'), "rows.lib")


@pytest.mark.parametrize("line", [
    '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
    '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1, "pf");',
])
def test_missing_unit_fails(small, line):
    name = line.split()[0]
    print(f"reader: a header without {name} fails")
    with pytest.raises(LibertyError, match=f"lacks {name}"):
        parse(small.replace(line + "\n", ""), "units.lib")


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns"', 'time_unit : "fast"'),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "uf")'),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit ("pf")'),
])
def test_garbled_unit_fails(small, old, new):
    print(f"reader: {new} fails")
    with pytest.raises(LibertyError):
        parse(small.replace(old, new), "units.lib")


@pytest.mark.parametrize("old, new, words", [
    ('cell_rise ("delay_2x3")', 'cell_rise ("delay_9x9")', "template delay_9x9 is not defined"),
    ('index_1 ("0.02, 0.2");', 'index_1 ("0.02, fast");', "'fast' is not a number"),
    ('pin ("A") {', 'pin ("Y") {', "pin Y twice"),
])
def test_bad_content_fails(small, old, new, words):
    print(f"reader: {new} fails with '{words}'")
    with pytest.raises(LibertyError, match=words):
        parse(small.replace(old, new, 1), "bad.lib")


def test_cell_given_twice_fails(small):
    print("reader: a library with one cell twice fails")
    start = small.index('  cell ("small_inv")')
    end = small.rindex("}")
    doubled = small[:end] + small[start:end] + "}\n"
    with pytest.raises(LibertyError, match="cell small_inv twice"):
        parse(doubled, "twice.lib")


@pytest.mark.parametrize("text, words", [
    ("", "one library group, found nothing"),
    ('cell ("x") {\n  area : 1;\n}\n', "one library group, found cell"),
])
def test_not_one_library_fails(small, text, words):
    print(f"reader: a file holding {words.split(', found ')[1]} fails")
    with pytest.raises(LibertyError, match=words):
        parse(text or "/* nothing */\n", "none.lib")


def test_two_libraries_fail(small):
    print("reader: a file holding two libraries fails")
    with pytest.raises(LibertyError, match="found library, library"):
        parse(small + small, "two.lib")


def test_missing_and_binary_files_fail(tmp_path):
    print("reader: a missing file and a file that is not text fail")
    with pytest.raises(LibertyError, match="does not exist"):
        read(tmp_path / "absent.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (\xff\xfe) {}")
    with pytest.raises(LibertyError, match="not a text file"):
        read(binary)


def test_numbers_and_words_keep_their_kind(small):
    print("reader: numbers stay numbers and names stay names")
    library = parse(small, "small.lib")
    pin = library.child("cell", "small_inv").child("pin", "A")
    assert isinstance(pin.get("capacitance"), float)
    assert pin.get("direction") == "input"
    template = library.child("lu_table_template", "delay_2x3")
    assert template.table.values is None
    assert np.array_equal(template.table.indices[1], [0.001, 0.01, 0.1])


def test_template_of_four_variables(small):
    print("reader: a CCS noise vector of four indices on a template of four variables is shaped 1 by 1 by 1 by 3")
    template = ('  lu_table_template ("noise_4") {\n    variable_1 : input_noise_height;\n'
                '    variable_2 : input_noise_width;\n    variable_3 : total_output_net_capacitance;\n'
                '    variable_4 : time;\n  }\n')
    vector = ('      propagated_noise_high () {\n        vector ("noise_4") {\n          index_1 ("1.05");\n'
              '          index_2 ("3.3");\n          index_3 ("0.001");\n          index_4 ("1.6, 1.7, 1.9");\n'
              '          values ("1.36, 1.22, 1.13");\n        }\n      }\n')
    text = small.replace('  cell ("small_inv") {', template + '  cell ("small_inv") {')
    text = text.replace('    pin ("A") {\n      direction : input;\n',
                        '    pin ("A") {\n      direction : input;\n' + vector)
    library = parse(text, "noise.lib")
    noise = library.child("cell", "small_inv").child("pin", "A").child("propagated_noise_high").child("vector")
    assert noise.table.values.shape == (1, 1, 1, 3)
    with pytest.raises(LibertyError, match="4 values do not fill indices of 1 by 1 by 1 by 3"):
        parse(text.replace('"1.36, 1.22, 1.13"', '"1.36, 1.22, 1.13, 1.0"'), "noise.lib")


def test_fragment_of_two_groups_names_the_error_line():
    print("reader: a fragment of two pins with a stray colon in the second fails on that line")
    text = 'pin ("A") {\n  direction : input;\n}\npin ("B") {\n  direction : : input;\n}\n'
    assert len(parse_groups(text.replace(": : ", ": "), "fragment")) == 2
    with pytest.raises(LibertySyntaxError) as caught:
        parse_groups(text, "fragment")
    assert caught.value.line == 5 and "unexpected token" in str(caught.value)


@pytest.mark.parametrize("old, new, line, words", [
    ('"0.035, 0.058, 0.269"', '"0.035, 0.058"', 39, "5 values do not fill indices of 2 by 3"),
    ('"0.035, 0.058, 0.269"', '"0.035, 0.058, 0.269, 0.3"', 39, "7 values do not fill indices of 2 by 3"),
    ('"0.021, 0.043, 0.251", \\\n                  "0.035, 0.058, 0.269"', '"0.021, 0.043, 0.251", "0.035", \\\n'
     '                  "0.058, 0.269"', 38, "must be 2 rows of 3"),
    ('"0.035, 0.058, 0.269"', '"0.035, fast, 0.269"', 39, "'fast' is not a number"),
    ('index_1 ("0.02, 0.2");', 'index_1 ("0.02, fast");', 42, "'fast' is not a number"),
    ('cell_rise ("delay_2x3")', 'cell_rise ("delay_9x9")', 37, "template delay_9x9 is not defined"),
    ('pin ("A") {', 'pin ("Y") {', 30, "pin Y twice; the first is on line 26"),
    ('  time_unit : "1ns";\n', '', 2, "lacks time_unit"),
    ('time_unit : "1ns"', 'time_unit : "fast"', 4, "'fast' is not a number with a unit"),
    ('    area : 3.75;', '    /* area\n       in um2 */\n    area : 3.75;\n    area : 3.76;', 28, "area is given twice"),
])
def test_reader_errors_name_the_file_and_line(small, old, new, line, words):
    print(f"reader: '{new.strip()[:40]}' fails on line {line} of its file")
    assert small.count(old) == 1
    with pytest.raises(LibertyError, match=words) as caught:
        parse(small.replace(old, new), "broken.lib")
    assert str(caught.value).startswith(f"broken.lib:{line}: "), str(caught.value)


def test_cell_given_twice_names_both_lines(small):
    print("reader: a cell given twice names the line of each")
    start = small.index('  cell ("small_inv")')
    end = small.rindex("}")
    doubled = small[:end] + small[start:end] + "}\n"
    second = small[:end].count("\n") + 1
    with pytest.raises(LibertyError) as caught:
        parse(doubled, "twice.lib")
    assert str(caught.value) == (f"twice.lib:{second}: library(reader_small) has cell small_inv twice; "
                                 f"the first is on line 24")


@pytest.mark.parametrize("old, new, line", [
    ('"0.035, 0.058, 0.269"', '"0.035, nan, 0.269"', 39),
    ('"0.035, 0.058, 0.269"', '"0.035, inf, 0.269"', 39),
    ('"0.035, 0.058, 0.269"', '"0.035, -Infinity, 0.269"', 39),
    ('index_1 ("0.02, 0.2");', 'index_1 ("NaN, 0.2");', 42),
    ('capacitance : 0.0017;', 'capacitance : nan;', 28),
    ('capacitance : 0.0017;', 'capacitance : -inf;', 28),
    ('capacitance : 0.0017;', 'capacitance : 1e999;', 28),
    ('area : 3.75;', 'area : 1e999ns;', 25),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1e999, "pf");', 9),
    ('capacitance : 0.0017;', 'capacitance : NaN;', 28),
    ('capacitance : 0.0017;', 'capacitance : -INF;', 28),
    ('area : 3.75;', 'area : Infinity;', 25),
    ('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", nan);', 12),
    ('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", Inf);', 12),
])
def test_non_finite_numbers_fail(small, old, new, line):
    print(f"reader: '{new}' fails on line {line}, in tables, simple and complex attributes and of any case")
    assert small.count(old) == 1
    with pytest.raises(LibertyError, match="not finite|not a finite number") as caught:
        parse(small.replace(old, new), "finite.lib")
    assert str(caught.value).startswith(f"finite.lib:{line}: "), str(caught.value)


def test_finite_limits_and_names_read(small):
    print("reader: the largest double, a cell named inf and a quoted nan read, and the written file reads back")
    from taprow.liberty.writer import render

    text = small.replace("capacitance : 0.0017;", "capacitance : 1.7976931348623157e308;")
    text = text.replace('cell ("small_inv")', "cell (inf)").replace('function : "!A";', 'function : "!A";\n'
                                                                     '      sdf_cond : "nan";')
    library = parse(text, "limits.lib")
    assert library.children("cell")[0].name == "inf"
    assert library.children("cell")[0].child("pin", "A").get("capacitance") == 1.7976931348623157e308
    assert difference(library, parse(render(library), "again.lib")) is None


@pytest.mark.parametrize("first, second", [("0.0017", "0.0019"), ("0.0019", "0.0017")])
def test_simple_attribute_given_twice_fails(small, first, second):
    print(f"reader: capacitance {first} then {second} in one pin fails and names both lines")
    text = small.replace("      capacitance : 0.0017;\n",
                         f"      capacitance : {first};\n      max_transition : 1.5;\n      capacitance : {second};\n")
    with pytest.raises(LibertyError) as caught:
        parse(text, "twice.lib")
    assert str(caught.value) == ("twice.lib:30: library(reader_small)/cell(small_inv)/pin(A): simple attribute "
                                 "capacitance is given twice; the first is on line 28")


def test_repeated_complex_attributes_and_one_name_in_two_groups_read(small):
    print("reader: voltage_map given twice, and capacitance once in each of two pins, read")
    text = small.replace('  voltage_map ("VGND", 0);\n', '  voltage_map ("VGND", 0);\n  voltage_map ("VGND", 0);\n')
    text = text.replace("      direction : output;\n", "      direction : output;\n      capacitance : 0.0017;\n")
    library = parse(text, "repeats.lib")
    assert [attribute.value for attribute in library.attributes if attribute.name == "voltage_map"] == \
        [("VPWR", 1.8), ("VGND", 0), ("VGND", 0)]
    assert library.child("cell", "small_inv").child("pin", "Y").get("capacitance") == 0.0017


def test_index_given_twice_names_both_lines(small):
    print("reader: index_1 given twice in one table names both lines")
    text = small.replace('          index_1 ("0.02, 0.2");\n',
                         '          index_1 ("0.02, 0.2");\n          index_1 ("0.03, 0.3");\n')
    with pytest.raises(LibertyError, match="index_1 is given twice; the first is on line 42") as caught:
        parse(text, "index.lib")
    assert str(caught.value).startswith("index.lib:43: ")


def test_pin_and_bus_of_one_name_fail(small):
    print("reader: a bus named like a pin of the same cell fails, and names both lines")
    text = small.replace('    pin ("Y") {', '    bus ("A") {\n      bus_type : bus2;\n    }\n    pin ("Y") {')
    with pytest.raises(LibertyError, match="has bus A twice; the first is on line 26") as caught:
        parse(text, "bus.lib")
    assert str(caught.value).startswith("bus.lib:30: ")


def test_group_argument_too_big_names_its_group(small):
    print("reader: a cell named 1e999 fails on its line, and the message names the group kind")
    with pytest.raises(LibertyError) as caught:
        parse(small.replace('cell ("small_inv")', "cell (1e999)"), "big.lib")
    assert str(caught.value) == "big.lib:24: library(reader_small)/cell: inf is not a finite number"


def test_values_given_twice_names_both_lines(small):
    print("reader: values given twice in one table fails on the second and names the first")
    old = '"0.035, 0.058, 0.269");\n'
    assert small.count(old) == 1
    text = small.replace(old, old + '          values ("0.021, 0.043, 0.251", "0.035, 0.058, 0.269");\n')
    with pytest.raises(LibertyError, match="cell_rise.delay_2x3.: values is given twice; the first is on line 38$") \
            as caught:
        parse(text, "values.lib")
    assert str(caught.value).startswith("values.lib:40: "), str(caught.value)


def test_extra_row_names_its_own_line(small):
    print("reader: a third row in a table of two rows fails on the line of the third row")
    old = '"0.035, 0.058, 0.269");\n'
    text = small.replace(old, '"0.035, 0.058, 0.269", \\\n                  "0.040, 0.060, 0.280");\n')
    with pytest.raises(LibertyError, match="9 values do not fill indices of 2 by 3") as caught:
        parse(text, "rows.lib")
    assert str(caught.value).startswith("rows.lib:40: "), str(caught.value)


def test_second_library_names_its_line(small):
    print("reader: a file of two library groups fails on the line of the second")
    with pytest.raises(LibertyError) as caught:
        parse(small + 'library ("second") {\n}\n', "two.lib")
    assert str(caught.value) == "two.lib:59: a Liberty file must hold one library group, found library, library"

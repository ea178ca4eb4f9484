"""Liberty source lines."""

from pathlib import Path

import pytest

from taprow.liberty.places import Place, line_of, scan, tokens
from taprow.liberty.reader import parse_groups, placed_walk

ROOT = Path(__file__).resolve().parent.parent
TRICKY = '''library (tricky) { # a hash comment with a brace {
  // a line comment with a colon :
  /* a block comment
     over two lines ( */
  define (my_flag, cell, boolean);
  time_unit : "1ns"
  nom_voltage : VDD * 0.5 + 0.1;
  bus_naming_style : A[3];
  voltage_map (VPWR, 1.8)
  cell (c) {
    area : 2;
    pin (A) { direction : input; }
    table_like () {
      values ("1, 2", \\
              "3, 4", \\
              "5, 6");
    }
    note : "a string
over two lines";
    last : 1;
  }
}
'''


def test_tokens_keep_their_lines():
    print("places: comments, continuations and strings over two lines keep the line count")
    found = tokens(TRICKY)
    assert found[0] == ("library", 1)
    assert ("define", 5) in found and ('"1ns"', 6) in found
    assert ('"3, 4"', 15) in found and ('"5, 6"', 16) in found
    assert ("last", 20) in found
    assert all(word != "comment" for word, _ in found)


def test_scan_follows_the_parser():
    print("places: groups, attributes, defines and value lines of a tricky text, as the parser saw them")
    model = parse_groups(TRICKY, "tricky")[0]
    library = scan(TRICKY)[0]
    assert library.line == 1 and library.defines == [5]
    assert [name for name, _, _ in library.attributes] == [attribute.name for attribute in model.attributes]
    assert [line for _, line, _ in library.attributes] == [6, 7, 8, 9]
    cell = library.groups[0]
    assert cell.line == 10 and [group.line for group in cell.groups] == [12, 13]
    assert [name for name, _, _ in cell.attributes] == ["area", "note", "last"]
    assert [line for _, line, _ in cell.attributes] == [11, 18, 20]
    assert cell.groups[1].attributes == [("values", 14, [14, 15, 16])]
    assert line_of([library], Place((0, 0, 1)).at("values", 0, 2)) == 16


def test_place_beyond_the_scan_falls_back_to_the_nearest_group():
    print("places: a place the scan lacks names the line of the group above it")
    tree = scan(TRICKY)
    assert line_of(tree, Place((0, 0, 7))) == 10
    assert line_of(tree, Place((0, 0)).at("area", 3)) == 10
    assert line_of(tree, Place((0, 0)).at("area", 0, 5)) == 11
    assert line_of(tree, Place((4,))) == 1


def _check_lines(text: str, model):
    """Every group and attribute of a model must start on the line that the scan gives it."""
    lines = text.splitlines()
    tree = scan(text)
    groups = attributes = 0
    for place, _, group in placed_walk(model, Place((0,))):
        line = line_of(tree, place)
        assert lines[line - 1].lstrip().startswith(group.kind), (group.label(), line, lines[line - 1])
        groups += 1
        counts = {}
        for attribute in group.attributes:
            occurrence = counts.get(attribute.name, 0)
            counts[attribute.name] = occurrence + 1
            line = line_of(tree, place.at(attribute.name, occurrence))
            assert lines[line - 1].lstrip().startswith(attribute.name), (group.label(), attribute.name, line)
            attributes += 1
    return groups, attributes


def test_scan_lines_match_the_written_samples():
    print("places: every group and attribute of the three committed samples starts on its scanned line")
    from taprow.liberty.reader import read

    for corner in ("tt", "ss", "ff"):
        path = ROOT / "lib" / f"kit_cells_{corner}.lib"
        groups, attributes = _check_lines(path.read_text(), read(path))
        print(f"  {path.name}: {groups} groups and {attributes} attributes on their lines")
        assert groups > 100


def test_scan_lines_match_the_kit_library(kit_library, kit_liberty):
    print("places: every group and attribute of the kit's full tt library starts on its scanned line")
    groups, attributes = _check_lines(kit_liberty.read_text(), kit_library)
    print(f"  {kit_liberty.name}: {groups} groups and {attributes} attributes on their lines")
    assert groups > 20000


@pytest.mark.parametrize("text", ["", "library (x) {\n}\n"])
def test_scan_of_little_text(text):
    print(f"places: a scan of {len(text)} characters")
    assert len(scan(text)) == (1 if text else 0)


def test_complex_argument_of_several_tokens_has_one_line():
    print("places: an argument of several tokens, such as a bus bit, is one argument on the line it starts")
    text = "library (x) {\n  pair (A[0],\n        B);\n}\n"
    assert scan(text)[0].attributes == [("pair", 2, [2, 3])]

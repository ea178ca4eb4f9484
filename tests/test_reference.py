"""Reference medians by cell."""

import re

import pytest

from taprow.cli import main
from taprow.reference import (ReferenceFileError, find_corners, format_markdown, parse_run, read_corner, read_runs,
                              reference_path)

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"

# cell a at 10%, 20% and 40% of a 100 ps kit value, cell b at 30% and 80% of 200 ps
CELL_A = ["a,A-Y,combinational,cell_rise,0 0,110,100\n",
          "a,A-Y,combinational,cell_fall,0 1,80,100\n",
          "a,A-Y,combinational,rise_transition,1 0,140,100\n"]
CELL_B = ["b,A-Y,combinational,fall_transition,0 0,260,200\n",
          "b,A-Y,combinational,cell_rise,0 1,40,200\n"]


def write(folder, corner, rows):
    path = reference_path(folder, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(rows))
    return path


def entry(cell, percent):
    """A cell_rise entry whose own value lies the given percentage above a 100 ps kit value."""
    return f"{cell},A-Y,combinational,cell_rise,0 0,{100 + percent},100\n"


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_cell_medians(tmp_path, order):
    print(f"per-cell medians of two cells with unequal errors, {order}")
    rows = CELL_A + CELL_B if order == "a first" else CELL_B + CELL_A
    result = read_corner("plain", "tt", write(tmp_path, "tt", rows))

    assert list(result.cells) == (["a", "b"] if order == "a first" else ["b", "a"])
    assert result.cells["a"].entries == 3
    assert result.cells["a"].percent == pytest.approx(20.0)
    assert result.cells["b"].entries == 2
    assert result.cells["b"].percent == pytest.approx(55.0)

    # all five entries sorted are 10, 20, 30, 40 and 80, so the middle one is 30
    assert result.all_cells.entries == 5
    assert result.all_cells.percent == pytest.approx(30.0)


def test_constraint_left_out(tmp_path):
    print("a setup constraint 400% off the kit counts in no median")
    constraint = "a,CLK-D,setup_rising,rise_constraint,0 0,500,100\n"
    result = read_corner("plain", "tt", write(tmp_path, "tt", CELL_A + [constraint]))
    assert result.cells["a"].entries == 3
    assert result.cells["a"].percent == pytest.approx(20.0)
    assert result.all_cells.entries == 3


ROW_FAILURES = [
    ("a non-number", [CELL_A[0], "a,A-Y,combinational,cell_fall,0 1,abc,100\n"],
     r"line 3: own_ps 'abc' is not a number"),
    ("an infinite value", ["a,A-Y,combinational,cell_rise,0 0,inf,100\n"], r"line 2: own_ps 'inf' is not a number"),
    ("an empty field", ["a,A-Y,combinational,cell_rise,0 0,110,\n"], r"line 2: kit_ps '' is not a number"),
    ("too few fields", ["a,A-Y,combinational,cell_rise\n"], r"line 2: 4 fields where the header has 7"),
    ("a kit value of zero", ["a,A-Y,combinational,cell_rise,0 0,10,0\n"], r"line 2: kit_ps is zero"),
    ("an empty cell column", CELL_A + [",A-Y,combinational,cell_rise,0 0,110,100\n"],
     r"line 5: the cell column is empty"),
    ("no delay or slew entry", ["b,CLK-D,setup_rising,rise_constraint,0 0,500,100\n"], r"holds no delay or slew entry"),
]


@pytest.mark.parametrize("case, rows, message", ROW_FAILURES, ids=[case[0] for case in ROW_FAILURES])
def test_garbled_csv_fails(tmp_path, case, rows, message):
    print(f"a reference CSV with {case} fails, naming the file")
    path = write(tmp_path, "tt", rows)
    with pytest.raises(ReferenceFileError, match=re.escape(str(path)) + ".*" + message):
        read_corner("plain", "tt", path)


def test_missing_column_fails(tmp_path):
    print("a header without the kit_ps column fails at line 1")
    path = reference_path(tmp_path, "tt")
    path.parent.mkdir(parents=True)
    path.write_text("cell,arc,timing_type,table,index,own_ps\na,A-Y,combinational,cell_rise,0 0,110\n")
    with pytest.raises(ReferenceFileError, match=re.escape(str(path)) + r" line 1: the header lacks kit_ps"):
        read_corner("plain", "tt", path)


def test_missing_csv_fails(tmp_path):
    print("a corner that the run lacks fails, naming the CSV")
    write(tmp_path, "tt", CELL_A)
    path = reference_path(tmp_path, "ss")
    with pytest.raises(ReferenceFileError, match=re.escape(str(path)) + " is missing"):
        read_runs([("plain", tmp_path)], ["tt", "ss"])


def test_run_without_label_fails():
    print("a --run argument without LABEL= fails, and a labelled one is split")
    with pytest.raises(ReferenceFileError, match="build/signoff/kit_cells.*LABEL=FOLDER"):
        parse_run("build/signoff/kit_cells")
    with pytest.raises(ReferenceFileError, match="LABEL=FOLDER"):
        parse_run("=build/signoff/kit_cells")
    label, folder = parse_run("plain=build/signoff/kit_cells")
    assert (label, str(folder)) == ("plain", "build/signoff/kit_cells")


def test_run_without_reference_csv_fails(tmp_path):
    print("a run folder without a reference CSV fails, naming the folder")
    (tmp_path / "models").mkdir()
    with pytest.raises(ReferenceFileError, match=re.escape(str(tmp_path)) + " holds no models/reference"):
        find_corners(tmp_path)


def test_default_corner_order(tmp_path):
    print("default corners: tt, ss and ff first, then the others by name")
    for corner in ("zz", "ff", "hot", "tt", "ss"):
        write(tmp_path, corner, CELL_A)
    assert find_corners(tmp_path) == ["tt", "ss", "ff", "hot", "zz"]


def test_markdown_two_runs_two_corners(tmp_path, capsys):
    with capsys.disabled():
        print("markdown of two runs and two corners, with a cell that one corner leaves out")
    plain, extracted = tmp_path / "plain", tmp_path / "extracted"
    write(plain, "tt", [entry(INV, 10), entry(INV, 12), entry(NAND, 6)])
    write(plain, "ss", [entry(INV, 14), entry(NAND, 8)])
    write(extracted, "tt", [entry(NAND, 4), entry(INV, 9)])
    write(extracted, "ss", [entry(INV, 7)])

    rows = read_runs([("plain", plain), ("extracted", extracted)])
    read = capsys.readouterr().err
    assert read.count("medians: reading") == 4
    assert str(reference_path(extracted, "ss")) in read

    assert format_markdown(rows).splitlines() == [
        "| corner | netlists | all cells | inv_1 | nand2_1 |",
        "|---|---|---|---|---|",
        "| tt | plain | 10.0% | 11.0% | 6.0% |",
        "| ss | plain | 11.0% | 14.0% | 8.0% |",
        "| tt | extracted | 6.5% | 9.0% | 4.0% |",
        "| ss | extracted | 7.0% | 7.0% | n/a |",
    ]


def test_cli_end_to_end(tmp_path, capsys):
    with capsys.disabled():
        print("taprow medians prints a row for each corner, and a 400% cell fails nothing")
    write(tmp_path, "tt", [entry(INV, 10), entry(INV, 30), entry(NAND, 400)])
    assert main(["medians", "--run", f"plain={tmp_path}"]) == 0
    captured = capsys.readouterr()
    assert f"medians: reading {reference_path(tmp_path, 'tt')}" in captured.err
    assert captured.out.splitlines() == [
        "netlists  corner  all cells  entries  inv_1   nand2_1",
        "plain     tt      30.00%     3        20.00%  400.00%",
    ]

    with capsys.disabled():
        print("taprow medians --markdown prints the same as a Markdown table")
    assert main(["medians", "--run", f"plain={tmp_path}", "--corners", "tt", "--markdown"]) == 0
    assert capsys.readouterr().out.splitlines()[2] == "| tt | plain | 30.0% | 20.0% | 400.0% |"


@pytest.mark.parametrize("arguments, message", [
    (["--run", "{folder}"], "LABEL=FOLDER"),
    (["--run", "plain={folder}", "--corners", "ss"], "reference.ss.csv is missing"),
    (["--run", "plain={folder}/none"], "holds no models/reference"),
])
def test_cli_failure(tmp_path, capsys, arguments, message):
    with capsys.disabled():
        print(f"taprow medians {' '.join(arguments)} exits 1 with '{message}' and prints no table")
    write(tmp_path, "tt", CELL_A)
    assert main(["medians"] + [argument.format(folder=tmp_path) for argument in arguments]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""

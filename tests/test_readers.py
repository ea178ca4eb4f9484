"""Liberty reader check with OpenSTA and Yosys."""

import os
import shutil
from pathlib import Path

import pytest

from taprow.checks import readers
from taprow.checks.readers import (
    ReaderError,
    check_liberty,
    parse_cell_count,
    read_with_opensta,
    read_with_yosys,
    warning_lines,
)

ROOT = Path(__file__).resolve().parents[1]

# (library, cells that both tools must read)
CLEAN_LIBRARIES = [
    ("tests/cases/kit_writer_sample.lib", 3),
    ("lib/kit_cells_tt.lib", 7),
]


@pytest.mark.parametrize("name, cells", CLEAN_LIBRARIES)
def test_clean_library_reads(name, cells):
    print(f"readers: {name} reads clean with {cells} cells")
    readings = check_liberty(ROOT / name)
    assert [reading.tool for reading in readings] == ["opensta", "yosys"]
    for reading in readings:
        assert reading.cells == cells
        assert reading.warnings == []
        assert reading.path == ROOT / name


def test_opensta_warning_fails(cases):
    print("readers: cell_rise without rise_transition fails on an OpenSTA warning")
    with pytest.raises(ReaderError, match=r"opensta warns .*\n.*Warning 1210: .* missing rise_transition"):
        check_liberty(cases / "readers_missing_transition.lib")


def test_opensta_warning_is_kept(cases):
    print("readers: the OpenSTA reading keeps the warning line and the cell")
    reading = read_with_opensta(cases / "readers_missing_transition.lib")
    assert reading.cells == 1
    assert len(reading.warnings) == 1
    assert "missing rise_transition" in reading.warnings[0]


def test_yosys_error_fails(cases):
    # OpenSTA reads a pin without a direction silently, so only Yosys catches this case
    print("readers: a pin without a direction fails on a Yosys error")
    path = cases / "readers_no_direction.lib"
    assert read_with_opensta(path).warnings == []
    with pytest.raises(ReaderError, match=r"yosys exited with code 1 .*\n.*Missing or invalid direction for pin A"):
        check_liberty(path)


def test_duplicate_cell_fails(cases):
    # OpenSTA keeps one of two cells of one name silently, and Yosys only says that it replaced a module
    print("readers: a cell given twice fails on Yosys's replaced module")
    path = cases / "readers_duplicate_cell.lib"
    assert read_with_opensta(path).warnings == []
    with pytest.raises(ReaderError, match=r"yosys warns .*\n.*Replacing existing"):
        check_liberty(path)


def test_garbled_file_fails(cases):
    print("readers: a syntax error fails in both tools")
    path = cases / "readers_garbled.lib"
    with pytest.raises(ReaderError, match=r"opensta exited with code 1 .*\n.*line 5, syntax error"):
        read_with_opensta(path)
    with pytest.raises(ReaderError, match=r"yosys exited with code 1 .*\n.*Syntax error in liberty file on line 5"):
        read_with_yosys(path)
    with pytest.raises(ReaderError):
        check_liberty(path)


def test_missing_file_fails(tmp_path):
    print("readers: a missing file fails")
    with pytest.raises(ReaderError, match="does not exist"):
        check_liberty(tmp_path / "absent.lib")


def test_empty_library_fails(cases):
    print("readers: a library with no cells fails")
    path = cases / "readers_empty.lib"
    assert read_with_opensta(path).cells == 0
    assert read_with_yosys(path).cells == 0
    with pytest.raises(ReaderError, match="opensta read no cells"):
        check_liberty(path)


@pytest.mark.parametrize("read, program", [(read_with_opensta, "sta"), (read_with_yosys, "yosys")])
def test_missing_tool_fails(cases, tmp_path, monkeypatch, read, program):
    print(f"readers: '{program}' off PATH fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReaderError, match=f"'{program}' is not on PATH"):
        read(cases / "kit_writer_sample.lib")


def test_one_tool_missing_fails(cases, tmp_path, monkeypatch):
    print("readers: with sta alone on PATH the check fails on yosys")
    (tmp_path / "sta").symlink_to(shutil.which("sta"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReaderError, match="yosys: 'yosys' is not on PATH"):
        check_liberty(cases / "kit_writer_sample.lib")


def fake_sta(folder: Path, body: str, monkeypatch):
    """Put a shell script named sta ahead of the real one on PATH."""
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_time_out_fails(cases, tmp_path, monkeypatch):
    print("readers: a tool that outlasts the time limit fails")
    fake_sta(tmp_path, f"exec {shutil.which('sleep')} 30", monkeypatch)
    monkeypatch.setattr(readers, "TIME_LIMIT", 0.5)
    with pytest.raises(ReaderError, match="took longer than 0.5 s"):
        read_with_opensta(cases / "kit_writer_sample.lib")


def test_crash_fails(cases, tmp_path, monkeypatch):
    print("readers: a tool killed by a signal fails")
    fake_sta(tmp_path, "kill -SEGV $$", monkeypatch)
    with pytest.raises(ReaderError, match="killed by signal 11"):
        read_with_opensta(cases / "kit_writer_sample.lib")


def test_silent_tool_fails(cases, tmp_path, monkeypatch):
    print("readers: a tool that exits cleanly without the sentinel fails")
    fake_sta(tmp_path, "exit 0", monkeypatch)
    with pytest.raises(ReaderError, match="no 'taprow-readers: cells' line"):
        read_with_opensta(cases / "kit_writer_sample.lib")


YOSYS_THREE = """
1. Executing Liberty frontend: /somewhere/kit.lib
Imported 3 cell types from liberty file.
taprow-readers: modules begin

3 modules:
  taprow_flop
  taprow_inv
  taprow_latch
taprow-readers: modules end
"""

YOSYS_NONE = """
Imported 0 cell types from liberty file.
taprow-readers: modules begin
taprow-readers: modules end
"""


@pytest.mark.parametrize(
    "tool, text, cells",
    [
        ("opensta", "taprow-readers: cells 7\n", 7),
        ("opensta", "Warning 1210: kit.lib line 3, missing rise_transition.\ntaprow-readers: cells 0\n", 0),
        ("yosys", YOSYS_THREE, 3),
        ("yosys", YOSYS_NONE, 0),
    ],
)
def test_count_parses(tool, text, cells):
    print(f"readers: canned {tool} output gives {cells} cells")
    assert parse_cell_count(tool, text) == cells


# (tool, canned output, words the message must hold)
BAD_OUTPUTS = [
    ("opensta", "", "no 'taprow-readers: cells' line"),
    ("opensta", "Warning 1210: kit.lib line 3, missing rise_transition.\n", "no 'taprow-readers: cells' line"),
    ("opensta", "taprow-readers: cells seven\n", "cannot read the cell count"),
    ("opensta", "taprow-readers: cells 7 8\n", "cannot read the cell count"),
    ("opensta", "taprow-readers: cells 7\ntaprow-readers: cells 7\n", "stands 2 times"),
    ("yosys", "Imported 3 cell types from liberty file.\n", "no single 'taprow-readers: modules begin'"),
    ("yosys", YOSYS_THREE.replace("taprow-readers: modules end\n", ""), "no single"),
    ("yosys", YOSYS_THREE.replace("3 modules:", "three modules:"), "cannot read the module count"),
    ("yosys", YOSYS_THREE.replace("3 modules:", "4 modules:"), "followed by 3 module names"),
    ("ngspice", "taprow-readers: cells 7\n", "unknown reader"),
]


@pytest.mark.parametrize("tool, text, words", BAD_OUTPUTS)
def test_bad_output_fails(tool, text, words):
    print(f"readers: canned {tool} output fails with '{words}'")
    with pytest.raises(ReaderError, match=words):
        parse_cell_count(tool, text)


def test_path_is_not_a_warning():
    print("readers: a folder named Errors does not count as a warning")
    path = "/data/Errors/kit.lib"
    log = (
        f"-- Running command `read_liberty -lib \"{path}\"' --\n"
        f"1. Executing Liberty frontend: {path}\n"
        f"Warning 1210: {path} line 3, missing rise_transition.\n"
    )
    assert warning_lines(log, path) == [f"Warning 1210: {path} line 3, missing rise_transition."]

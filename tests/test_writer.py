"""Liberty writer and the library of characterised cells."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from taprow.liberty.header import read_header
from taprow.characterise.cells import FlipFlop, Latch
from taprow.liberty.cells import Cell, Library, Pin, Table, Template, Timing, render, write_liberty
from taprow.liberty.model import Attribute, LibertyError, Word, difference
from taprow.liberty.reader import parse, read
from taprow.liberty.writer import WriterError, write
from taprow.liberty.writer import render as render_model

SLEWS = (0.01, 0.1224745)
LOADS = (0.0005, 0.0089443, 0.16)
CELL_RISE = np.array([[0.0312345, 0.0734567, 1.123456], [0.0456789, 0.0912345, 1.234567]])
RISE_TRANSITION = np.array([[0.0211111, 0.0822222, 1.633333], [0.0544444, 0.1055556, 1.644444]])
RISE_CAPACITANCE = 0.0017123
FALL_CAPACITANCE = 0.0016789


def make_library(header, cell_rise=CELL_RISE) -> Library:
    tables = [
        Table("cell_rise", "delay_2x3", (SLEWS, LOADS), cell_rise),
        Table("rise_transition", "delay_2x3", (SLEWS, LOADS), RISE_TRANSITION),
    ]
    pins = [
        Pin("A", "input", rise_capacitance=RISE_CAPACITANCE, fall_capacitance=FALL_CAPACITANCE),
        Pin("Y", "output", function="!A", max_capacitance=0.16,
            timings=[Timing("A", "combinational", tables, "negative_unate")]),
    ]
    cell = Cell("taprow_inv", 3.7536, {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND")}, pins)
    return Library(
        name="taprow_tt_025C_1v80",
        header=header,
        process=1.0,
        temperature=25.0,
        voltage=1.8,
        operating_conditions="tt_025C_1v80",
        voltage_map={"VPWR": 1.8, "VGND": 0.0},
        templates=[Template("delay_2x3", ("input_net_transition", "total_output_net_capacitance"), (SLEWS, LOADS))],
        cells=[cell],
        comment="written by the taprow writer tests",
    )


POWER = {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND")}
CONSTRAINTS = (np.array([0.051234, -0.0123456]), np.array([0.0712345, 0.0834567]))


def make_sample_library(header) -> Library:
    """The inverter library with a flip-flop and a latch, as tests/cases/kit_writer_sample.lib was made from."""
    library = make_library(header)
    library.templates.append(Template("constraint_2", ("related_pin_transition",), (SLEWS,)))
    setup = [Table("rise_constraint", "constraint_2", (SLEWS,), CONSTRAINTS[0]),
             Table("fall_constraint", "constraint_2", (SLEWS,), CONSTRAINTS[1])]

    def delay(scale):
        return [Table("cell_rise", "delay_2x3", (SLEWS, LOADS), CELL_RISE * scale),
                Table("rise_transition", "delay_2x3", (SLEWS, LOADS), RISE_TRANSITION * scale)]

    flop = Cell("taprow_flop", 20.0192, POWER, [
        Pin("CLK", "input", clock=True, rise_capacitance=0.0017, fall_capacitance=0.0016),
        Pin("D", "input", rise_capacitance=0.0018, fall_capacitance=0.0017,
            timings=[Timing("CLK", "setup_rising", setup), Timing("CLK", "hold_rising", setup)]),
        Pin("Q", "output", function="IQ", max_capacitance=0.16, timings=[
            Timing("CLK", "rising_edge", [Table("cell_rise", "delay_2x3", (SLEWS, LOADS), CELL_RISE * 1.5),
                                          Table("rise_transition", "delay_2x3", (SLEWS, LOADS), RISE_TRANSITION)],
                   "non_unate")]),
    ], flip_flop=FlipFlop("IQ", "IQ_N", "CLK", "D"))
    latch = Cell("taprow_latch", 15.0144, POWER, [
        Pin("D", "input", rise_capacitance=0.0018, fall_capacitance=0.0017,
            timings=[Timing("GATE", "setup_falling", setup)]),
        Pin("GATE", "input", clock=True, rise_capacitance=0.0019, fall_capacitance=0.0018),
        Pin("Q", "output", function="IQ", max_capacitance=0.16, timings=[
            Timing("D", "combinational", delay(1 / 3), "positive_unate"),
            Timing("GATE", "rising_edge", delay(1.25), "positive_unate")]),
    ], latch=Latch("IQ", "IQ_N", "GATE", "D"))
    library.cells += [flop, latch]
    return library


@pytest.fixture
def header(kit_liberty):
    return read_header(kit_liberty)


def text_of(value) -> str:
    return str(value).strip('"')


def test_round_trip(header):
    print("writer: render a one-cell library and read it back")
    parsed = parse_liberty(render(make_library(header)))
    assert text_of(parsed.args[0]) == "taprow_tt_025C_1v80"

    print("writer: units and thresholds survive")
    for name, value in header.units.items():
        assert text_of(parsed[name]) == value
    load_value, load_unit = parsed["capacitive_load_unit"]
    assert float(load_value) == 1.0 and text_of(load_unit) == "pf"
    assert float(parsed["slew_upper_threshold_pct_rise"]) == 80.0
    assert float(parsed["slew_derate_from_library"]) == 1.0

    print("writer: the template, pin capacitance and function survive")
    template = parsed.get_groups("lu_table_template")[0]
    assert text_of(template["variable_1"]) == "input_net_transition"
    assert np.allclose(template.get_array("index_2")[0], LOADS, rtol=1e-9, atol=0)
    cell = parsed.get_groups("cell")[0]
    assert float(cell["area"]) == pytest.approx(3.7536, rel=1e-9)
    pins = {text_of(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(RISE_CAPACITANCE, rel=1e-9)
    assert float(pins["A"]["fall_capacitance"]) == pytest.approx(FALL_CAPACITANCE, rel=1e-9)
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.5 * (RISE_CAPACITANCE + FALL_CAPACITANCE), rel=1e-9)
    assert text_of(pins["Y"]["function"]) == "!A"

    print("writer: both tables of the timing group survive to 1e-9")
    timing = pins["Y"].get_groups("timing")[0]
    assert text_of(timing["related_pin"]) == "A"
    assert text_of(timing["timing_sense"]) == "negative_unate"
    cell_rise = timing.get_groups("cell_rise")[0]
    assert cell_rise.get_array("values").shape == (2, 3)
    assert np.allclose(cell_rise.get_array("values"), CELL_RISE, rtol=1e-9, atol=0)
    assert np.allclose(cell_rise.get_array("index_1")[0], SLEWS, rtol=1e-9, atol=0)
    assert np.allclose(cell_rise.get_array("index_2")[0], LOADS, rtol=1e-9, atol=0)
    transition = timing.get_groups("rise_transition")[0]
    assert np.allclose(transition.get_array("values"), RISE_TRANSITION, rtol=1e-9, atol=0)



def test_full_precision_round_trip(header):
    print("writer: a table of full-precision values survives to 1e-9")
    values = CELL_RISE / 3.0
    parsed = parse_liberty(render(make_library(header, values)))
    timing = parsed.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    assert np.allclose(timing.get_groups("cell_rise")[0].get_array("values"), values, rtol=1e-9, atol=0)


def test_shape_mismatch_fails(header):
    print("writer: a 3 by 2 table on 2 by 3 indices fails")
    with pytest.raises(WriterError, match="cell_rise"):
        render(make_library(header, CELL_RISE.reshape(3, 2)))


def test_one_dimensional_length_mismatch_fails(header):
    print("writer: a 1-D table of 2 values on an index of 3 fails")
    library = make_library(header)
    library.cells[0].pins[1].timings[0].tables = [Table("cell_rise", "delay_3", ((0.01, 0.1, 1.5),),
                                                        np.array([0.1, 0.2]))]
    with pytest.raises(WriterError):
        render(library)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(header, bad):
    print(f"writer: a table value of {bad} fails")
    values = CELL_RISE.copy()
    values[1, 2] = bad
    with pytest.raises(WriterError, match="not finite"):
        render(make_library(header, values))


def test_non_finite_capacitance_fails(header):
    print("writer: a capacitance of nan fails")
    library = make_library(header)
    library.cells[0].pins[0].rise_capacitance = math.nan
    with pytest.raises(WriterError):
        render(library)


def test_write_replaces_file(header, tmp_path):
    print("writer: write_liberty creates and then replaces a file, leaving no temporary file")
    path = tmp_path / "lib" / "taprow.lib"
    write_liberty(make_library(header), path)
    first = path.read_bytes()
    changed = make_library(header, CELL_RISE * 2.0)
    write_liberty(changed, path)
    assert path.read_bytes() != first
    assert path.read_text() == render(changed)
    assert sorted(p.name for p in path.parent.iterdir()) == ["taprow.lib"]


def test_failed_write_keeps_existing_file(header, tmp_path):
    print("writer: a failing write leaves the existing file byte for byte")
    path = tmp_path / "taprow.lib"
    write_liberty(make_library(header), path)
    before = path.read_bytes()
    values = CELL_RISE.copy()
    values[0, 0] = math.nan
    with pytest.raises(WriterError):
        write_liberty(make_library(header, values), path)
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["taprow.lib"]


def test_interrupted_write_keeps_existing_file(header, tmp_path, monkeypatch):
    print("writer: a write that fails at the rename leaves the existing file and no temporary file")
    path = tmp_path / "taprow.lib"
    write_liberty(make_library(header), path)
    before = path.read_bytes()

    def refuse(source, target):
        raise OSError("rename refused")

    monkeypatch.setattr("taprow.liberty.writer.os.replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        write_liberty(make_library(header, CELL_RISE * 2.0), path)
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["taprow.lib"]


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o077, 0o600)])
def test_written_file_follows_umask(header, tmp_path, umask, mode):
    print(f"writer: under umask {umask:03o} a written Liberty has mode {mode:03o}")
    path = tmp_path / "lib" / "cells.lib"
    previous = os.umask(umask)
    try:
        write_liberty(make_library(header), path)
    finally:
        os.umask(previous)
    assert path.stat().st_mode & 0o777 == mode


def test_sample_of_the_first_writer(header, cases):
    print("writer: the characterised-cell library is the first writer's sample, with three header lines moved")
    old = (cases / "kit_writer_sample.lib").read_text()
    new = render(make_sample_library(header))
    assert difference(parse(old, "old"), parse(new, "new")) is None
    old_lines, new_lines = old.splitlines()[1:], new.splitlines()[1:]
    assert sorted(old_lines) == sorted(new_lines)
    moved = [line for line, other in zip(old_lines, new_lines) if line != other]
    assert len(moved) == 8
    assert {line.strip().split()[0] for line in new_lines[21:24]} == {"default_operating_conditions", "voltage_map"}


@pytest.mark.parametrize("name", ["lib/kit_cells_tt.lib", "lib/kit_cells_ss.lib", "lib/kit_cells_ff.lib",
                                  "tests/cases/kit_writer_sample.lib", "tests/cases/reader_small.lib"])
def test_rewrite_is_stable(name):
    print(f"writer: {name} parses, writes and parses to the same library, and a second write is the same text")
    root = Path(__file__).resolve().parent.parent
    library = read(root / name)
    text = render_model(library)
    again = parse(text, "rewritten")
    assert difference(library, again) is None
    assert render_model(again) == text


def small_library(cases):
    return read(cases / "reader_small.lib")


def edit_breaks(library, how):
    timing = library.child("cell", "small_inv").child("pin", "Y").child("timing")
    if how == "shape":
        timing.child("cell_rise").table.values = np.zeros((3, 2))
    elif how == "not finite":
        timing.child("cell_rise").table.values[0, 1] = math.inf
    elif how == "unit":
        library.remove("time_unit")
    elif how == "quote":
        library.child("cell", "small_inv").set("cell_footprint", 'inv"1')
    elif how == "template":
        library.groups = [group for group in library.groups if group.name != "delay_2x3"]
    elif how == "word":
        library.child("cell", "small_inv").set("dont_use", Word("true; area : 0"))
    return library


@pytest.mark.parametrize("how, words", [
    ("shape", "shape \\(3, 2\\) do not match indices of \\(2, 3\\)"),
    ("not finite", "not finite"),
    ("unit", "lacks time_unit"),
    ("quote", "double quote"),
    ("template", "template delay_2x3 is not defined"),
    ("word", "semicolon"),
])
def test_bad_model_writes_nothing(cases, tmp_path, how, words):
    print(f"writer: a library with a bad {how} fails and leaves the existing file byte for byte")
    path = tmp_path / "out.lib"
    write(small_library(cases), path)
    before = path.read_bytes()
    with pytest.raises(LibertyError, match=words):
        write(edit_breaks(small_library(cases), how), path)
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]
    fresh = tmp_path / "fresh.lib"
    with pytest.raises(LibertyError):
        write(edit_breaks(small_library(cases), how), fresh)
    assert not fresh.exists()


def test_comment_is_written_and_kept(cases, tmp_path):
    print("writer: a new leading comment replaces the old one, and the library itself is not changed")
    library = small_library(cases)
    path = write(library, tmp_path / "out.lib", comment="Written by the writer tests.")
    assert path.read_text().startswith("/* Written by the writer tests. */\nlibrary (")
    assert library.comment.startswith("A small library")
    assert read(path).comment == "Written by the writer tests."
    library.comment = "ends */ early"
    with pytest.raises(WriterError, match="comment"):
        render_model(library)


def test_only_libraries_are_written(cases):
    print("writer: a cell group alone is not a Liberty file")
    with pytest.raises(WriterError, match="only a library"):
        render_model(small_library(cases).child("cell", "small_inv"))


def test_values_are_written_exactly(cases):
    print("writer: a value of more than ten digits is written in full, and ten-digit values as they are")
    library = small_library(cases)
    pin = library.child("cell", "small_inv").child("pin", "A")
    pin.set("capacitance", 0.1 + 0.2)
    pin.set("max_transition", 1.5)
    pin.attributes.append(Attribute("fanout_load", 3))
    text = render_model(library)
    assert "capacitance : 0.30000000000000004;" in text
    assert "max_transition : 1.5;" in text
    assert "fanout_load : 3;" in text
    assert read_text_value(text, "capacitance") == 0.1 + 0.2


def read_text_value(text, name):
    return parse(text, "exact").child("cell", "small_inv").child("pin", "A").get(name)


def tool_views(path: Path, folder: Path) -> tuple:
    """OpenSTA's own Liberty dump and Yosys's RTLIL of one file, which show what each tool read."""
    dump, rtlil = folder / f"{path.stem}.sta.lib", folder / f"{path.stem}.il"
    script = folder / "dump.tcl"
    script.write_text(f"read_liberty {path}\nsta::write_liberty [get_libs *] {dump}\n")
    for command in (["sta", "-no_init", "-no_splash", "-exit", str(script)],
                    ["yosys", "-q", "-p", f"read_liberty {path}; write_rtlil {rtlil}"]):
        finished = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
        assert finished.returncode == 0 and not finished.stdout.strip() and not finished.stderr.strip(), \
            f"{command[0]} printed: {finished.stdout}{finished.stderr}"
    return dump.read_text(), rtlil.read_text()


@pytest.mark.parametrize("name", ["tests/cases/kit_writer_sample.lib", "lib/kit_cells_tt.lib"])
def test_tools_read_the_first_writer_alike(header, tmp_path, name):
    print(f"writer: OpenSTA and Yosys read {name} of the first writer and its rewrite alike")
    root = Path(__file__).resolve().parent.parent
    old = root / name
    new = tmp_path / "new" / old.name
    new.parent.mkdir()
    if name.startswith("tests/"):
        new.write_text(render(make_sample_library(header)))
    else:
        write(read(old), new)
    old_views = tool_views(old, tmp_path)
    new_views = tool_views(new, tmp_path / "new")
    assert old_views[0] == new_views[0] and "cell (" in old_views[0]
    assert old_views[1] == new_views[1] and "module " in old_views[1]

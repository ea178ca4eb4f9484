"""Liberty writer, read back with liberty-parser."""

import math
import os

import numpy as np
import pytest
from liberty.parser import parse_liberty

from taprow.liberty.header import read_header
from taprow.liberty.writer import Cell, Library, Pin, Table, Template, Timing, WriterError, render, write_liberty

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

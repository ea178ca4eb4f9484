"""Wire playback in the macro netlist."""

import math

import numpy
import pytest

from taprow.checks.wire_netlist import (Lines, NetlistPlaybackError, check_bitline, crossing, device_lines, fit_driver,
                                        netlist_waves, probes, read_lines, read_netlist)
from taprow.macro.bench import wave_vectors
from taprow.macro.netlist import Size
from taprow.wire.delay import Coefficients

COEFFICIENTS = Coefficients(0.4, 0.7, "made up")
SIZE = Size(16, 4)
VECTORS = list(probes(15, 4, 0).values())


def test_fit_against_hand_values():
    print("fit_driver: 30 ps into 10 fF and 44 ps into 20 fF with b 0.7 give R_D 2000 ohm and t0 16 ps")
    fit = fit_driver(10e-15, 20e-15, 30e-12, 44e-12, COEFFICIENTS)
    assert fit.r_driver_ohm == pytest.approx(2000.0, rel=1e-12)
    assert fit.t0_s == pytest.approx(16e-12, rel=1e-12)
    assert fit.b == 0.7
    assert fit.t0_s + fit.b * fit.r_driver_ohm * fit.c2_f == pytest.approx(fit.t2_s, rel=1e-12)


def test_fit_on_ladders_against_hand_values():
    print("fit_driver: 30 ps through 10 fF of a line whose form is 2 ps, and 50 ps through 20 fF whose form is 6 ps")
    fit = fit_driver(10e-15, 20e-15, 30e-12, 50e-12, COEFFICIENTS, 2e-12, 6e-12)
    # R_D = ((50 - 6) - (30 - 2)) ps / (0.7 x 10 fF), t0 = 30 - 2 - 0.7 R_D 10 fF = 12 ps
    assert fit.r_driver_ohm == pytest.approx(16e-12 / 7e-15, rel=1e-12)
    assert fit.t0_s == pytest.approx(12e-12, rel=1e-12)
    with pytest.raises(NetlistPlaybackError, match="must grow"):
        fit_driver(10e-15, 20e-15, 30e-12, 50e-12, COEFFICIENTS, 2e-12, 25e-12)


@pytest.mark.parametrize("loads, delays, message", [
    ((20e-15, 10e-15), (30e-12, 44e-12), "must rise"),
    ((10e-15, 10e-15), (30e-12, 44e-12), "must rise"),
    ((0.0, 10e-15), (30e-12, 44e-12), "must rise"),
    ((10e-15, 20e-15), (44e-12, 30e-12), "must grow"),
    ((10e-15, 20e-15), (30e-12, 30e-12), "must grow"),
    ((10e-15, 20e-15), (30e-12, math.nan), "not a finite number"),
    ((10e-15, math.inf), (30e-12, 44e-12), "not a finite number"),
])
def test_fit_needs_rising_loads_and_delays(loads, delays, message):
    print(f"fit_driver: loads {loads} F with delays {delays} s fail")
    with pytest.raises(NetlistPlaybackError, match=message):
        fit_driver(*loads, *delays, COEFFICIENTS)


COLUMNS = 1 + len(wave_vectors(SIZE, VECTORS))


def _write_waves(path, rows):
    names = ["time"] + wave_vectors(SIZE, VECTORS)
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(row) + "\n" for row in rows))


def test_missing_or_garbled_wave_file_fails(tmp_path):
    print("netlist_waves: a missing file, a line that is not numbers, a short file and a missing column fail")
    with pytest.raises(NetlistPlaybackError, match="wrote no waves"):
        netlist_waves(tmp_path, SIZE, VECTORS)
    _write_waves(tmp_path / "point0.txt", [["0"] * COLUMNS, ["1e-12"] + ["garbled"] * (COLUMNS - 1)])
    with pytest.raises(NetlistPlaybackError, match="not numbers"):
        netlist_waves(tmp_path, SIZE, VECTORS)
    _write_waves(tmp_path / "point0.txt", [["0"] * COLUMNS])
    with pytest.raises(NetlistPlaybackError, match="samples"):
        netlist_waves(tmp_path, SIZE, VECTORS)
    (tmp_path / "point0.txt").write_text(" ".join(["time"] + wave_vectors(SIZE)) + "\n0 " + "0 " * 20 + "\n")
    with pytest.raises(NetlistPlaybackError, match="wave columns"):
        netlist_waves(tmp_path, SIZE, VECTORS)


def test_wave_file_reads_back(tmp_path):
    print("netlist_waves: a well-formed file gives every bench and playback vector")
    _write_waves(tmp_path / "point0.txt", [["0"] * COLUMNS, ["1e-12"] + ["1.8"] * (COLUMNS - 1)])
    waves = netlist_waves(tmp_path, SIZE, VECTORS)
    assert set(vector.lower() for vector in VECTORS) <= set(waves)
    assert waves["time"][-1] == 1e-12


def test_crossing_needs_its_wave_and_one_edge():
    print("crossing: a missing wave, no edge and two edges fail; one edge is interpolated")
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    waves = {"time": times, "v(a)": numpy.array([0.0, 0.0, 1.8, 1.8, 0.0])}
    assert crossing(waves, "v(a)", 0.9, 1, 0.0, 4.0) == pytest.approx(1.5)
    with pytest.raises(NetlistPlaybackError, match="wrote no wave v\\(b\\)"):
        crossing(waves, "v(b)", 0.9, 1, 0.0, 4.0)
    with pytest.raises(NetlistPlaybackError, match="0 times"):
        crossing(waves, "v(a)", 0.9, 1, 2.0, 4.0)
    waves["v(a)"] = numpy.array([0.0, 1.8, 0.0, 1.8, 0.0])
    with pytest.raises(NetlistPlaybackError, match="2 times"):
        crossing(waves, "v(a)", 0.9, 1, 0.0, 4.0)


NETLIST = """* made-up compact netlist
.option scale=1e-06
.model taprow_nfet_w1 nmos
+ level=54 version=4.5
.subckt block IN OUT
+ VPWR VGND
MN1 OUT IN VGND VNB taprow_nfet_w1 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
MN2 OUT OTHER VGND VNB taprow_nfet_w1 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
MN3 OUT IN VGND VNB taprow_missing w=1 l=0.15
.ends block
"""


def test_device_lines_rename_nodes_and_keep_the_rest():
    print("device_lines: nodes are renamed, the rest of the line and its card are the netlist's")
    netlist = read_netlist(NETLIST)
    assert netlist.options == [".option scale=1e-06"]
    lines, cards = device_lines(netlist, "block", ["MN1"], {"IN": "Y", "OUT": "WLD"})
    assert lines == ["MN1 WLD Y VGND VNB taprow_nfet_w1 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58"]
    assert cards == ["taprow_nfet_w1"]
    assert netlist.cards["taprow_nfet_w1"].splitlines()[1] == "+ level=54 version=4.5"


@pytest.mark.parametrize("subckt, name, message", [
    ("block", "MN2", "touches OTHER"),
    ("block", "MN3", "card taprow_missing"),
    ("block", "MN9", "no transistor MN9"),
    ("other", "MN1", "no subcircuit other"),
])
def test_device_lines_fail_on_what_the_deck_lacks(subckt, name, message):
    print(f"device_lines: {name} of {subckt} fails")
    with pytest.raises(NetlistPlaybackError, match=message):
        device_lines(read_netlist(NETLIST), subckt, [name], {"IN": "Y", "OUT": "WLD"})


LINES = Lines(700.0, 1e-15, 0.23e-15, ((200.0, 0.25e-15), (700.0, 0.3e-15)), 2.5, 1.3e-15, 1.0e-15, 250.0)


def test_ladders_of_both_lines():
    print("ladders: the wordline starts with its contact and dummy pitch; the bitline's far cell keeps its wire C")
    wordline = LINES.wordline(8)
    assert wordline.units == 8 and wordline.start == ((200.0, 0.25e-15), (700.0, 0.3e-15))
    bitline = LINES.bitline(16)
    assert bitline.units == 15 and bitline.start == ((0.0, 1.0e-15),)
    assert bitline.c_total == pytest.approx(15 * 1.3e-15 + 1.0e-15, rel=1e-12)


def _capacitance(tmp_path, device: float):
    import json

    extraction, capacitance = tmp_path / "extraction.json", tmp_path / "capacitance.json"
    extraction.write_text(json.dumps({
        "lines": {"WL": {"r_per_unit_ohm": 700.0, "c_ground_per_unit_f": 2.3e-16}, "WL bare": {"r_end_ohm": 190.0, "c_end_f": 2.5e-16},
                  "BL": {"r_per_unit_ohm": 2.5, "r_end_ohm": 250.0}},
        "dummy_pitch": {"r_ohm": 700.0, "c_ground_f": 3e-16}}))
    capacitance.write_text(json.dumps({"lines": {
        "WL": {"corners": {"tt": {"c_loaded_per_unit_f": 1e-15}}},
        "BL": {"corners": {"tt": {"c_loaded_per_unit_f": 1.3e-15, "c_device_per_unit_f": device}}}}}))
    return extraction, capacitance


def test_read_lines(tmp_path):
    print("read_lines: the bitline's own cell C is its loaded C less its device C")
    lines = read_lines("tt", *_capacitance(tmp_path, 0.3e-15))
    assert lines.bl_cell_c == pytest.approx(1.0e-15) and lines.wl_start == ((190.0, 2.5e-16), (700.0, 3e-16))
    with pytest.raises(NetlistPlaybackError, match="device C .* is not below its loaded C"):
        read_lines("tt", *_capacitance(tmp_path, 1.3e-15))
    with pytest.raises(NetlistPlaybackError, match="lines BL corners tt c_device_per_unit_f is missing or not a positive number: 0.0"):
        read_lines("tt", *_capacitance(tmp_path, 0.0))


def test_bitline_must_be_read_at_its_far_row():
    print("check_bitline: a read of any row but the far one fails before ngspice starts")
    with pytest.raises(NetlistPlaybackError, match="the read row is 14, and the bitline's ladder runs from the far row 15"):
        check_bitline(read_netlist(NETLIST), LINES, 16, 14, 0)

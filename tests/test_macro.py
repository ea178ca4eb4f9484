"""Macro block templates and netlist renderer."""

import json
import re
from pathlib import Path

import pytest

from taprow.macro.layout import line_load, stored_pattern, tap_layout
from taprow.macro.netlist import (BLOCK_DIR, MacroError, Size, count_transistors, fet, read_wire, render,
                                  render_block, write)

CASES = Path(__file__).parent / "cases" / "macro"
EXTRACTION = CASES / "extraction.json"
CAPACITANCE = CASES / "capacitance.json"
TILE = Path(__file__).resolve().parents[1] / "spice" / "tile"

_DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")


def _subcircuit(text: str, name: str) -> list:
    # lines of one subcircuit, with continuation lines joined
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    start = joined.index(next(line for line in joined if line.lower().startswith(f".subckt {name.lower()} ")))
    end = joined.index(f".ends {name}", start)
    return joined[start:end + 1]


def _devices(lines) -> dict:
    found = {}
    for line in lines:
        match = _DEVICE.match(line)
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            parameters = dict(item.split("=") for item in rest.split())
            found[name] = (drain, gate, source, body, model, {key: float(value) for key, value in parameters.items()})
    return found


@pytest.fixture(scope="module")
def r16():
    return render(16, 4, EXTRACTION)


@pytest.fixture(scope="module")
def r24():
    return render(24, 4, EXTRACTION)


@pytest.mark.parametrize("rows, width, message", [
    (15, 4, "15 rows is outside the macro's range of 16 to 256"),
    (257, 4, "257 rows is outside the macro's range of 16 to 256"),
    (16, 3, "3 columns is outside the macro's range of 4 to 16"),
    (16, 17, "17 columns is outside the macro's range of 4 to 16"),
    (24.0, 4, "the row count must be a whole number"),
])
def test_size_outside_the_range_fails(rows, width, message):
    print(f"macro: R {rows}, W {width} must fail")
    with pytest.raises(MacroError, match=message):
        render(rows, width, EXTRACTION)


def test_range_ends_render():
    print("macro: R 16 with W 16 and R 256 with W 4 render")
    assert Size(16, 16).address_bits == 4
    assert Size(256, 4).address_bits == 8


def test_24_rows(r24):
    print("macro: R 24 gives 5 address bits, 24 row gates, 8 PA and 4 PB lines")
    driver = _subcircuit(r24.text, "wordline_driver")
    ports = driver[0].split()[2:]
    assert [port for port in ports if re.fullmatch(r"AT\d+", port)] == [f"AT{bit}" for bit in range(5)]
    assert len({int(name[4:].split("_")[0]) for name in _devices(driver) if re.fullmatch(r"Mrow\d+_n4", name)}) == 24
    drivers = sorted(name[1:-len("_driver_n")] for name in _devices(driver) if name.endswith("_driver_n"))
    assert [name for name in drivers if name.startswith("PA")] == sorted(f"PA{line}" for line in range(8))
    assert [name for name in drivers if name.startswith("PB")] == sorted(f"PB{line}" for line in range(4))
    assert len(_subcircuit(r24.text, "taprow_r24_w4")[0].split()) == 2 + 1 + 5 + 4 + 4 + 4


def _decode(netlist) -> dict:
    """The rows that each address code selects, read from the rendered gates and taps."""
    driver = _subcircuit(netlist.text, "wordline_driver")
    devices = _devices(driver)
    resistors = {line.split()[0]: line.split()[1:3] for line in driver if line.startswith("R")}

    # find the latch outputs that each predecode gate decodes
    decoded = {}
    for name, (drain, gate, *_rest) in devices.items():
        matched = re.fullmatch(r"M(P[AB]\d+)_gate_n\d+", name)
        if matched:
            decoded.setdefault(matched.group(1), []).append(gate)

    # follow each row gate input back through its tap to a line
    rows = {}
    for name, (drain, gate, *_rest) in devices.items():
        matched = re.fullmatch(r"Mrow(\d+)_n([12])", name)
        if matched:
            row = int(matched.group(1))
            taps = [nodes[0] for resistor, nodes in resistors.items()
                    if resistor.endswith("_tap") and nodes[1] == gate]
            assert len(taps) == 1, f"row {row} input {gate} has {len(taps)} taps"
            rows.setdefault(row, []).append(taps[0].rsplit("_", 1)[0])

    # evaluate every code of the address width
    bits = netlist.size.address_bits
    selected = {}
    for code in range(1 << bits):
        level = {f"AT{bit}": code >> bit & 1 for bit in range(bits)}
        level.update({f"AC{bit}": 1 - (code >> bit & 1) for bit in range(bits)})
        high = {line for line, inputs in decoded.items() if all(level[net] for net in inputs)}
        selected[code] = [row for row, lines in sorted(rows.items()) if all(line in high for line in lines)]
    return selected


def test_address_of_r_or_more_selects_no_row(r24):
    print("macro: at R 24 each code below 24 selects its own row and codes 24 to 31 select none")
    selected = _decode(r24)
    for code in range(24):
        assert selected[code] == [code]
    for code in range(24, 32):
        assert selected[code] == []


def _tap_rows(netlist) -> dict:
    counted = {}
    for line in _subcircuit(netlist.text, "wordline_driver"):
        matched = re.match(r"^R(P[AB]\d+)_(\d+)_tap ", line)
        if matched:
            counted.setdefault(matched.group(1), []).append(int(matched.group(2)))
    return counted


def test_taps_at_16_rows(r16):
    print("macro: at R 16 every PA and PB line has 4 taps; PA1 at rows 1, 5, 9, 13 and PB1 at rows 4 to 7")
    counted = _tap_rows(r16)
    assert sorted(counted) == sorted([f"PA{line}" for line in range(4)] + [f"PB{line}" for line in range(4)])
    assert all(len(rows) == 4 for rows in counted.values())
    assert counted["PA1"] == [1, 5, 9, 13]
    assert counted["PB1"] == [4, 5, 6, 7]


def test_taps_at_256_rows():
    print("macro: at R 256 every PA and PB line has 16 taps; PA3 every 16 rows from 3, PB15 at rows 240 to 255")
    counted = _tap_rows(render(256, 4, EXTRACTION))
    assert len(counted) == 32
    assert all(len(rows) == 16 for rows in counted.values())
    assert counted["PA3"] == list(range(3, 256, 16))
    assert counted["PB15"] == list(range(240, 256))


def test_slowest_row_at_200_rows():
    print("macro: at R 200 the slowest row is 191 on PB11, and the setup step is code 175 to 191")
    layout = tap_layout(200, line_load(CAPACITANCE, EXTRACTION))
    assert layout["slowest"]["row"] == 191
    assert layout["slowest"]["line"] == "PB11"
    assert layout["neighbour_codes"] == {"from": 175, "to": 191}
    assert len(layout["taps"]["PB11"]) == 16
    assert len(layout["taps"]["PB12"]) == 8


def test_stored_pattern_holds_both_words_at_the_layout_rows():
    print("macro: the stored pattern holds all zeros at the slowest row and all ones at the step's first code")
    layout = tap_layout(200, line_load(CAPACITANCE, EXTRACTION))
    pattern = stored_pattern(Size(200, 8), layout)
    assert pattern.all_zero_rows() == (191,)
    assert pattern.all_one_rows() == (175,)


def test_hand_count_of_transistors(r16):
    print("macro: R 16, W 4 holds 790 transistors by hand count, and no dummy cell")
    cells = 16 * 4 * 6
    row_gates = 16 * 8
    predecoder = 8 * (4 + 2)
    enable_chain = 2 * 2
    input_register = 2 * 2 + 4 + 2 + 4 * 12 + 4 * (16 + 4)
    precharge = 2 * 2 + 4 * 5
    sense = 4 * 2 * 2
    output_latch = 4 * (4 + 4 + 2 + 2)
    hand = cells + row_gates + predecoder + enable_chain + input_register + precharge + sense + output_latch
    assert hand == 790
    counted = count_transistors(r16.text)
    assert counted["taprow_r16_w4"] == hand
    assert counted["bitcell_column_first"] == counted["bitcell_column"] == 16 * 6
    assert counted["input_register"] == input_register
    assert counted["wordline_driver"] == row_gates + predecoder + enable_chain
    assert r16.transistors == hand


def test_every_transistor_has_area_and_perimeter(r16):
    print("macro: every transistor carries ad, as, pd and ps")
    devices = [line for line in r16.text.splitlines() if line.startswith("X") and "sky130_fd_pr__" in line]
    assert devices
    for line in devices:
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=[0-9.]+", line), line


def test_diffusion_rule_by_hand():
    print("macro: a contacted end gives 0.29 w and 2 (w + 0.29); a shared side 0.175 w and w + 0.35")
    line = fet("Mx", "d", "g", "s", "b", "n", 1.0, drain="end", source="shared")
    assert "ad=0.29 pd=2.58 as=0.175 ps=1.35" in line
    with pytest.raises(MacroError, match="unknown diffusion side"):
        fet("Mx", "d", "g", "s", "b", "n", 1.0, drain="middle")
    with pytest.raises(MacroError, match="polarity must be n or p"):
        fet("Mx", "d", "g", "s", "b", "x", 1.0)


def _tile_devices(name: str) -> dict:
    return _devices(_subcircuit((TILE / f"{name}.spice").read_text(), name))


def test_bitcell_matches_the_tile(r16):
    print("macro: each row's cell has the tile's six devices, sizes, area and perimeter")
    tile = _tile_devices("bitcell")
    column = _devices(_subcircuit(r16.text, "bitcell_column"))
    nets = {"BL": "BLC5", "BLB": "BLBC5", "WL": "WL_5", "Q": "Q5", "QB": "QB5", "VGND": "VGND", "VPWR": "VPWR"}
    for name, (drain, gate, source, body, model, parameters) in tile.items():
        row_name = f"Mcell5_{name[1:]}"
        assert column[row_name] == (nets[drain], nets[gate], nets[source], nets[body], model, parameters)


def test_row_gate_matches_the_slice(r16):
    print("macro: each row gate and wordline inverter has the slice's devices, sizes, area and perimeter")
    slice_devices = _tile_devices("driver_slice")
    driver = _devices(_subcircuit(r16.text, "wordline_driver"))
    nets = {"PA": "PAG3", "PB": "PBG3", "EN": "ENG3", "Y": "Y3", "N1": "N1_3", "N2": "N2_3", "WL": "WLD3",
            "VGND": "VGND", "VPWR": "VPWR"}
    bodies = {"VGND": "VNB", "VPWR": "VPB"}
    for name, (drain, gate, source, body, model, parameters) in slice_devices.items():
        row_name = f"Mrow3_{name.lower()}"
        assert driver[row_name] == (nets[drain], nets[gate], nets[source], bodies[body], model, parameters)


def test_wire_values_come_from_the_extraction(r16):
    print("macro: segment R and C, couplings and the dummy pitch are the extracted values")
    result = json.loads(EXTRACTION.read_text())
    lines, couplings = result["lines"], result["couplings"]
    first = _subcircuit(r16.text, "bitcell_column_first")
    other = _subcircuit(r16.text, "bitcell_column")

    def value(body, name):
        return float(next(line.split()[3] for line in body if line.split()[0] == name))

    assert value(other, "Rwl7") == pytest.approx(lines["WL"]["r_per_unit_ohm"], rel=1e-5)
    assert value(other, "Cwl7") == pytest.approx(lines["WL"]["c_ground_per_unit_f"], rel=1e-5, abs=0)
    assert value(first, "Rdummy7") == pytest.approx(result["dummy_pitch"]["r_ohm"], rel=1e-5)
    assert value(first, "Cdummy7") == pytest.approx(result["dummy_pitch"]["c_ground_f"], rel=1e-5, abs=0)
    assert value(other, "Cbl7") == pytest.approx(lines["BL"]["c_ground_per_unit_f"], rel=1e-5, abs=0)
    assert value(other, "Rbl7_contact") == pytest.approx(lines["BL"]["r_end_ohm"], rel=1e-5)
    assert value(other, "Cblb7_next") == pytest.approx(couplings["BLB-BL right"]["per_unit_f"], rel=1e-5, abs=0)
    assert value(first, "Cdummy7_bl") == pytest.approx(couplings["BLB-BL left"]["per_unit_f"], rel=1e-5, abs=0)
    driver = _subcircuit(r16.text, "wordline_driver")
    assert value(driver, "Cen7_enr") == pytest.approx(couplings["EN-ENR"]["per_unit_f"], rel=1e-5, abs=0)
    assert value(driver, "CPA3_7") == pytest.approx(lines["predecode tapped"]["c_ground_per_unit_f"],
                                                    rel=1e-5, abs=0)
    assert value(driver, "CPA2_7") == pytest.approx(lines["predecode passing"]["c_ground_per_unit_f"],
                                                    rel=1e-5, abs=0)
    assert value(driver, "CPA2_PA3_7") == pytest.approx(couplings["tapped left"]["per_unit_f"], rel=1e-5, abs=0)
    assert value(driver, "CPA3_PB0_7") == pytest.approx(couplings["tapped right"]["per_unit_f"], rel=1e-5, abs=0)
    assert value(driver, "CPA0_PA1_7") == pytest.approx(couplings["passing right"]["per_unit_f"], rel=1e-5, abs=0)


def test_edge_columns_couple_to_the_dummy_lines(r16):
    print("macro: column 0's BL couples to the near dummy lines and the last BLB to the far ones, every row")
    top = _subcircuit(r16.text, "taprow_r16_w4")
    last = next(line for line in top if line.startswith("Xcolumn3 "))
    nodes = last.split()[1:-1]
    assert nodes[3 * 16:4 * 16] == ["VPWR"] * 16
    inner = next(line for line in top if line.startswith("Xcolumn1 ")).split()[1:-1]
    assert inner[3 * 16:4 * 16] == [f"BL2_{row}" for row in range(16)]
    first = _subcircuit(r16.text, "bitcell_column_first")
    assert sum(1 for line in first if re.match(r"^Cdummy\d+_bl BL_\d+ VPWR ", line)) == 16
    assert next(line for line in top if line.startswith("Xcolumn0 ")).split()[-1] == "bitcell_column_first"


def _edited(tmp_path, change) -> Path:
    result = json.loads(EXTRACTION.read_text())
    change(result)
    path = tmp_path / "extraction.json"
    path.write_text(json.dumps(result))
    return path


def test_missing_extraction_fails(tmp_path):
    print("macro: a missing extraction result fails")
    with pytest.raises(MacroError, match="missing; run make wire first"):
        render(16, 4, tmp_path / "none.json")


def test_extraction_without_couplings_fails(tmp_path):
    print("macro: an extraction result without its coupling values, or without one of them, fails")
    with pytest.raises(MacroError, match="has no coupling values"):
        render(16, 4, _edited(tmp_path, lambda result: result.pop("couplings")))
    with pytest.raises(MacroError, match="has no coupling BLB-BL right"):
        render(16, 4, _edited(tmp_path, lambda result: result["couplings"].pop("BLB-BL right")))
    with pytest.raises(MacroError, match="coupling tapped left per_unit_f is not a number"):
        render(16, 4, _edited(tmp_path, lambda result: result["couplings"]["tapped left"].update(per_unit_f=None)))


@pytest.mark.parametrize("change, message", [
    (lambda result: result["lines"].pop("EN"), "has no line EN"),
    (lambda result: result["lines"]["BL"].pop("c_ground_per_unit_f"), "line BL c_ground_per_unit_f"),
    (lambda result: result["lines"]["WL"].update(r_per_unit_ohm=-1.0), "must be positive"),
    (lambda result: result["lines"]["EN"].update(r_end_kind="once a line"), "stands for 'once a line'"),
    (lambda result: result.pop("dummy_pitch"), "has no dummy pitch"),
])
def test_extraction_missing_a_value_fails(tmp_path, change, message):
    print(f"macro: an extraction result that {message} fails")
    with pytest.raises(MacroError, match=message):
        read_wire(_edited(tmp_path, change))


def test_garbled_extraction_fails(tmp_path):
    print("macro: an extraction result that is not JSON fails")
    path = tmp_path / "extraction.json"
    path.write_text('{"lines": ')
    with pytest.raises(MacroError, match="is not JSON"):
        read_wire(path)


def test_block_field_missing_fails():
    print("macro: a block rendered without one of its fields fails")
    with pytest.raises(MacroError, match="the template field columns is missing"):
        render_block("sense_stage")
    with pytest.raises(MacroError, match="the template reads no field rows"):
        render_block("sense_stage", columns=4, rows=16)
    with pytest.raises(MacroError, match="unknown block"):
        render_block("column_mux", columns=4)


def test_one_template_a_block():
    print("macro: spice/blocks holds one subcircuit a file for each of the six blocks")
    names = sorted(path.stem for path in BLOCK_DIR.glob("*.sp"))
    assert names == sorted(["input_register", "wordline_driver", "bitcell_column", "precharge", "sense_stage",
                            "output_latch"])
    for path in BLOCK_DIR.glob("*.sp"):
        text = path.read_text()
        assert text.count(".subckt ") == 1 and text.count(".ends ") == 1, path


def test_count_refuses_a_broken_netlist():
    print("macro: the transistor count fails on an unknown subcircuit, a missing .ends or a stray continuation")
    with pytest.raises(MacroError, match="instantiates nothing_here"):
        count_transistors(".subckt top a\nX1 a nothing_here\n.ends top\n")
    with pytest.raises(MacroError, match="has no .ends"):
        count_transistors(".subckt top a\n")
    with pytest.raises(MacroError, match="continuation line opens"):
        count_transistors("+ a b\n")


def test_write_replaces_the_netlist_whole(tmp_path, r16):
    print("macro: the netlist is written as NAME.sp")
    path = write(r16, tmp_path)
    assert path == tmp_path / "taprow_r16_w4.sp"
    assert path.read_text() == r16.text
    assert not list(tmp_path.glob("*.part"))

"""Extraction report."""

import copy
import json

import pytest

from taprow.wire import report
from taprow.wire.report import ReportError, elmore, format_report, predecode_count, read_json, write_report


def _extracted(family: str, net: str, pitch: float, r_per_unit: float, c_ground: float, couplings=(),
               leaves_out=()) -> dict:
    """One line of the extraction with stand-in fit values."""
    return {"family": family, "net": net, "pitch_um": pitch, "couplings": list(couplings),
            "c_ground_leaves_out": list(leaves_out),
            "r_per_unit_ohm": r_per_unit, "r_end_ohm": 190.0, "r_residual_ratio": 1e-6,
            "r_per_um_ohm": r_per_unit / pitch, "r_end_kind": "once a line", "r_end_about": "driver contact",
            "c_ground_per_unit_f": c_ground, "c_end_f": 0.27e-15, "c_residual_ratio": 2e-5,
            "c_ground_per_um_f": c_ground / pitch, "c_end_kind": "once a line", "c_end_about": "ends of the strip"}


def _coupling(family: str, nets: list, about: str, per_unit: float, pitch: float = 4.5) -> dict:
    return {"family": family, "nets": nets, "about": about, "per_unit_f": per_unit, "end_f": 0.0,
            "residual_ratio": 0.0, "per_um_f": per_unit / pitch}


def _loaded(load: str, r_per_unit: float, c_ground: float, c_coupling: float, devices: dict) -> dict:
    """One line of the capacitance result, with the device C of each corner in fF."""
    corners = {name: {"c_device_per_unit_f": device * 1e-15,
                      "c_loaded_per_unit_f": c_ground + c_coupling + device * 1e-15}
               for name, device in devices.items()}
    return {"load": load, "swing": "0 V to VDD", "r_per_unit_ohm": r_per_unit, "c_ground_per_unit_f": c_ground,
            "c_coupling_per_unit_f": c_coupling, "corners": corners}


# Compare farads and seconds with abs=0, because pytest.approx also allows 1e-12 absolute, which would
# pass any value of the report.

# Stand-in values are simple and unequal, so that a swapped or dropped term changes every hand total.
EXTRACTION = {
    "command": "taprow wire extract", "magic": "8.3.629",
    "commit": {"head": "0123456789abcdef", "work_tree_changed": False},
    "lines": {
        "WL": _extracted("row", "WL", 2.19, 700.0, 0.25e-15),
        "BL": _extracted("column3", "BL_1", 4.5, 2.5, 0.7e-15, ["BLB-BL left", "BL-BLB"], ["BLB_0", "BLB_1"]),
        "predecode tapped": _extracted("tapped", "P", 4.5, 2.2, 0.4e-15, ["tapped left", "tapped right"],
                                       ["P_LEFT", "P_RIGHT"]),
        "predecode passing": _extracted("passing", "P", 4.5, 2.3, 0.1e-15, ["passing left", "passing right"],
                                        ["P_LEFT", "P_RIGHT"]),
    },
    "couplings": {
        "BL-BLB": _coupling("column3", ["BL_1", "BLB_1"], "BL to BLB of the middle column", 0.01e-15),
        "BLB-BL left": _coupling("column3", ["BLB_0", "BL_1"], "BLB of the left column to BL of the middle column",
                                 0.24e-15),
        "tapped left": _coupling("tapped", ["P_LEFT", "P"], "tapped line to its left neighbour", 0.3e-15),
        "tapped right": _coupling("tapped", ["P", "P_RIGHT"], "tapped line to its right neighbour", 0.2e-15),
        "passing left": _coupling("passing", ["P_LEFT", "P"], "passing line to its left neighbour", 0.25e-15),
        "passing right": _coupling("passing", ["P", "P_RIGHT"], "passing line to its right neighbour", 0.35e-15),
    },
    "dummy_pitch": {"about": "dummy pitch before column 0", "r_ohm": 703.7, "c_ground_f": 0.31e-15},
}
CAPACITANCE = {
    "command": "taprow wire loaded", "commit": {"head": "0123456789abcdef", "work_tree_changed": True},
    "corners": {"tt": {}, "ss": {}},
    "lines": {
        "WL": _loaded("two access gates", 700.0, 0.25e-15, 0.0, {"tt": 0.75, "ss": 0.74}),
        "BL": _loaded("one access drain", 2.5, 0.7e-15, 0.25e-15, {"tt": 0.35, "ss": 0.38}),
        "predecode tapped": _loaded("one row gate input, reported apart as a tap", 2.2, 0.4e-15, 0.5e-15,
                                    {"tt": 0.0, "ss": 0.0}),
        "predecode passing": _loaded("none", 2.3, 0.1e-15, 0.6e-15, {"tt": 0.0, "ss": 0.0}),
    },
    "taps": {"about": "device C of the row gate input that one predecode tap feeds",
             "lines": {"PA": {"swing": "0 V to VDD, PB and EN at 0 V, unselected row",
                              "corners": {"tt": {"c_device_f": 2.0e-15}, "ss": {"c_device_f": 2.2e-15}}},
                       "PB": {"swing": "0 V to VDD, PA and EN at 0 V, unselected row",
                              "corners": {"tt": {"c_device_f": 1.5e-15}, "ss": {"c_device_f": 1.7e-15}}}}},
}

# Hand count at tt, in fF. A tapped row is 0.4 ground + 0.3 + 0.2 couplings = 0.9 plus the tap's device C
# (PA 2.0, PB 1.5), and a passing row is 0.1 ground + 0.25 + 0.35 couplings = 0.7.
#   R 16:  4 lines a half, 4 taps and 12 passing rows a line
#          PA 4 x 2.9 + 12 x 0.7 = 11.6 + 8.4 = 20.0, PB 4 x 2.4 + 12 x 0.7 = 9.6 + 8.4 = 18.0
#   R 256: 16 lines a half, 16 taps and 240 passing rows a line
#          PA 16 x 2.9 + 240 x 0.7 = 46.4 + 168.0 = 214.4, PB 16 x 2.4 + 240 x 0.7 = 38.4 + 168.0 = 206.4
HAND_COUNT = {
    (16, "PA"): (4, 4, 12, 2.0, 20.0),
    (16, "PB"): (4, 4, 12, 1.5, 18.0),
    (256, "PA"): (16, 16, 240, 2.0, 214.4),
    (256, "PB"): (16, 16, 240, 1.5, 206.4),
}


def test_report_gives_every_value_and_the_commits():
    print("wire report: every table carries the stand-in values, and the header names both commits")
    text = format_report(EXTRACTION, CAPACITANCE)
    print(text)
    assert "| WL | bitcell_row_K | WL | 2.19 | 700 | 190 |" in text
    assert "| WL | bitcell_row_K | 0.2500 | 0.2700 |" in text
    assert "| BL | bitcell_column3_K | 0.7000 | 0.2700 | 2.0e-05 | 155.6 | BLB_0, BLB_1 |" in text
    assert "| 0.7500 | 0.7400 | 1.0000 | 0.9900 |" in text
    assert "| BL | one access drain | 0 V to VDD | 0.7000 | 0.2500 | 0.3500 | 0.3800 | 1.3000 | 1.3300 |" in text
    assert "| dummy pitch before column 0 | 703.7 | 0.3100 |" in text
    assert "0123456789 with uncommitted changes" in text
    assert "Magic 8.3.629 at commit 0123456789," in text
    assert "| BL-BLB | BL_1 and BLB_1 | BL to BLB of the middle column | bitcell_column3_K | 10 |" in text
    assert "| PA | 0 V to VDD, PB and EN at 0 V, unselected row | 2.0000 | 2.2000 |" in text


def test_header_names_the_command():
    print("wire report: the header names the command that format_report and write_report are given")
    command = "taprow wire report --out build/check.md"
    header = format_report(EXTRACTION, CAPACITANCE, command).splitlines()[2]
    assert header.startswith(f"`{command}` wrote this report from `build/wire/extraction.json`")
    default = format_report(EXTRACTION, CAPACITANCE).splitlines()[2]
    assert default.startswith("`taprow wire report` wrote this report")


def test_write_report_names_the_command(tmp_path):
    print("wire report: write_report passes its command to the header")
    (tmp_path / "extraction.json").write_text(json.dumps(EXTRACTION))
    (tmp_path / "capacitance.json").write_text(json.dumps(CAPACITANCE))
    out = write_report(tmp_path / "extraction.json", tmp_path / "capacitance.json", tmp_path / "report.md",
                       "make wire")
    assert out.read_text().splitlines()[2].startswith("`make wire` wrote this report")


@pytest.mark.parametrize("rows", [16, 256])
def test_predecode_count_by_hand(rows):
    print(f"wire report: predecode hand count at R {rows} against totals added by hand")
    counted = predecode_count(CAPACITANCE, rows, "tt")
    assert [entry["half"] for entry in counted] == ["PA", "PB"]
    for entry in counted:
        lines, taps, passing, device, total = HAND_COUNT[(rows, entry["half"])]
        print(f"  {entry['half']}: {entry['lines']} lines, {entry['taps']} taps, {entry['passing']} passing rows, "
              f"{entry['total_f'] * 1e15:.4f} fF, by hand {total} fF")
        assert entry["rows"] == rows
        assert (entry["lines"], entry["taps"], entry["passing"]) == (lines, taps, passing)
        assert entry["tap_device_f"] == pytest.approx(device * 1e-15, rel=1e-9, abs=0)
        assert entry["total_f"] == pytest.approx(total * 1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("layout", [
    {"PA": [[0, 2], [1, 3, 5, 7]], "PB": [[0, 1, 2, 3, 5, 7]]},
    {"PA": [[1, 3, 5, 7], [0, 2]], "PB": [[0, 1, 2, 3, 5, 7]]},
])
def test_predecode_count_takes_the_most_tapped_line(monkeypatch, layout):
    # A stand-in tap layout whose PA lines carry 2 and 4 taps, given in both orders.
    print(f"wire report: PA lines with {[len(rows) for rows in layout['PA']]} taps, the line of 4 counted")
    monkeypatch.setattr(report, "taps", lambda rows: layout)
    counted = {entry["half"]: entry for entry in predecode_count(CAPACITANCE, 16, "tt")}
    assert (counted["PA"]["lines"], counted["PA"]["taps"], counted["PA"]["passing"]) == (2, 4, 12)
    assert (counted["PB"]["lines"], counted["PB"]["taps"], counted["PB"]["passing"]) == (1, 6, 10)


def test_report_gives_the_predecode_count():
    print("wire report: the predecode table gives the hand totals at tt")
    text = format_report(EXTRACTION, CAPACITANCE)
    for (rows, half), (lines, taps, passing, device, total) in HAND_COUNT.items():
        assert f"| {rows} | {half} | {lines} | {taps} | {passing} | {device:.4f} | {total:.1f} |" in text


def test_elmore_by_hand():
    print("wire report: Elmore delay of a 256-row BL at tt, coupling counted once and not at all")

    # R = 256 x 2.5 = 640 ohm, C once = 256 x 1.3 fF = 332.8 fF, C without = 256 x 1.05 fF = 268.8 fF
    figure = elmore(CAPACITANCE, 256, "tt")
    print(f"  R {figure['r_ohm']:.1f} ohm, C {figure['c_once_f'] * 1e15:.1f} and {figure['c_without_f'] * 1e15:.1f} "
          f"fF, delay {figure['delay_once_s'] * 1e12:.3f} and {figure['delay_without_s'] * 1e12:.3f} ps")
    assert (figure["line"], figure["rows"], figure["corner"]) == ("BL", 256, "tt")
    assert figure["r_ohm"] == pytest.approx(640.0, rel=1e-9, abs=0)
    assert figure["c_once_f"] == pytest.approx(332.8e-15, rel=1e-9, abs=0)
    assert figure["c_without_f"] == pytest.approx(268.8e-15, rel=1e-9, abs=0)
    assert figure["delay_once_s"] == pytest.approx(106.496e-12, rel=1e-9, abs=0)
    assert figure["delay_without_s"] == pytest.approx(86.016e-12, rel=1e-9, abs=0)

    # check the table
    text = format_report(EXTRACTION, CAPACITANCE)
    assert "| once | 640.0 | 332.8 | 106.5 |" in text
    assert "| not at all | 640.0 | 268.8 | 86.0 |" in text


def test_missing_tt_corner_fails():
    print("wire report: capacitance results without tt fail, because the Elmore figure and the count use it")
    capacitance = copy.deepcopy(CAPACITANCE)
    del capacitance["corners"]["tt"]
    for line in capacitance["lines"].values():
        del line["corners"]["tt"]
    for tap in capacitance["taps"]["lines"].values():
        del tap["corners"]["tt"]
    with pytest.raises(ReportError, match="the capacitance results lack corner tt"):
        format_report(EXTRACTION, capacitance)


def test_lines_must_agree():
    print("wire report: extraction and capacitance must give the same lines")
    capacitance = copy.deepcopy(CAPACITANCE)
    capacitance["lines"]["BLB"] = capacitance["lines"]["BL"]
    with pytest.raises(ReportError, match="extraction has lines"):
        format_report(EXTRACTION, capacitance)


@pytest.mark.parametrize("section", ["couplings", "dummy_pitch"])
def test_missing_extraction_section_fails(section):
    print(f"wire report: an extraction without {section} fails")
    with pytest.raises(ReportError, match=section):
        format_report({key: value for key, value in EXTRACTION.items() if key != section}, CAPACITANCE)


def test_missing_taps_fails():
    print("wire report: capacitance results without the taps section fail")
    with pytest.raises(ReportError, match="taps"):
        format_report(EXTRACTION, {key: value for key, value in CAPACITANCE.items() if key != "taps"})


def test_missing_or_garbled_result_fails(tmp_path):
    print("wire report: a missing or garbled result file fails and writes no report")
    with pytest.raises(ReportError, match="missing"):
        read_json(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(ReportError, match="not JSON"):
        write_report(tmp_path / "garbled.json", tmp_path / "garbled.json", tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


def test_line_without_a_listed_corner_fails():
    print("wire report: a line whose loaded C lacks the ss corner that the results list")
    capacitance = json.loads(json.dumps(CAPACITANCE))
    line = next(iter(capacitance["lines"].values()))
    del line["corners"]["ss"]
    with pytest.raises(ReportError, match="the results lack 'ss'"):
        format_report(EXTRACTION, capacitance)

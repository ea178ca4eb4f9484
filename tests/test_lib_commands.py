"""taprow lib commands."""

from argparse import Namespace
from pathlib import Path

import pytest

from taprow.checks.readers import check_liberty
from taprow.cli import main
from taprow.liberty.model import difference
from taprow.liberty.operations import arcs, subset
from taprow.liberty.reader import read

ROOT = Path(__file__).resolve().parent.parent
TT = str(ROOT / "lib" / "kit_cells_tt.lib")
SS = str(ROOT / "lib" / "kit_cells_ss.lib")
INV = "sky130_fd_sc_hd__inv_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


def run(*words) -> int:
    print("  taprow " + " ".join(words))
    return main(list(words))


def test_parse_prints_the_arcs(capsys):
    print("lib commands: parse prints cells, arcs and tables")
    assert run("lib", "parse", TT, "--arcs") == 0
    text = capsys.readouterr().out
    assert "7 cells, 16 timing arcs, 51 tables" in text
    assert f"{FLOP} D related_pin=CLK timing_type=setup_rising" in text


def test_subset_merge_and_edit_write_readable_files(tmp_path):
    print("lib commands: subset, merge, edit and write make files that OpenSTA and Yosys read")
    inverter, flop = tmp_path / "inv.lib", tmp_path / "flop.lib"
    assert run("lib", "subset", TT, "--cells", INV, "--out", str(inverter)) == 0
    assert run("lib", "subset", TT, "--cells", FLOP, "--out", str(flop)) == 0
    merged = tmp_path / "merged.lib"
    assert run("lib", "merge", str(inverter), str(flop), "--out", str(merged)) == 0
    assert difference(read(merged), subset(read(TT), [INV, FLOP])) is None
    assert arcs(read(merged)) == arcs(read(inverter)) + arcs(read(flop))
    edited = tmp_path / "edited.lib"
    assert run("lib", "edit", str(merged), "--out", str(edited),
               "--set", f"cell({INV})/pin(Y)/timing[related_pin=A]/sdf_cond=\"A\"",
               "--set", f"cell({INV})/pin(A)/capacitance=0.0025",
               "--remove", f"cell({FLOP})/pin(D)/timing[timing_type=hold_rising]") == 0
    rewritten = tmp_path / "rewritten.lib"
    assert run("lib", "write", TT, "--out", str(rewritten)) == 0
    for path in (inverter, flop, merged, edited, rewritten):
        check_liberty(path)
    assert read(edited).child("cell", INV).child("pin", "A").get("capacitance") == 0.0025
    assert sum(arcs(read(edited)).values()) == sum(arcs(read(merged)).values()) - 1
    assert merged.read_text().startswith("/* Written by taprow with the command 'taprow lib merge ")


def test_edit_put_from_a_fragment(tmp_path):
    print("lib commands: --put replaces a pin from a fragment file")
    fragment = tmp_path / "pin.lib"
    fragment.write_text('pin ("A") {\n  direction : input;\n  capacitance : 0.003;\n}\n')
    out = tmp_path / "put.lib"
    assert run("lib", "edit", TT, "--out", str(out), "--put", f"cell({INV})={fragment}") == 0
    assert read(out).child("cell", INV).child("pin", "A").get("capacitance") == 0.003


FAILURES = [
    ("merge of unequal headers", ["lib", "merge", TT, SS], "headers of"),
    ("subset of an unknown cell", ["lib", "subset", TT, "--cells", "sky130_fd_sc_hd__xor9_1"], "has no cell"),
    ("edit on a missing pin", ["lib", "edit", TT, "--set", f"cell({INV})/pin(Q)/capacitance=1"], "matches no group"),
    ("edit with no operation", ["lib", "edit", TT], "at least one"),
    ("edit that breaks a table", ["lib", "edit", TT, "--remove", "lu_table_template(delay_inv_1_A)"], "not defined"),
    ("write of a garbled file", ["lib", "write", "GARBLED"], "syntax error"),
    ("set on a plain step after a pattern", ["lib", "edit", TT, "--set", f"cell({FLOP})/pin(*)/timing/sdf_cond=\"D\""],
     "timing matches 2 groups under pin(D)"),
    ("remove of a plain step after a pattern", ["lib", "edit", TT, "--remove", f"cell({FLOP})/pin(*)/timing"],
     "timing matches 2 groups under pin(D)"),
    ("edit that removes a pin in use", ["lib", "edit", TT, "--remove", f"cell({INV})/pin(A)"],
     f"cell({INV})/pin(Y): function '!A' names A, which cell {INV} does not have"),
]


@pytest.mark.parametrize("what, words, message", FAILURES, ids=[failure[0] for failure in FAILURES])
def test_failure_writes_nothing(tmp_path, capsys, what, words, message):
    print(f"lib commands: {what} fails, and an existing output stays byte for byte")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("g") {\n  time_unit : : "1ns";\n}\n')
    words = [str(garbled) if word == "GARBLED" else word for word in words]
    out = tmp_path / "out.lib"
    out.write_text("existing output\n")
    assert run(*words, "--out", str(out)) == 1
    assert message in capsys.readouterr().err
    assert out.read_text() == "existing output\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["garbled.lib", "out.lib"]


def test_pattern_step_takes_every_timing_group_of_the_flop(tmp_path):
    print("lib commands: pin(*)/timing[*] sets and removes the four timing groups of the flop")
    flop = read(TT).child("cell", FLOP)
    assert [len(pin.children("timing")) for pin in flop.children("pin")] == [1, 2, 1]
    out = tmp_path / "out.lib"
    assert run("lib", "edit", TT, "--out", str(out), "--set", f'cell({FLOP})/pin(*)/timing[*]/sdf_cond="D"') == 0
    timings = [timing for pin in read(out).child("cell", FLOP).children("pin") for timing in pin.children("timing")]
    assert [timing.get("sdf_cond") for timing in timings] == ["D", "D", "D", "D"]
    assert run("lib", "edit", TT, "--out", str(out), "--remove", f"cell({FLOP})/pin(*)/timing[*]") == 0
    assert sum(arcs(read(out)).values()) == sum(arcs(read(TT)).values()) - 4


def test_removing_a_pin_nothing_names_is_written(tmp_path):
    print("lib commands: the output pin Y of the inverter is named by no function, so removing it writes")
    out = tmp_path / "out.lib"
    assert run("lib", "edit", TT, "--out", str(out), "--remove", f"cell({INV})/pin(Y)") == 0
    assert [pin.name for pin in read(out).child("cell", INV).children("pin")] == ["A"]


def test_lookup_command(capsys):
    print("lib commands: lookup prints one interpolated value")
    assert run("lib", "lookup", TT, "--cell", INV, "--pin", "Y", "--related-pin", "A", "--table", "cell_rise",
               "--at", "input_net_transition=0.3", "total_output_net_capacitance=0.02") == 0
    assert "cell_rise sky130_fd_sc_hd__inv_1 A to Y" in capsys.readouterr().out
    assert run("lib", "lookup", TT, "--cell", INV, "--pin", "Y", "--related-pin", "A", "--table", "cell_rise",
               "--at", "input_net_transition=fast") == 1


def test_roundtrip_command(tmp_path, capsys):
    print("lib commands: roundtrip passes on the samples and fails on a broken file")
    assert run("lib", "roundtrip", TT, SS, "--workers", "2") == 0
    assert "2 of 2 files the same" in capsys.readouterr().out
    broken = tmp_path / "broken.lib"
    broken.write_text('library ("b") {\n  time_unit : "1ns";\n}\n')
    assert run("lib", "roundtrip", TT, str(broken), "--workers", "1") == 1
    assert "1 of 2 files the same" in capsys.readouterr().out


def test_roundtrip_report_names_the_command_and_the_files(tmp_path, capsys):
    print("lib commands: roundtrip --report writes a table of the files and names its command")
    report = tmp_path / "report.md"
    assert run("lib", "roundtrip", TT, SS, "--workers", "2", "--report", str(report)) == 0
    text = report.read_text()
    assert f"`taprow lib roundtrip {TT} {SS} --workers 2 --report {report}`" in text
    assert "| `kit_cells_tt.lib` | 7 | 16 |" in text and "| `kit_cells_ss.lib` | 7 | 16 |" in text
    assert "at commit " in text or "outside a git tree" in text
    assert "Result: 2 of 2 files the same" in text


@pytest.mark.parametrize("words, message", [
    (["--kit-corners", "nokit"], "unknown corner 'nokit'; taprow knows tt, ss, ff"),
    ([TT, TT], "given one file twice"),
    ([], "needs Liberty files"),
])
def test_roundtrip_of_bad_inputs_fails(capsys, words, message):
    print(f"lib commands: roundtrip {' '.join(words)} fails")
    assert run("lib", "roundtrip", *words) == 1
    assert message in capsys.readouterr().err


def test_kit_corners_name_their_own_files():
    print("lib commands: --kit-corners ss ff takes the kit's ss and ff Liberty files, in that order")
    from taprow.corners import corner
    from taprow.liberty.commands import _kit_paths

    paths = _kit_paths(Namespace(kit_corners=["ss", "ff"], kit_libraries=False))
    assert [Path(path).name for path in paths] == [f"{corner(name).kit_header}.lib" for name in ("ss", "ff")]


def test_kit_corner_without_its_file_fails(tmp_path, monkeypatch, capsys):
    print("lib commands: roundtrip --kit-corners tt fails when the kit lacks the tt Liberty file")

    class Empty:
        def cell_liberty(self, header: str) -> Path:
            return tmp_path / f"{header}.lib"

    monkeypatch.setattr("taprow.kit.open_kit", lambda: Empty())
    assert run("lib", "roundtrip", "--kit-corners", "tt") == 1
    assert "the kit has no Liberty" in capsys.readouterr().err


def test_kit_options_exclude_each_other(monkeypatch, capsys):
    print("lib commands: --kit-corners and --kit-libraries together are refused by the argument parser")
    monkeypatch.setattr("taprow.liberty.commands._round_trip", lambda args: 0)
    with pytest.raises(SystemExit):
        run("lib", "roundtrip", "--kit-corners", "tt", "--kit-libraries")
    assert "not allowed with argument" in capsys.readouterr().err


def test_roundtrip_report_keeps_the_command_order(tmp_path, monkeypatch):
    print("lib commands: the report lists the files in the order given, whatever order they finish in")
    monkeypatch.setattr("taprow.liberty.commands.as_completed", lambda futures: list(futures)[::-1])
    report = tmp_path / "report.md"
    assert run("lib", "roundtrip", TT, SS, "--workers", "2", "--report", str(report)) == 0
    text = report.read_text()
    assert text.index("`kit_cells_tt.lib`") < text.index("`kit_cells_ss.lib`")


def test_roundtrip_report_of_a_failure(tmp_path):
    print("lib commands: a round trip that fails still writes its report, with the failed file")
    broken = tmp_path / "broken.lib"
    broken.write_text('library ("b") {\n  time_unit : "1ns";\n}\n')
    report = tmp_path / "report.md"
    assert run("lib", "roundtrip", TT, str(broken), "--workers", "1", "--report", str(report)) == 1
    text = report.read_text()
    assert "| `broken.lib` | 0 | 0 |" in text and "failed: " in text
    assert "Result: 1 of 2 files the same" in text


@pytest.mark.parametrize("readers", [True, False])
def test_roundtrip_report_says_whether_the_tools_read(tmp_path, readers):
    print(f"lib commands: a report of a round trip {'with' if readers else 'without'} --readers says so")
    from taprow.checks.roundtrip import RoundTrip
    from taprow.liberty.commands import _round_trip_report

    report = tmp_path / "report.md"
    args = Namespace(command_line="taprow lib roundtrip x.lib", readers=readers, report=str(report))
    _round_trip_report(args, [RoundTrip("x.lib", cells=1, arcs=2)], 1, "1 of 1 files the same")
    assert ("Each written file is also read by OpenSTA and Yosys." in report.read_text()) == readers


def test_kit_corners_leave_the_files_that_follow(monkeypatch):
    print("lib commands: --kit-corners tt,ss takes a comma list, so the files after it stay files")
    seen = {}
    monkeypatch.setattr("taprow.liberty.commands._round_trip", lambda args: seen.update(vars(args)) or 0)
    assert run("lib", "roundtrip", "--kit-corners", "tt,ss", TT, SS) == 0
    assert seen["kit_corners"] == ["tt", "ss"] and seen["liberty"] == [TT, SS]


def test_kit_corners_with_an_empty_name_fail(monkeypatch, capsys):
    print("lib commands: --kit-corners tt,,ff is refused by the argument parser")
    monkeypatch.setattr("taprow.liberty.commands._round_trip", lambda args: 0)
    with pytest.raises(SystemExit):
        run("lib", "roundtrip", "--kit-corners", "tt,,ff")
    assert "is not a comma list of corners" in capsys.readouterr().err

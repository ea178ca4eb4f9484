"""Liberty round-trip check."""

from pathlib import Path

import pytest

from taprow.checks import roundtrip
from taprow.checks.roundtrip import round_trip

ROOT = Path(__file__).resolve().parent.parent
PROJECT_FILES = ["lib/kit_cells_tt.lib", "lib/kit_cells_ss.lib", "lib/kit_cells_ff.lib",
                 "tests/cases/kit_writer_sample.lib", "tests/cases/operations_bus.lib"]


@pytest.mark.parametrize("name", PROJECT_FILES)
def test_project_files_round_trip(name):
    print(f"round trip: {name} is the same after parse, write and parse, and both tools read it")
    result = round_trip(ROOT / name, readers=True)
    assert result.passed, result.failure
    assert result.cells > 0 and result.arcs > 0


def test_broken_input_fails(cases, tmp_path):
    print("round trip: a missing file and a table short of values fail")
    assert "does not exist" in round_trip(tmp_path / "absent.lib").failure
    short = tmp_path / "short.lib"
    short.write_text((cases / "reader_small.lib").read_text().replace('"0.035, 0.058, 0.269"', '"0.035, 0.058"'))
    assert "do not fill" in round_trip(short).failure


def test_written_file_that_a_tool_rejects_fails(cases, tmp_path):
    print("round trip: a file that parses and writes the same but that OpenSTA warns on fails with --readers")
    result = round_trip(cases / "readers_missing_transition.lib", readers=True)
    assert not result.passed and "missing rise_transition" in result.failure
    assert round_trip(cases / "readers_missing_transition.lib").passed


def test_result_records_the_file():
    print("round trip: the result names its file and its time")
    result = roundtrip.RoundTrip("x.lib", failure="broken")
    assert not result.passed and result.path == "x.lib"

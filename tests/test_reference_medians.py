"""Reference medians by cell."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "reference_medians.py"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("reference_medians", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def write(tmp_path, rows):
    path = tmp_path / "reference.tt.csv"
    path.write_text(HEADER + "".join(rows))
    return path


def test_medians_by_cell(module, tmp_path):
    print("three entries of one cell at 10%, 20% and 40%, and a constraint that is left out")
    path = write(tmp_path, [
        "a,A-Y,combinational,cell_rise,0 0,110,100\n",
        "a,A-Y,combinational,cell_fall,0 1,80,100\n",
        "a,A-Y,combinational,rise_transition,1 0,140,100\n",
        "b,A-Y,combinational,fall_transition,0 0,50,100\n",
        "b,CLK-D,setup_rising,rise_constraint,0 0,500,100\n",
    ])
    result = module.medians(path)
    assert result["a"] == (3, pytest.approx(20.0))
    assert result["b"] == (1, pytest.approx(50.0))
    assert result["all cells"] == (4, pytest.approx(30.0))


@pytest.mark.parametrize("row", ["a,A-Y,combinational,cell_rise,0 0,abc,100\n", "a,A-Y,combinational,cell_rise\n",
                                 "a,A-Y,combinational,cell_rise,0 0,10,0\n"])
def test_garbled_row_fails(module, tmp_path, row):
    print(f"garbled row: {row.strip()}")
    with pytest.raises(SystemExit, match="line 2"):
        module.medians(write(tmp_path, [row]))


def test_missing_and_empty_fail(module, tmp_path):
    print("a missing file and a file with no delay or slew entry both fail")
    with pytest.raises(SystemExit, match="does not exist"):
        module.medians(tmp_path / "none.csv")
    with pytest.raises(SystemExit, match="no delay or slew"):
        module.medians(write(tmp_path, ["b,CLK-D,setup_rising,rise_constraint,0 0,500,100\n"]))

"""Tile and slice layouts, strips and schematics."""

import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from taprow.wire.tile import (FAMILIES, ROOT, SCHEMATIC_DIR, STRIP_LENGTHS, read_pitch,
                              strip_cells, strip_name, strip_schematic)

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run_generator(layout_folder: Path, out: Path) -> subprocess.CompletedProcess:
    assert shutil.which("magic"), "magic must be on PATH"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           str(layout_folder / "generate.tcl")],
                          cwd=ROOT, env={**os.environ, "LAYOUT_OUT": str(out)}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)


def test_committed_strip_schematics_are_current():
    for family in FAMILIES:
        for length in STRIP_LENGTHS:
            path = SCHEMATIC_DIR / f"{strip_name(family, length)}.spice"
            print(f"checking {path.name}")
            assert path.read_text() == strip_schematic(family, length)


def test_strip_ports_follow_the_layout_order():
    assert strip_schematic("row", 2).splitlines()[2] == ".subckt bitcell_row_2 WL BL_0 BLB_0 BL_1 BLB_1 VGND VPWR"
    assert strip_schematic("column", 2).splitlines()[2] == ".subckt bitcell_column_2 WL_0 WL_1 BL BLB VGND VPWR"
    assert strip_schematic("driver", 2).splitlines()[2] == ".subckt driver_column_2 PA PB EN VGND VPWR WL_0 WL_1 ENR"
    assert strip_schematic("row_bare", 1).splitlines()[2] == ".subckt bitcell_row_bare_1 WL BL_0 BLB_0 VGND VPWR"
    assert strip_schematic("column3", 2).splitlines()[2] == (".subckt bitcell_column3_2 WL_0 WL_1 BL_0 BLB_0 BL_1 "
                                                             "BLB_1 BL_2 BLB_2 VGND VPWR")
    for kind in ("tapped", "passing"):
        assert strip_schematic(kind, 2).splitlines()[2] == f".subckt predecode_{kind}_2 P_LEFT P P_RIGHT VGND VPWR"


@pytest.mark.parametrize("family, tiles, gates", [
    ("row", 4, 0), ("row_bare", 4, 0), ("column", 4, 0), ("column3", 12, 0), ("driver", 0, 1),
    ("tapped", 0, 4), ("passing", 0, 5),
])
def test_strip_instances_by_hand(family, tiles, gates):
    # Count by hand for four units: three tiles a row in column3, no cell in the dummy pitch, one gate a row
    # on the tapped line or on P_LEFT, and the load gate of the return and of the passing line.
    lines = strip_schematic(family, 4).splitlines()
    print(f"{family}: {tiles} tiles and {gates} load gates expected in four units")
    assert sum(line.startswith("Xtile") for line in lines) == tiles
    assert sum(line.startswith("XM") for line in lines) == gates
    for line in lines:
        if line.startswith("XM"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_unknown_family_fails():
    with pytest.raises(KeyError, match="unknown strip family"):
        strip_schematic("diagonal", 4)


def test_signed_off_cells_have_schematics():
    cells = tomllib.loads((ROOT / "signoff" / "tile.toml").read_text())["library"]["cells"]
    assert cells
    for cell in cells:
        assert (SCHEMATIC_DIR / f"{cell}.spice").is_file(), cell


def test_pitch_must_be_present_and_positive(tmp_path):
    with pytest.raises(FileNotFoundError, match="generate.tcl"):
        read_pitch(tmp_path)
    (tmp_path / "pitch.json").write_text("{tile_width_um: 2")
    with pytest.raises(ValueError, match="not JSON"):
        read_pitch(tmp_path)
    (tmp_path / "pitch.json").write_text(json.dumps({"tile_width_um": 2.19, "tile_height_um": 0}))
    with pytest.raises(ValueError, match="tile_height_um"):
        read_pitch(tmp_path)


def test_generator_draws_every_cell_clean(tmp_path):
    print("drawing every cell with Magic")
    result = run_generator(ROOT / "layout", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    for cell in ["bitcell", "driver_slice", *strip_cells()]:
        assert (tmp_path / f"{cell}.mag").is_file(), cell
        assert (tmp_path / f"{cell}.gds").is_file(), cell
    pitch = read_pitch(tmp_path)
    print(f"pitch {pitch}")
    assert pitch["tile_width_um"] == pytest.approx(2.19)
    assert pitch["tile_height_um"] == pytest.approx(4.50)
    assert pitch["bus_width_um"] == pytest.approx(3.80)


def test_generator_stops_on_a_drc_error(tmp_path):
    copy = tmp_path / "planted"
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "narrow_wordline.patch")],
                   cwd=copy, check=True)
    print("drawing a copy with the narrowed wordline of narrow_wordline.patch")
    result = run_generator(copy / "layout", tmp_path / "out")
    assert result.returncode != 0
    assert "DRC errors" in result.stderr

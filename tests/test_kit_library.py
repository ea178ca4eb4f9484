"""Operations on the kit's full tt library."""

from collections import Counter
from pathlib import Path

import pytest

from taprow.characterise.kitcells import KIT_CELL_NAMES
from taprow.checks.readers import check_liberty
from taprow.liberty.model import difference
from taprow.liberty.operations import arcs, merge, subset
from taprow.liberty.reader import read
from taprow.liberty.writer import write

ROOT = Path(__file__).resolve().parents[1]
SEQUENTIAL = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__sdfrtp_4")


def test_full_library_counts(kit_library):
    print("kit library: 428 cells and 1842 timing groups are read")
    assert len(kit_library.children("cell")) == 428
    assert sum(arcs(kit_library).values()) == 1842


def test_subset_and_merge_keep_every_arc(kit_library, tmp_path):
    print("kit library: two subsets that share no cell merge back to every arc of the full library")
    names = [cell.name for cell in kit_library.children("cell")]
    odd, even = subset(kit_library, names[1::2]), subset(kit_library, names[0::2])
    full = arcs(kit_library)
    assert arcs(odd) + arcs(even) == full
    assert arcs(odd) == Counter({key: count for key, count in full.items() if key[0] in set(names[1::2])})
    merged = merge([odd, even], ["odd", "even"])
    assert arcs(merged) == full
    assert difference(merged, subset(kit_library, names)) is None

    print("kit library: the merged library is written, read back unchanged and read by OpenSTA and Yosys")
    path = write(merged, tmp_path / "merged.lib")
    assert difference(read(path), merged) is None
    readings = check_liberty(path)
    assert [reading.cells for reading in readings] == [428, 428]


def test_small_subset_is_read_by_the_tools(kit_library, tmp_path):
    print("kit library: a subset of three sequential cells keeps their arcs and is read by OpenSTA and Yosys")
    part = subset(kit_library, SEQUENTIAL)
    assert arcs(part) == Counter({key: count for key, count in arcs(kit_library).items() if key[0] in SEQUENTIAL})
    assert sum(arcs(part).values()) > 10
    used = {group.name for group in part.groups if group.kind.endswith("_template")}
    assert "del_1_7_7" in used and "vio_3_3_1" in used
    readings = check_liberty(write(part, tmp_path / "sequential.lib"))
    assert [reading.cells for reading in readings] == [3, 3]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_written_kit_cells_carry_the_kit_arcs(kit_library, corner):
    """Each cell of a committed sample has the kit's arcs by pin, related pin, type, sense and when.

    The arcs of a cell are the same in every corner file of the kit, so the tt file stands for all three.
    """
    written = read(ROOT / "lib" / f"kit_cells_{corner}.lib")
    names = [cell.name for cell in written.children("cell")]
    print(f"kit_cells_{corner}.lib: the arcs of {len(names)} cells against the kit's")
    assert names == list(KIT_CELL_NAMES)
    ours, kits = arcs(written), arcs(subset(kit_library, names))
    for name in names:
        mine = sorted(key for key in ours if key[0] == name)
        theirs = sorted(key for key in kits if key[0] == name)
        assert mine == theirs, f"{name}: written {mine}, kit {theirs}"
    assert ours == kits

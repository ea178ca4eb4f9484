"""Process kit paths."""

import os

import pytest

from taprow.kit import KitError, open_kit


def test_unknown_kit_fails():
    print("kit: 'nokit' is not supported")
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_root_without_kit_fails(tmp_path):
    print("kit: a PDK_ROOT that does not hold sky130A fails")
    with pytest.raises(KitError, match="not installed"):
        open_kit("sky130A", str(tmp_path))


def test_kit_lacking_models_fails(tmp_path):
    print("kit: a sky130A folder without its models fails")
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="lacks"):
        open_kit("sky130A", str(tmp_path))


def test_unset_root_fails(monkeypatch):
    print("kit: an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        open_kit("sky130A")


def test_real_kit_opens():
    print(f"kit: sky130A opens under PDK_ROOT={os.environ.get('PDK_ROOT')}")
    kit = open_kit()
    assert kit.name == "sky130A"
    for path in (kit.models, kit.spinit, kit.cell_netlist, kit.cell_lef,
                 kit.cell_liberty("sky130_fd_sc_hd__tt_025C_1v80")):
        assert path.is_file(), path

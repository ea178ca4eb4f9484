"""Shared test fixtures."""

import os
from pathlib import Path

import pytest

from taprow.characterise.engine import Setup
from taprow.corners import corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header

CASES = Path(__file__).resolve().parent / "cases"
KIT_HEADER = "sky130_fd_sc_hd__tt_025C_1v80"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def kit_liberty() -> Path:
    """The shipped tt library, read in place; a missing PDK_ROOT fails the test."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds sky130A"
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{KIT_HEADER}.lib"


@pytest.fixture(scope="session")
def kit_library():
    """The shipped tt library as a model, read once for the session; tests must not change it."""
    from taprow.liberty.reader import read

    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds sky130A"
    print("reading the kit's tt library")
    return read(Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{KIT_HEADER}.lib")


@pytest.fixture(scope="module")
def setup(tmp_path_factory) -> Setup:
    """Characterisation setup at tt, with its run folders in a fresh temporary folder."""
    kit = open_kit()
    tt = corner("tt")
    return Setup(kit, tt, read_header(kit.cell_liberty(tt.kit_header)), tmp_path_factory.mktemp("runs"))

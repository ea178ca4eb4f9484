"""Bitcell tile, driver slice and their strips."""

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SCHEMATIC_DIR = ROOT / "spice" / "tile"
LAYOUT_DIR = ROOT / "build" / "layout"

STRIP_LENGTHS = (1, 2, 4, 8, 16)


@dataclass(frozen=True)
class Family:
    """Strips of one unit cell laid out in one direction."""

    prefix: str
    unit: str
    pitch: str


FAMILIES = {
    "row": Family("bitcell_row", "bitcell", "tile_width_um"),
    "row_bare": Family("bitcell_row_bare", "bitcell", "tile_width_um"),
    "column": Family("bitcell_column", "bitcell", "tile_height_um"),
    "column3": Family("bitcell_column3", "bitcell", "tile_height_um"),
    "driver": Family("driver_column", "driver_slice", "tile_height_um"),
    "tapped": Family("predecode_tapped", "bus_row", "tile_height_um"),
    "passing": Family("predecode_passing", "bus_row", "tile_height_um"),
}


@dataclass(frozen=True)
class End:
    """What a fit's intercept stands for: a part that every unit has, or one that the line has once."""

    every_unit: bool
    about: str

    @property
    def kind(self) -> str:
        return "every unit" if self.every_unit else "once a line"


@dataclass(frozen=True)
class Coupling:
    """Capacitance between two lines that run side by side, fitted a unit like the lines themselves."""

    name: str
    family: str
    net: str
    other: str
    about: str


COUPLINGS = (
    Coupling("BL-BLB", "column3", "BL_1", "BLB_1", "BL to BLB of the middle column"),
    Coupling("BLB-BL left", "column3", "BLB_0", "BL_1", "BLB of the left column to BL of the middle column"),
    Coupling("BLB-BL right", "column3", "BLB_1", "BL_2", "BLB of the middle column to BL of the right column"),
    Coupling("BL-BLB one column", "column", "BL", "BLB", "BL to BLB of a column with no neighbour column"),
    Coupling("EN-ENR", "driver", "EN", "ENR", "enable to its return line"),
    Coupling("tapped left", "tapped", "P_LEFT", "P", "tapped predecode line to its left bus neighbour"),
    Coupling("tapped right", "tapped", "P", "P_RIGHT", "tapped predecode line to its right bus neighbour"),
    Coupling("passing left", "passing", "P_LEFT", "P", "passing predecode line to its left bus neighbour, "
                                                          "whose tap stub passes under it"),
    Coupling("passing right", "passing", "P", "P_RIGHT", "passing predecode line to its right bus neighbour"),
)


@dataclass(frozen=True)
class Line:
    """One line of the array: the strips that carry it, the devices that load it a unit, what its fit's
    intercepts stand for, and the couplings that are kept apart from its C to ground."""

    name: str
    family: str
    net: str
    load: str
    device: str | None
    r_end: End
    c_end: End
    couplings: tuple = ()

    def partners(self) -> tuple:
        """Nets at the other end of each of the line's couplings."""
        named = {coupling.name: coupling for coupling in COUPLINGS}
        nets = []
        for name in self.couplings:
            coupling = named[name]
            if self.net not in (coupling.net, coupling.other) or coupling.family != self.family:
                raise ValueError(f"coupling {name} does not run beside {self.net} of the {self.family} strips")
            nets.append(coupling.other if coupling.net == self.net else coupling.net)
        return tuple(nets)


_STRIP_ENDS = End(False, "fringe at the two ends of the strip")

LINES = (
    Line("WL", "row", "WL", "two access gates", "wl",
         End(False, "driver contact, its poly pad and the dummy pitch before column 0"),
         End(False, "driver pad and the dummy pitch before column 0")),
    Line("WL bare", "row_bare", "WL", "two access gates", "wl",
         End(False, "driver contact and its poly pad, no dummy pitch"),
         End(False, "driver pad, no dummy pitch")),
    Line("BL", "column3", "BL_1", "one access drain", "bl",
         End(True, "contact from the bitline into the access drain"), _STRIP_ENDS, ("BLB-BL left", "BL-BLB")),
    Line("BLB", "column3", "BLB_1", "one access drain", "blb",
         End(True, "contact from the bitline into the access drain"), _STRIP_ENDS, ("BL-BLB", "BLB-BL right")),
    Line("BL one column", "column", "BL", "one access drain", "bl",
         End(True, "contact from the bitline into the access drain"), _STRIP_ENDS, ("BL-BLB one column",)),
    Line("BLB one column", "column", "BLB", "one access drain", "blb",
         End(True, "contact from the bitline into the access drain"), _STRIP_ENDS, ("BL-BLB one column",)),
    Line("EN", "driver", "EN", "one row gate input, nfet and pfet", "en",
         End(True, "poly stub from the line to its row gate"), _STRIP_ENDS, ("EN-ENR",)),
    Line("ENR", "driver", "ENR", "none", None,
         End(False, "stub to the load gate below row 0, which only the strip has"),
         End(False, "stub to the load gate below row 0 and the ends of the strip"), ("EN-ENR",)),
    Line("predecode tapped", "tapped", "P", "one row gate input, reported apart as a tap", None,
         End(True, "tap contact and poly stub to the row gate"), _STRIP_ENDS, ("tapped left", "tapped right")),
    Line("predecode passing", "passing", "P", "none", None,
         End(False, "stub to the load gate below row 0, which only the strip has"),
         End(False, "stub to the load gate below row 0 and the ends of the strip"), ("passing left", "passing right")),
)


def strip_name(family: str, length: int) -> str:
    return f"{FAMILIES[family].prefix}_{length}"


def strip_cells() -> list[str]:
    """Every strip that the extraction fit reads."""
    return [strip_name(family, length) for family in FAMILIES for length in STRIP_LENGTHS]


def read_pitch(layout_dir: Path = LAYOUT_DIR) -> dict:
    """The drawn pitch that layout/generate.tcl records beside the layouts."""
    path = Path(layout_dir) / "pitch.json"
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path} is missing; run layout/generate.tcl first") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    for key in ("tile_width_um", "tile_height_um"):
        if not isinstance(values.get(key), (int, float)) or values[key] <= 0:
            raise ValueError(f"{path} has no positive {key}")
    return values


# Drawn area and perimeter of each side of the small load gates of the strips. Both sides are on VGND,
# so Magic gives the node's area to one terminal only; the schematic carries each side as drawn.
LOAD_GATE = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42"


def strip_schematic(family: str, length: int) -> str:
    """The SPICE schematic of one strip, in the port order that the layout labels."""
    if family not in FAMILIES:
        raise KeyError(f"unknown strip family '{family}'; taprow knows {', '.join(FAMILIES)}")
    name = strip_name(family, length)
    lines = [f"* taprow strip {name}",
             "* Generated by taprow.wire.tile.write_schematics; do not edit."]
    wordlines = " ".join(f"WL_{row}" for row in range(length))
    if family in ("row", "row_bare"):
        bitlines = " ".join(f"BL_{column} BLB_{column}" for column in range(length))
        lines.append(f".subckt {name} WL {bitlines} VGND VPWR")
        if family == "row":
            lines.append("* the dummy pitch before column 0 holds two metal 1 lines on VPWR and no device")
        for column in range(length):
            lines.append(f"Xtile{column} WL BL_{column} BLB_{column} VGND VPWR bitcell")
    elif family == "column":
        lines.append(f".subckt {name} {wordlines} BL BLB VGND VPWR")
        for row in range(length):
            lines.append(f"Xtile{row} WL_{row} BL BLB VGND VPWR bitcell")
    elif family == "column3":
        bitlines = " ".join(f"BL_{column} BLB_{column}" for column in range(3))
        lines.append(f".subckt {name} {wordlines} {bitlines} VGND VPWR")
        for row in range(length):
            for column in range(3):
                lines.append(f"Xtile{row}_{column} WL_{row} BL_{column} BLB_{column} VGND VPWR bitcell")
    elif family == "driver":
        lines.append(f".subckt {name} PA PB EN VGND VPWR {wordlines} ENR")
        for row in range(length):
            lines.append(f"Xslice{row} PA PB EN VGND VPWR ENR WL_{row} driver_slice")
        lines.append("* gate that loads the return line where the address latches would be")
        lines.append(f"XMreturn VGND ENR VGND VGND {LOAD_GATE}")
    else:
        tap = "P" if family == "tapped" else "P_LEFT"
        lines.append(f".subckt {name} P_LEFT P P_RIGHT VGND VPWR")
        lines.append(f"* one gate a row on {tap}, standing for the row gate input that the tap feeds")
        for row in range(length):
            lines.append(f"XMtap{row} VGND {tap} VGND VGND {LOAD_GATE}")
        if family == "passing":
            lines.append("* gate below row 0 that gives the passing line a device for its resistance")
            lines.append(f"XMend VGND P VGND VGND {LOAD_GATE}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_schematics(folder: Path = SCHEMATIC_DIR) -> list[Path]:
    """Write the schematic of every strip beside the unit schematics."""
    written = []
    for family in FAMILIES:
        for length in STRIP_LENGTHS:
            path = Path(folder) / f"{strip_name(family, length)}.spice"
            path.write_text(strip_schematic(family, length))
            written.append(path)
    return written


def commit_state(root: Path = ROOT) -> dict:
    """HEAD of the project and whether the work tree differs from it; both None outside a git tree."""

    # Read the status without optional locks, because a plain git status may rewrite the index.
    def git(*arguments):
        return subprocess.run(["git", "--no-optional-locks", *arguments], cwd=root, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=60)

    head = git("rev-parse", "HEAD")
    if head.returncode != 0:
        return {"head": None, "work_tree_changed": None}
    return {"head": head.stdout.strip(), "work_tree_changed": bool(git("status", "--porcelain").stdout.strip())}


def commit_words(commit: dict) -> str:
    """A commit state of commit_state in words, for the run line of a report."""
    if commit["head"] is None:
        return "outside a git tree"
    return f"at commit {commit['head'][:10]}" + (" with uncommitted changes" if commit["work_tree_changed"] else "")


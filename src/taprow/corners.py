"""Process, voltage and temperature corners."""

import re
from dataclasses import dataclass

LIBRARY_PREFIX = "sky130_fd_sc_hd__"
# a kit corner name such as tt_025C_1v80 or ss_n40C_1v28: process, temperature (n for minus), voltage
KIT_NAME = re.compile(r"^(?P<process>tt|ss|ff)_(?P<minus>n?)(?P<temp>\d{2,3})C_(?P<volts>\d)v(?P<hundredths>\d{2})$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_header: str

    @property
    def library_suffix(self) -> str:
        temp = f"n{abs(int(self.temp)):02d}" if self.temp < 0 else f"{int(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95"),
}


def kit_corner(name: str) -> Corner:
    """The corner of a kit Liberty name, with process, temperature and voltage read from the name."""
    match = KIT_NAME.match(name)
    if not match:
        raise KeyError(f"'{name}' is not a kit corner name such as tt_025C_1v80 or ss_n40C_1v28")
    temp = float(match["temp"]) * (-1 if match["minus"] else 1)
    vdd = int(match["volts"]) + int(match["hundredths"]) / 100
    return Corner(name, match["process"], vdd, temp, LIBRARY_PREFIX + name)


def kit_corner_names(kit) -> list:
    """Corners for which the kit ships a sky130_fd_sc_hd Liberty, as the kit names them.

    Files whose name adds a suffix, such as the _ccsnoise ones, repeat a corner that a plain file
    already holds, so they name no corner of their own.
    """
    names = []
    for path in kit.cell_libraries():
        name = path.stem[len(LIBRARY_PREFIX):]
        if KIT_NAME.match(name):
            names.append(name)
    return names


def corner(name: str, kit=None) -> Corner:
    """tt, ss or ff, or a corner that the kit ships a sky130_fd_sc_hd Liberty for."""
    if name in CORNERS:
        return CORNERS[name]

    # look the name up among the kit's libraries
    if kit is None:
        from .kit import open_kit

        kit = open_kit()
    names = kit_corner_names(kit)
    if name not in names:
        raise KeyError(f"unknown corner '{name}'; taprow knows {', '.join(CORNERS)} and the kit's "
                       f"{', '.join(names)}")
    return kit_corner(name)

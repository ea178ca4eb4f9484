"""Process, voltage and temperature corners."""

from dataclasses import dataclass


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


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner '{name}'; taprow knows {', '.join(CORNERS)}") from None

"""Process kit paths."""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "spinit"

    @property
    def cell_netlist(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def cell_lef(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"

    @property
    def cell_liberty_folder(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    def cell_liberty(self, header_name: str) -> Path:
        return self.cell_liberty_folder / f"{header_name}.lib"

    def cell_libraries(self) -> list:
        """Every sky130_fd_sc_hd Liberty file that the kit ships."""
        found = sorted(self.cell_liberty_folder.glob("sky130_fd_sc_hd__*.lib"))
        if not found:
            raise KitError(f"kit '{self.name}' ships no sky130_fd_sc_hd Liberty under {self.root}")
        return found


# kits that taprow characterises on
KITS = ("sky130A",)


def open_kit(name: str = "sky130A", pdk_root: str | None = None) -> Kit:
    """Locate a kit under PDK_ROOT and check the files that taprow reads."""
    if name not in KITS:
        raise KitError(f"kit '{name}' is not supported; taprow knows {', '.join(KITS)}")
    root_text = pdk_root or os.environ.get("PDK_ROOT")
    if not root_text:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kits")
    kit = Kit(name, Path(root_text) / name)
    if not kit.root.is_dir():
        raise KitError(f"kit '{name}' is not installed: {kit.root} does not exist")
    for path in (kit.models, kit.spinit, kit.cell_netlist):
        if not path.is_file():
            raise KitError(f"kit '{name}' lacks {path}")
    return kit

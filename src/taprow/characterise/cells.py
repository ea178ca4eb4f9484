"""Kit cells that taprow characterises."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .function import Function, sensitizing_states, timing_sense

POWER_PINS = {
    "VPWR": ("primary_power", "VPWR"),
    "VGND": ("primary_ground", "VGND"),
    "VPB": ("nwell", "VPB"),
    "VNB": ("pwell", "VNB"),
}
SUPPLY_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class FlipFlop:
    state: str
    state_inverted: str
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class Latch:
    state: str
    state_inverted: str
    enable: str
    data_in: str


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: dict
    flip_flop: FlipFlop | None = None
    latch: Latch | None = None

    @property
    def clock(self) -> str | None:
        if self.flip_flop:
            return self.flip_flop.clocked_on
        return self.latch.enable if self.latch else None

    @property
    def data(self) -> str | None:
        if self.flip_flop:
            return self.flip_flop.next_state
        return self.latch.data_in if self.latch else None

    @property
    def state(self) -> str | None:
        storage = self.flip_flop or self.latch
        return storage.state if storage else None


@dataclass(frozen=True)
class Arc:
    """Combinational arc from pin to output, with its sensitizing side states."""

    pin: str
    output: str
    sense: str
    states: tuple = field(default_factory=tuple)


KIT_CELLS = {
    "sky130_fd_sc_hd__inv_1": CellSpec("sky130_fd_sc_hd__inv_1", ("A",), {"Y": "!A"}),
    "sky130_fd_sc_hd__inv_4": CellSpec("sky130_fd_sc_hd__inv_4", ("A",), {"Y": "!A"}),
    "sky130_fd_sc_hd__buf_2": CellSpec("sky130_fd_sc_hd__buf_2", ("A",), {"X": "A"}),
    "sky130_fd_sc_hd__nand2_1": CellSpec("sky130_fd_sc_hd__nand2_1", ("A", "B"), {"Y": "!(A&B)"}),
    "sky130_fd_sc_hd__nor2_1": CellSpec("sky130_fd_sc_hd__nor2_1", ("A", "B"), {"Y": "!(A|B)"}),
    "sky130_fd_sc_hd__dfxtp_1": CellSpec(
        "sky130_fd_sc_hd__dfxtp_1", ("CLK", "D"), {"Q": "IQ"}, FlipFlop("IQ", "IQ_N", "CLK", "D")
    ),
    "sky130_fd_sc_hd__dlxtp_1": CellSpec(
        "sky130_fd_sc_hd__dlxtp_1", ("D", "GATE"), {"Q": "IQ"}, latch=Latch("IQ", "IQ_N", "GATE", "D")
    ),
}


def cell_spec(name: str) -> CellSpec:
    try:
        return KIT_CELLS[name]
    except KeyError:
        raise CellError(f"cell '{name}' has no description in taprow") from None


def transparent_arcs(spec: CellSpec) -> list:
    """Arcs from the latch's data input to its output while the enable holds the latch open."""
    if not spec.latch:
        return []
    latch = spec.latch
    return [Arc(latch.data_in, output, "positive_unate", (({latch.enable: True}, "positive_unate"),))
            for output, text in spec.outputs.items() if text == latch.state]


def combinational_arcs(spec: CellSpec) -> list:
    arcs = []
    if spec.flip_flop or spec.latch:
        return transparent_arcs(spec)
    for output, text in spec.outputs.items():
        function = Function(text)
        unknown = set(function.inputs) - set(spec.inputs)
        if unknown:
            raise CellError(f"{spec.name}: function of {output} reads unknown pins {sorted(unknown)}")
        for pin in spec.inputs:
            states = sensitizing_states(function, pin, list(spec.inputs))
            if states:
                arcs.append(Arc(pin, output, timing_sense(states), tuple(states)))
    return arcs


def subckt_ports(netlist: Path, name: str) -> list:
    """Port order of a subcircuit in a SPICE library."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE)
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        match = pattern.match(line.strip())
        if match:
            ports = match.group(1).split()
            # follow continuation lines
            for more in lines[number + 1 :]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise CellError(f"{netlist} has no subcircuit {name}")


def instance_line(netlist: Path, name: str, nodes: dict, instance: str = "Xdut") -> str:
    """Instance of a cell with each port tied to the node that nodes names, supplies by default."""
    ports = subckt_ports(netlist, name)
    connected = []
    for port in ports:
        if port in nodes:
            connected.append(nodes[port])
        elif port in SUPPLY_NODES:
            connected.append(SUPPLY_NODES[port])
        else:
            raise CellError(f"{name}: port {port} has no node")
    extra = set(nodes) - set(ports)
    if extra:
        raise CellError(f"{name}: no ports {sorted(extra)}")
    return f"{instance} {' '.join(connected)} {name}"


def cell_area(lef: Path, name: str) -> float:
    """Area in square microns from the SIZE of the cell's LEF macro."""
    text = Path(lef).read_text(errors="replace")
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise CellError(f"{lef} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise CellError(f"{lef}: macro {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))

"""Characterisation setup, input waves and the cell circuit."""

from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..liberty.header import Header
from ..spice.pool import worker_budget
from ..spice.runner import Circuit, Session, SpiceError, load_bench, spice_number
from .cells import CellError, CellSpec, instance_line

# transient print step and largest internal step; with the benches' reltol and trtol these
# kept delay within 0.1 ps and slew within 1% of a 0.1 ps fixed-step run of dfxtp_1
TRAN_STEP = 1e-12
MAX_STEP = 20e-12

# edges of a wave that a point leaves unused stand far past every stop time; four edges let a
# clock load Q on a first pulse and then make a measured pulse
EDGES = 4
IDLE_EDGE = 1e-6
IDLE_RAMP = 1e-12


@dataclass(frozen=True)
class Setup:
    """What a worker needs to characterise at one corner: kit, corner, header and run folders."""

    kit: Kit
    corner: Corner
    header: Header
    run_root: Path
    netlist_folder: Path | None = None

    def deck_fields(self) -> dict:
        return {
            "models": str(self.kit.models),
            "process": self.corner.process,
            "temp": self.corner.temp,
            "vdd": self.corner.vdd,
            "step": TRAN_STEP,
            "max_step": MAX_STEP,
        }

    def netlist(self, cell: str) -> Path:
        """The kit's SPICE library, or CELL.spice in the netlist folder when one is given."""
        if self.netlist_folder is None:
            return self.kit.cell_netlist
        path = (Path(self.netlist_folder) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise CellError(f"no netlist {path} for {cell}")
        return path

    @property
    def time_scale(self) -> float:
        return self.header.time_scale

    @property
    def capacitance_scale(self) -> float:
        return self.header.capacitance_scale

    def level(self, attribute: str) -> float:
        """Voltage of a threshold attribute of the header, such as input_threshold_pct_rise."""
        return self.header.fraction(attribute) * self.corner.vdd

    def ramp(self, slew: float, edge: str) -> float:
        """Full 0 to 100% ramp time in seconds of a slew index value of the given edge."""
        lower = self.header.fraction(f"slew_lower_threshold_pct_{edge}")
        upper = self.header.fraction(f"slew_upper_threshold_pct_{edge}")
        return slew * self.time_scale * self.header.slew_derate_from_library / (upper - lower)

    def crossing(self, edge: str) -> float:
        """Share of a ramp's time at which an input edge crosses its delay threshold."""
        fraction = self.header.fraction(f"input_threshold_pct_{edge}")
        return fraction if edge == "rise" else 1.0 - fraction

    def slew_levels(self, edge: str) -> tuple:
        lower = self.level(f"slew_lower_threshold_pct_{edge}")
        upper = self.level(f"slew_upper_threshold_pct_{edge}")
        return (lower, upper) if edge == "rise" else (upper, lower)

    def output_fields(self, edge: str) -> dict:
        """Measure fields of an output edge: its delay threshold and its slew levels in order."""
        first, second = self.slew_levels(edge)
        return {"output_level": self.level(f"output_threshold_pct_{edge}"), "output_edge": edge,
                "slew_first": first, "slew_second": second}


@dataclass(frozen=True)
class Wave:
    """A piecewise-linear input: a start level and up to four (time, ramp, level) edges."""

    start: float
    edges: tuple = ()

    def params(self, pin: str) -> dict:
        if len(self.edges) > EDGES:
            raise SpiceError(f"input {pin}: {len(self.edges)} edges, the bench has {EDGES}")
        prefix = pin.lower()
        values = {f"{prefix}_v0": self.start}
        level, previous_end = self.start, 0.0
        for number in range(1, EDGES + 1):
            if number <= len(self.edges):
                time, ramp, level = self.edges[number - 1]
            else:
                time, ramp = IDLE_EDGE * number, IDLE_RAMP
            if ramp <= 0 or time <= previous_end:
                raise SpiceError(f"input {pin}: edge {number} at {time:.4g} s with ramp {ramp:.4g} s "
                                 f"does not follow the edge before it")
            values.update({f"{prefix}_t{number}": time, f"{prefix}_r{number}": ramp, f"{prefix}_v{number}": level})
            previous_end = time + ramp
        return values


def steady(level: float) -> Wave:
    return Wave(level)


def source_line(pin: str) -> str:
    prefix = pin.lower()
    corners = [f"0 '{prefix}_v0'"]
    for number in range(1, EDGES + 1):
        corners.append(f"'{prefix}_t{number}' '{prefix}_v{number - 1}'")
        corners.append(f"'{prefix}_t{number}+{prefix}_r{number}' '{prefix}_v{number}'")
    return f"Vin_{pin} in_{pin} 0 pwl({' '.join(corners)})"


def cell_circuit(setup: Setup, spec: CellSpec, bench: str) -> Circuit:
    """The one circuit of a cell: its instance, a source on every input and a load on every output."""
    netlist = setup.netlist(spec.name)
    nodes = {**{pin: f"in_{pin}" for pin in spec.inputs}, **{pin: f"out_{pin}" for pin in spec.outputs}}
    parameters = {}
    for pin in spec.inputs:
        parameters.update(steady(0.0).params(pin))
    for pin in spec.outputs:
        parameters[f"load_{pin.lower()}"] = 1e-15
    fields = {
        **setup.deck_fields(),
        "netlist": str(netlist),
        "instance": instance_line(netlist, spec.name, nodes),
        "parameters": " ".join(f"{name}={spice_number(value)}" for name, value in parameters.items()),
        "sources": "\n".join(source_line(pin) for pin in spec.inputs),
        "loads": "\n".join(f"Cload_{pin} out_{pin} 0 'load_{pin.lower()}'" for pin in spec.outputs),
    }
    return Circuit(load_bench(bench), fields)


def wave_params(waves: dict, loads: dict) -> dict:
    """The .param values of one point from the wave of each input and the load of each output in farads."""
    params = {}
    for pin, wave in waves.items():
        params.update(wave.params(pin))
    for pin, load in loads.items():
        params[f"load_{pin.lower()}"] = load
    return params


def open_session(setup: Setup, circuit: Circuit, folder: str) -> Session:
    """Worker side: the one ngspice process of a circuit, counting into the stage's budget."""
    return Session(circuit, setup.run_root / folder, setup.kit.spinit, budget=worker_budget())

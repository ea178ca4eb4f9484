"""Characterisation context and jobs."""

from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..liberty.header import Header
from ..spice.pool import Budget, Pool
from ..spice.runner import Session, load_bench, run_batch
from .cells import CellError, instance_line

# transient print step and largest internal step; with the benches' reltol and trtol these
# kept delay within 0.1 ps and slew within 1% of a 0.1 ps fixed-step run of dfxtp_1
TRAN_STEP = 1e-12
MAX_STEP = 20e-12


@dataclass
class Context:
    """Everything a characterisation step needs: kit, corner, header, pool and budget."""

    kit: Kit
    corner: Corner
    header: Header
    run_root: Path
    pool: Pool
    budget: Budget
    progress: object = print
    netlist_folder: Path | None = None

    def deck_fields(self) -> dict:
        return {
            "models": str(self.kit.models),
            "process": self.corner.process,
            "netlist": str(self.kit.cell_netlist),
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

    def cell_fields(self, cell: str, nodes: dict) -> dict:
        """Deck fields that place one cell: its netlist and its instance line."""
        netlist = self.netlist(cell)
        return {"netlist": str(netlist), "instance": instance_line(netlist, cell, nodes)}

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

    def slew_levels(self, edge: str) -> tuple:
        lower = self.level(f"slew_lower_threshold_pct_{edge}")
        upper = self.level(f"slew_upper_threshold_pct_{edge}")
        return (lower, upper) if edge == "rise" else (upper, lower)

    def job(self, bench: str, fields: dict, points: list, folder: str, optional=()) -> dict:
        return {
            "bench": bench,
            "fields": {**self.deck_fields(), **fields},
            "points": points,
            "folder": str(self.run_root / folder),
            "spinit": str(self.kit.spinit),
            "optional": tuple(optional),
        }

    def run(self, jobs: list, what: str) -> list:
        """Run batch jobs in the pool after taking their transients from the budget."""
        self.budget.take(sum(len(job["points"]) for job in jobs), what)
        return self.pool.map(run_job, jobs, what)


def run_job(job: dict) -> list:
    """Worker side: one batch deck in its own run folder."""
    bench = load_bench(job["bench"])
    return run_batch(bench, job["fields"], job["points"], Path(job["folder"]), Path(job["spinit"]),
                     optional=job["optional"])


def open_session(job: dict) -> Session:
    """Worker side: an interactive ngspice process for a search."""
    return Session(load_bench(job["bench"]), job["fields"], Path(job["folder"]), Path(job["spinit"]))

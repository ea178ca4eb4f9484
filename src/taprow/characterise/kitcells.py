"""Kit-cell Liberty at one corner."""

import fcntl
import json
import resource
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from ..corners import corner as find_corner
from ..kit import open_kit
from ..liberty.header import read_header
from ..liberty.cells import Cell, Library, Pin, Table, Template, Timing, write_liberty
from ..spice.pool import Budget, Pool, worker_count
from ..spice.runner import processes_started
from .capacitance import characterise_capacitance
from .cells import POWER_PINS, CellError, cell_area, cell_spec, combinational_arcs
from .constraints import characterise_constraints
from .engine import Setup, cell_circuit, open_session
from .grid import Refinement, over_bound, table
from .pulse import characterise_pulses
from .tables import characterise_output, comb_candidates, sequential_candidates

KIT_CELL_NAMES = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_4",
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nor2_1",
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
)
# transients of the kit-cell stage at one corner
KIT_CELL_CAP = 60000
# memory a worker, with headroom: the largest process of a seven-cell run at tt, an open ngspice
# session, peaked at 96 MiB resident under /usr/bin/time -v
KIT_CELL_RUN_BYTES = 160 * 2**20
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Start cells in the order of their seconds in a seven-cell run at tt on 2 cores, longest first,
# so that the short ones fill in behind them; a cell not named here starts last.
LONGEST_FIRST = ("dfxtp_1", "dlxtp_1", "nor2_1", "inv_4", "nand2_1", "inv_1", "buf_2")


def short_name(cell: str) -> str:
    return cell.split("__", 1)[-1]


def bench_of(spec) -> str:
    if spec.flip_flop:
        return "flop"
    return "latch" if spec.latch else "combinational"


def characterise_cell(job: tuple) -> dict:
    """Worker side: tables, constraints and pin capacitance of one cell on its one ngspice process."""
    setup, name, final_check = job
    spec = cell_spec(name)
    short = short_name(name)
    start = time.monotonic()
    print(f"{short}: characterising", flush=True)

    def progress(text):
        print(f"{short}: {text.strip()}", flush=True)

    circuit = cell_circuit(setup, spec, bench_of(spec))
    started = processes_started()
    outputs = {}
    with open_session(setup, circuit, short) as session:
        for output in spec.outputs:
            arcs = []
            if spec.flip_flop or spec.latch:
                arcs.append((spec.clock, "rising_edge", "non_unate", sequential_candidates(setup, spec, output)))
            block = "d_to_q" if spec.latch else "arc"
            for arc in combinational_arcs(spec):
                if arc.output == output:
                    arcs.append((arc.pin, "combinational", arc.sense, comb_candidates(setup, spec, arc, block)))
            for related, timing_type, sense, candidates in arcs:
                refined = characterise_output(session, setup, spec, f"{related} to {output}", candidates,
                                              progress=progress, final_check=final_check)
                outputs.setdefault(output, []).append((related, timing_type, sense, refined))
        constraints = characterise_constraints(session, setup, spec, progress)
        widths = characterise_pulses(session, setup, spec, progress)
        capacitance = characterise_capacitance(session, setup, spec)
        transients = session.count
    processes = processes_started() - started
    seconds = time.monotonic() - start
    print(f"{short}: done, {transients} transients on {processes} ngspice process(es) in {seconds:.0f} s", flush=True)
    return {"spec": spec, "outputs": outputs, "constraints": constraints, "widths": widths, "capacitance": capacitance,
            "transients": transients, "processes": processes, "seconds": round(seconds, 1)}


def refinement_entry(refined: Refinement) -> dict:
    """Report entry of one refined grid: its rounds and what its last check found."""
    return {
        "rounds": refined.rounds,
        "final_grid_checked": refined.checked,
        "misses_at_last_check": len(refined.misses),
        "worst_relative_miss_at_last_check": {k: round(v, 4) for k, v in refined.worst.items()},
    }


def checked_table(setup: Setup, refined: Refinement, name: str, template: str, progress=print):
    """A constraint or pulse-width table in library units with its report entry, or no table where the
    check of its final grid finds a point past the table bound. A pulse-width table's second axis is its
    one load, which the written table leaves out."""
    one_axis = len(refined.loads) == 1
    if not refined.checked:
        raise RuntimeError(f"{template}: the final grid of the table was not checked")
    values = table(refined.values, name, refined.slews, refined.loads) / setup.time_scale
    indices = (refined.slews,) if one_axis else (refined.slews, refined.loads)
    if one_axis:
        values = values[:, 0]
    missed = over_bound(refined, 1.0)
    entry = {"index_1": refined.slews, **({} if one_axis else {"index_2": refined.loads}),
             "values": np.round(values, 6).tolist(), **refinement_entry(refined),
             "past_the_bound": [{"point": [miss.slew] if one_axis else [miss.slew, miss.load],
                                 "direct_ps": round(miss.direct * 1e12, 2),
                                 "interpolated_ps": round(miss.interpolated * 1e12, 2)} for miss in missed],
             "written": not missed}
    if missed:
        worst_miss = max(missed, key=lambda miss: abs(miss.interpolated - miss.direct))
        progress(f"{template} left out: interpolated {worst_miss.interpolated * 1e12:.2f} ps against "
                 f"{worst_miss.direct * 1e12:.2f} ps direct at {worst_miss.slew:g}"
                 + ("" if one_axis else f", {worst_miss.load:g}"))
        return None, entry
    return Table(name, template, indices, values), entry


def assemble(setup: Setup, results: dict, library_name: str, comment: str, progress=print) -> tuple:
    """Build the Liberty model and the refinement report from the measured cells."""
    templates, cells, report = [], [], {}
    for name, result in results.items():
        spec = result["spec"]
        short = short_name(name)
        pins, entry = [], {}
        for pin_name in spec.inputs:
            rise, fall = result["capacitance"][pin_name]
            pin = Pin(pin_name, "input", clock=pin_name == spec.clock, rise_capacitance=rise, fall_capacitance=fall)
            for (timing_type, table_name), refined in sorted(result["constraints"].items()):
                if pin_name != spec.data:
                    continue
                template = Template(f"constraint_{short}_{timing_type}_{table_name}", CONSTRAINT_VARIABLES,
                                    (refined.slews, refined.loads))
                kept, entry[f"{timing_type} {table_name}"] = checked_table(setup, refined, table_name,
                                                                           template.name, progress)
                if kept is None:
                    continue
                templates.append(template)
                timing = next((t for t in pin.timings if t.timing_type == timing_type), None)
                if timing is None:
                    timing = Timing(spec.clock, timing_type, [])
                    pin.timings.append(timing)
                timing.tables.append(kept)
            if pin_name == spec.clock and result["widths"]:
                tables = []
                for table_name, refined in sorted(result["widths"].items(), reverse=True):
                    template = Template(f"pulse_{short}_{table_name}", PULSE_VARIABLES, (refined.slews,))
                    kept, entry[f"min_pulse_width {table_name}"] = checked_table(setup, refined, table_name,
                                                                                 template.name, progress)
                    if kept is not None:
                        templates.append(template)
                        tables.append(kept)
                if tables:
                    pin.timings.append(Timing(spec.clock, "min_pulse_width", tables))
            pins.append(pin)
        for output, arcs in result["outputs"].items():
            pin = Pin(output, "output", function=spec.state or spec.outputs[output])
            for related, timing_type, sense, refined in arcs:
                template = Template(f"delay_{short_name(name)}_{related}", DELAY_VARIABLES,
                                    (refined.slews, refined.loads))
                templates.append(template)
                tables = [Table(table_name, template.name, (refined.slews, refined.loads),
                                table(refined.values, table_name, refined.slews, refined.loads))
                          for table_name in TABLE_NAMES]
                pin.timings.append(Timing(related, timing_type, tables, sense))
                pin.max_capacitance = max(pin.max_capacitance or 0.0, refined.loads[-1])
                entry[f"{related} to {output}"] = {"slews": len(refined.slews), "loads": len(refined.loads),
                                                   **refinement_entry(refined)}
            pins.append(pin)
        area = cell_area(setup.kit.cell_lef, name)
        cells.append(Cell(name, area, POWER_PINS, pins, spec.flip_flop, spec.latch))
        report[name] = entry
    corner = setup.corner
    library = Library(
        name=library_name,
        header=setup.header,
        process=1.0,
        temperature=corner.temp,
        voltage=corner.vdd,
        operating_conditions=corner.library_suffix,
        voltage_map={"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0},
        templates=templates,
        cells=cells,
        comment=comment,
    )
    return library, report


@contextmanager
def run_folder_lock(folder: Path):
    """Hold the run folder for one stage, failing at once when another run holds it."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".taprow.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RuntimeError(f"run folder {folder} is in use by another taprow run; "
                               f"give this run another --runs folder") from None
        yield folder


def cpu_seconds() -> float:
    """User and system time of this process and of every child it has waited for, ngspice included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def build_kit_cells(corner_name: str, out: Path, run_root: Path, report_path: Path | None = None,
                    cells=KIT_CELL_NAMES, workers: int | None = None, command: str = "", progress=print,
                    netlist_folder: Path | None = None, final_check: bool = False) -> dict:
    """Characterise the kit cells at one corner, one cell a worker and one ngspice process a cell."""
    start = time.monotonic()
    cpu_start = cpu_seconds()
    kit = open_kit()
    corner = find_corner(corner_name, kit)
    header = read_header(kit.cell_liberty(corner.kit_header))

    # check the cell list
    for name in cells:
        cell_spec(name)
    repeated = sorted({name for name in cells if list(cells).count(name) > 1})
    if repeated:
        raise CellError(f"cells named more than once: {', '.join(repeated)}")

    workers = min(workers or worker_count(KIT_CELL_RUN_BYTES), len(cells))
    budget = Budget(f"kit cells {corner_name}", KIT_CELL_CAP)
    progress(f"kit cells at {corner_name}: {len(cells)} cells, {workers} workers, cap {KIT_CELL_CAP} transients")

    # Give each corner its own run folders, because runs of one cell at two corners would share deck files.
    setup = Setup(kit, corner, header, Path(run_root) / corner_name, Path(netlist_folder) if netlist_folder else None)

    # start the longest cells first
    order = sorted(cells, key=lambda name: LONGEST_FIRST.index(short_name(name)) if short_name(name) in LONGEST_FIRST
                   else len(LONGEST_FIRST))
    with run_folder_lock(setup.run_root), Pool(workers, progress, budget) as pool:
        measured = pool.map(characterise_cell, [(setup, name, final_check) for name in order], "kit cells")
    results = {name: measured[order.index(name)] for name in cells}

    made_by = f" with the command '{command}'" if command else ""
    source = f"netlists in {netlist_folder}" if netlist_folder else "the kit's SPICE netlists"
    comment = f"Generated by taprow{made_by} from ngspice runs of {source}. Do not edit."
    library, report = assemble(setup, results, f"taprow_kit_cells_{corner.library_suffix}", comment, progress)
    write_liberty(library, out)
    summary = {
        "corner": corner_name,
        "cells": report,
        "transients": budget.used,
        "cap": budget.cap,
        "workers": workers,
        "processes": sum(result["processes"] for result in results.values()),
        "cell_transients": {name: result["transients"] for name, result in results.items()},
        "cell_seconds": {name: result["seconds"] for name, result in results.items()},
        "seconds": round(time.monotonic() - start, 1),
        "cpu_seconds": round(cpu_seconds() - cpu_start, 1),
        "liberty": str(out),
    }
    if report_path:
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"kit cells at {corner_name}: wrote {out}, {budget.used} transients on {summary['processes']} "
             f"ngspice processes in {summary['seconds']} s, {summary['cpu_seconds']} CPU s")
    return summary
